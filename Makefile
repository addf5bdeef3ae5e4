PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
COMBINED := $(PDK_ROOT)/sky130A/libs.tech/combined

CELLS := coupling_cap clamp_ota clamp_cmfb clamp_switch chroma_filter \
         sync_slicer undershoot_detector key_timing bias_gen

# port order of every leaf cell, checked against the netlist
PORTS_coupling_cap        := CVBS GSENSE OUTP OUTN VSS
PORTS_clamp_switch        := OUTP OUTN OAP OAN KEY KEYB VDD VSS
PORTS_clamp_ota           := OAP OAN INP INN VTP VTN CMC AZ AZB AZI AZIB IBIAS VDD VSS
PORTS_clamp_cmfb          := OAP OAN VCM CMC IBIAS VDD VSS
PORTS_chroma_filter       := OUTP OUTN FP FN VSS
PORTS_sync_slicer         := FP FN VTP VTN SYNC IBIAS VDD VSS
PORTS_undershoot_detector := FP FN VTP VTN UNDER IBIAS VDD VSS
PORTS_key_timing          := SYNC UNDER BIAS_GOOD KEY KEYB AZ AZB AZI AZIB CSYNC IBIAS VDD VSS
PORTS_bias_gen            := IB_OTA IB_CMFB IB_SLICE IB_UND IB_KEY BIAS_GOOD VDD VSS

NETLISTS := $(CELLS:%=build/netlist/%.spice)
CORNERS := tt ss_cold ff_hot
CROSSINGS := ss_hot_high ff_cold_low ff_hot_3v0 tt_high tt_low

.PHONY: all setup netlists corners test channel model blocks crossings robustness population check clean \
        layout layout-png plots datasheet
all: netlists corners

# python packages of the measurements and tests
setup:
	python3 -m pip install --quiet -r requirements.txt
	@mkdir -p $(HOME)/.xschem
	@for tool in ngspice xschem magic klayout signoff; do \
	    command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; done

netlists: $(NETLISTS)

# xschem needs ~/.xschem to exist, and an in-memory undo when runs overlap
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* $(PORTS_$*)$$' $@ || \
	    { echo "$@: ports differ from: $(PORTS_$*)"; rm -f $@; exit 1; }
	@! grep -qi 'missing\|error' $@ || { echo "$@: xschem reported a problem"; rm -f $@; exit 1; }

# model headers for block benches run by plain ngspice
corners: $(CORNERS:%=build/corners/%.spice)

build/corners/%.spice: tools/corner_header.sh
	@mkdir -p build/corners
	sh tools/corner_header.sh $(COMBINED) $* > $@

# the drawn core: one Magic script writes build/gds/CELL.gds for the four parts and
# clamp_core; clamp_core's LVS netlist is its SPICE with the parts' netlists below it
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := coupling_cap clamp_ota clamp_cmfb clamp_switch
layout: build/gds/clamp_core.gds build/netlist/clamp_core.spice

build/gds/clamp_core.gds: layout/clamp_core.tcl layout/split.py
	@mkdir -p build/gds
	rm -f $(DRAWN:%=build/gds/%.gds) build/gds/clamp_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/clamp_core.tcl < /dev/null > build/layout.log 2>&1
	klayout -zz -rd gds=$@ -rd cells="$(DRAWN)" -r layout/split.py
	@for cell in $(DRAWN) clamp_core; do \
	    test -s build/gds/$$cell.gds || { echo "build/gds/$$cell.gds was not written, see build/layout.log"; exit 1; }; done
	@! grep -q '^Error' build/layout.log || { grep '^Error' build/layout.log; exit 1; }

build/netlist/clamp_core.spice: spice/clamp_core.spice $(DRAWN:%=build/netlist/%.spice)
	cat $^ > $@

layout-png: doc/layout_core.png

doc/layout_core.png: build/gds/clamp_core.gds layout/render.py
	klayout -zz -rd gds=$< -rd png=$@ -rd width=900 -r layout/render.py

# the datasheet's plots: each bench once at the corners that its plot needs, one signoff sim
# at a time since each runs up to three ngspice; the command is kept for the plot's caption
SIM := signoff sim signoff/sync_clamp.toml
PLOT_RUNS := lockin recovery loop tip_temperature tip_corners
PLOT_RUN_lockin := $(SIM) lockin --corner tt,ss_cold,ff_hot --at first_sync=20u --samples 0 -j 3
PLOT_RUN_recovery := $(SIM) recovery --corner tt,ss_cold,ff_hot --at vstep=0.5,-0.5 --samples 0 -j 3
PLOT_RUN_loop := $(SIM) loop --corner tt,ss_cold,ff_hot -j 3
PLOT_RUN_tip_temperature := $(SIM) tip --corner tt --at temp=-40,0,27,85,125 --samples 0 -j 3
PLOT_RUN_tip_corners := $(SIM) tip --corner ss_cold,ff_hot --samples 0 -j 2

plots: setup netlists layout
	@mkdir -p build/plots
	@$(foreach run,$(PLOT_RUNS),rm -f build/plots/$(run).command && \
	    echo '$(PLOT_RUN_$(run)) --out build/plots/$(run)' && \
	    $(PLOT_RUN_$(run)) --out build/plots/$(run) && \
	    echo '$(PLOT_RUN_$(run)) --out build/plots/$(run)' > build/plots/$(run).command && ) true
	python3 tools/plots.py lockin recovery loop temperature schematics

# characteristics tables of doc/datasheet.md from a sign-off run's figures, which must be given
# with the run's commit, for example
# make datasheet DATASHEET_COMMIT=ed0cc18 DATASHEET_VALUES=/elsewhere/build/signoff/sync_clamp/spec/values.csv
DATASHEET_VALUES ?= build/signoff/sync_clamp/spec/values.csv
DATASHEET_COMMAND ?= signoff run signoff/sync_clamp.toml -j 4
datasheet:
	@test -n "$(DATASHEET_COMMIT)" || { echo "give DATASHEET_COMMIT, the commit of the sign-off run"; exit 1; }
	python3 tools/datasheet.py $(DATASHEET_VALUES) --commit $(DATASHEET_COMMIT) --command '$(DATASHEET_COMMAND)'

test: setup netlists
	python3 -m pytest -q tests

# whole channel at typical, figures on the terminal
channel: setup netlists
	signoff sim signoff/sync_clamp.toml channel --corner tt

# the model against the transistors at typical, with the core extracted
model: setup netlists layout
	signoff sim signoff/sync_clamp.toml model --corner tt

# block benches, by plain ngspice from the project's root, where .spiceinit sets the kit's
# compatibility mode as signoff does; each must print every figure of its "* expects:" line
BLOCK_BENCHES := $(wildcard benches/blocks/*.sp)
blocks: netlists corners
	@mkdir -p build/blocks/core build/blocks/slice build/blocks/timing
	@for deck in $(BLOCK_BENCHES); do \
	    log=build/blocks/$$(basename $$deck .sp).log; \
	    echo "$$deck"; ngspice -b $$deck > $$log 2>&1 || { echo "$$deck: ngspice failed"; exit 1; }; \
	    python3 tools/check_figures.py $$deck $$log || exit 1; done

# runs kept out of CI, which write their figures and failures into doc/crossings.md and
# doc/robustness.md; the rows' verdicts are the sign-off command's, and the block decks run
# two at a time against the plan's budgets
crossings: setup netlists layout $(CROSSINGS:%=build/corners/%.spice)
	python3 tools/closure.py crossings

robustness: setup netlists layout
	python3 tools/closure.py robustness

# the held tip over 100 mismatch seeds at ss_cold and ff_hot, written to doc/population-LABEL.md
# (about 20 minutes on four threads)
POPULATION ?= $(shell git rev-parse --short HEAD)
POPULATION_CORES ?= 4
population: setup netlists layout
	python3 tools/population.py $(POPULATION) --cores $(POPULATION_CORES)

# the project's test command: own tests, the drawn core, then the sign-off of every configuration
check: test layout
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; done
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
