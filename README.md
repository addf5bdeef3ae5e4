# rebase-clamp

rebase-clamp is a keyed sync-tip clamp with sync separation for the composite-video input
of an automotive camera receiver, on SKY130 g5v0d10v5 devices and one 3.0 to 3.6 V supply.
The video pin CVBS and the camera ground-sense pin GSENSE reach the chip without an
external coupling capacitor. Two 16 pF MIM capacitors couple them into the clamped pair
OUTP and OUTN, which drives the ADC. Once a line, inside the sync tip, a fully differential
folded-cascode OTA is switched onto the pair and holds OUTP - OUTN at the target VTP - VTN,
while its common-mode feedback holds the pair's common mode at VCM. The OTA is auto-zeroed
once a line in the time it is idle, so its offset does not reach the held level. A
comparator slices sync from the filtered pair, starts each 1.4 us key window and gives the
separated sync CSYNC.

```
           Cc
  CVBS ───┤├───┬─────────────────────────────────────────────► OUTP
           Cc  │  ┌──────────────────────────────────────────► OUTN
 GSENSE ───┤├──┼──┤
               │  │    clamp_switch          clamp_ota
               ├──┼───── TG ◄──KEY── OAP ◄── pairs ◄── VTP, VTN
               │  ├───── TG ◄──KEY── OAN ◄── aux pairs on C_AZ ◄── AZ, AZI
               │  │                   ▲
               │  │                 clamp_cmfb ◄── VCM
               ▼  ▼
          chroma_filter ─► sync_slicer ─────────► key_timing ─► KEY, KEYB
                      └──► undershoot_detector ──►  window      ─► AZ, AZI
                                                    watchdog    ─► CSYNC
                          bias_gen ─► every block
```

The key is a fixed window that closes on the sync leading edge and opens on the flat of
the tip, so the held level is never taken on an edge. An undershoot detector keys the
switches whenever the pair lies more than 50 mV below the target, and a key-loss watchdog
starts a window when no key has begun for 93 us. Neither acts in a locked line. At
power-up every key is held off until bias_gen's BIAS_GOOD, which then starts a power-up key
of about 20 us (14.2 to 24.2 us over the corners and crossings, block bench timing_key) that
settles the pair's common mode and difference from any state. The part of each in
acquisition is described in doc/design_review.rst with the cases that shaped them.

About 11 us after each key rises, key_timing gives an auto-zero phase of about 5.4 us, timed
from the watchdog's ramp. While its input phase AZI is high the OTA's main pairs see the
references on both gates, and while its sample phase AZ is high each OTA output is joined to
a 2 pF hold capacitor on the gate of an auxiliary pair, which then stores the level that nulls
that side's output current. AZ falls at least 45 ns before AZI, any key ends the phase at
once, and no phase runs before BIAS_GOOD or during the power-up key. The phase ends 12.4 to
21.6 us after the key rose at every corner and crossing, and the keyed core's offset on D falls
from a sigma of 2.5 mV to 0.03 to 0.08 mV (block benches timing_key and core_autozero, see
doc/notes/core-ota-autozero.md and doc/notes/timing-auto-zero-phases.md).

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| CVBS | input | composite video, 1 Vpp, DC level 0.3 to 1.5 V, from 75 ohm |
| GSENSE | input | camera ground sense, from 75 ohm |
| OUTP, OUTN | output | clamped pair, each loaded with 2 pF |
| VTP, VTN | input | target pair, VTP - VTN = -0.5 V, common mode 1.1 V, at most 0.25 uA drawn |
| VCM | input | common-mode reference, 1.1 V |
| CSYNC | output | separated composite sync, low during sync, 3.3 V CMOS |

## Results

The figures below are from one `signoff run signoff/sync_clamp.toml -j 7` on commit 518fe57,
and the CI run on commit 422df0a below gave the same figures for every row.
The four parts of the core (coupling_cap, clamp_ota, clamp_cmfb, clamp_switch) are simulated
from their extracted layouts, drawn by `layout/clamp_core.tcl` (each run's `cells.spice` holds
the extracted subcircuits); bias_gen, chroma_filter, sync_slicer, undershoot_detector and
key_timing are not drawn and are simulated from their schematics, with junction areas and
estimated wire loads. signoff's own table marks every row "on the schematic" because of those
five cells. Each figure is the worst over the three sign-off corners (tt 3.3 V 27 C, ss_cold
3.0 V -40 C with high R and C, ff_hot 3.6 V 125 C with low R and C) unless its row names
fewer. The verdict of that run is SIGNOFF PASS: every locked and own row is met, the stretch
row clamp_error_stretch is met, and the stretch row sync_delay, which gates nothing, is missed
and printed. The [datasheet](doc/datasheet.md) gives the same run's figures as minimum,
typical and maximum over the corners, with the model's own figures and the main curves.

| Row | Limit | Worst figure | Where | Core netlist | Bench |
|---|---|---|---|---|---|
| function_typical, line errors | 0 | 0 | tt | extracted | channel |
| function, line errors | 0 | 0 | every corner | extracted | channel |
| supply_current | at most 200 uA at tt | 123.1 uA | tt | extracted | channel |
| clamp_error, 3 sigma of 12 samples | within 15 mV | 1.35 mV | ff_hot | extracted | tip |
| common_mode | within 25 mV | -0.39 mV | tt | extracted | tip |
| lockin_keys | 0 | 0 | every corner | extracted | lockin |
| lockin_settle | at most 5 mV | 0.040 mV | ff_hot | extracted | lockin |
| recovery, steps of +0.5 and -0.5 V | at most 5 mV | 0.17 mV | ff_hot, +0.5 V | extracted | recovery |
| droop | at most 8 mV at ff_hot | 0.77 mV | ff_hot | extracted | droop |
| dm_phase_margin | at least 55 deg | 92.3 deg | ff_hot | extracted | loop |
| cm_phase_margin | at least 55 deg | 61.8 deg | ff_hot | extracted | loop |
| dm_phase_margin_open | at least 55 deg | 88.2 deg | ff_hot | extracted | loop |
| cm_phase_margin_open | at least 55 deg | 89.8 deg | ff_hot | extracted | loop |
| bias_startup, ramps of 1 us and 1 ms | at least 1 uA | 4.39 uA | ss_cold, 1 us | schematic (bias_gen) | startup |
| clamp_error_stretch (stretch), 3 sigma of 12 samples | within 5 mV | 1.35 mV | ff_hot | extracted | tip |
| sync_delay (stretch) | at most 100 ns | 178.2 ns, missed | ss_cold | extracted | channel |
| model_agreement | at most 3 mV | 0.051 mV | tt | extracted | model |
| recovery_keys (own row) | 0 | 0 | every corner, both steps | extracted | recovery |
| supply_current_corners (own row) | at most 200 uA | 137.3 uA | ff_hot | extracted | channel |
| common_mode_mismatch (own row), 3 sigma of 12 samples | within 25 mV | -7.70 mV | ss_cold | extracted | tip |
| undershoot_threshold (own row), mean less 3 sigma of 12 samples | at least 20 mV | 29.1 mV | ff_hot | schematic (detector) | under |
| lockin_ramp_keys (own row), first sync 3 us into the ramp | 0 | 0 | every corner | extracted | lockin |
| cm_crossover (own row) | at least 0.5 MHz | 0.616 MHz | ff_hot | extracted | loop |
| clamp_error_autozero (own row), 3 sigma of 12 samples | within 5 mV | 1.35 mV | ff_hot | extracted | tip |
| autozero_overlaps (own row) | 0 | 0 | every corner | extracted | channel |
| autozero_clearance (own row), auto-zero end to the next key | at least 8 us | 43.7 us | ss_cold | extracted | channel |
| dm_loop_gain (own row) | at least 60 dB | 62.2 dB | ff_hot | extracted | loop |

The held tip is now almost all systematic: the model puts it at 0.80 to 1.19 mV, of which
0.43 to 0.47 mV is the coupling gain's change with level as the row reads the tip, 0.20 to
0.23 mV the slicer and detector loading the 1 kohm reference sources, 0.14 to 0.58 mV the
settling left from the tip bench's 50 mV preset at the end of the window, and under 10 uV the
auto-zero's own residual. Those terms were not reduced in this step. Over 100 mismatch seeds
at ss_cold and ff_hot, `make population` gives a sigma of 0.069 and 0.074 mV and one-sided
tolerance bounds (99.87% of parts, 95% confidence) of 0.53 to 1.00 mV and 0.90 to 1.41 mV
against 5 mV, on commit d72afde (doc/population-after-auto-zero.md). Before the auto-zero the
same run gave a sigma of 2.46 and 2.20 mV and bounds of -7.0 to 9.9 mV and -5.7 to 9.5 mV, on
commit e51db8a (doc/population-before-auto-zero.md).

Three planted circuit faults are caught in the same run. With undershoot_degeneration (both
degeneration resistors of the undershoot detector drawn a tenth as long) undershoot_threshold
falls to 0.44 mV at ff_hot. With ota_bias_mirror (the OTA's bias mirror in bias_gen drawn four
times too wide) dm_loop_gain falls to 34.5 dB at ff_hot; before the auto-zero it moved the
model's held tip error by +3.3 mV at tt and +6.1 mV at ff_hot (the runs are named in
signoff/sync_clamp.toml). With autozero_phase_swap (key_timing's outputs AZ and AZB exchanged,
so the hold switches conduct outside the sample phase) clamp_error_autozero reads 8.57 mV at
ss_cold.

Each drawn cell also has a configuration of kind analog, with DRC, LVS, extraction and one row
on the extracted cell alone, from `signoff run signoff/CELL.toml -j 1` on commit d72afde:

| Configuration | DRC | LVS | Row | Limit | Worst figure | Where | Area (um2) |
|---|---|---|---|---|---|---|---|
| coupling_cap | no violation | 20 devices, 5 ports match | cap_ratio | within 0.1% | -0.0057 % | ff_hot | 25066 |
| clamp_ota | no violation | 53 devices, 14 ports match | ota_gain | at least 60 dB | 61.75 dB | ff_hot | 42729 |
| clamp_cmfb | no violation | 17 devices, 7 ports match | cmfb_error | within 10 mV | -0.84 mV | ff_hot | 55543 |
| clamp_switch | no violation | 8 devices, 8 ports match | switch_ron | at most 5 kohm | 2.73 kohm | ss_cold | 339 |
| clamp_core | no violation | 98 devices, 17 ports match | core_held_tip | within 5 mV | 0.188 mV | ss_cold | 195020 |

Each ended in SIGNOFF PASS for that cell alone. signoff notes that antenna rules were not run
and that these rows were simulated without mismatch. clamp_core's row is the held tip after an
auto-zero phase and one key, on the flat extraction of the assembly, so that the wiring
between the parts is in the figure.

The layout fault open_cmc (CMC left unjoined between the CMFB and the OTA in clamp_core) is
caught by LVS of clamp_core in the same run. The plot below is made by `make layout-png`.

![clamp_core layout](doc/layout_core.png)

`make crossings` and `make robustness` run the benches beyond the sign-off corners and on
other video, outside CI; their tables are doc/crossings.md and doc/robustness.md, each naming
the commit it ran on. The verdicts of the whole-IP rows there are the sign-off command's own.
Rows that are not met, and parts that are not built, are listed in `signoff/pending`, which
CI prints.

## Using the project

The project needs ngspice, xschem and Magic with the SKY130 PDK under `$PDK_ROOT`, KLayout's
Python module (`$PYTHON_EXE` on this machine), Python 3 and the sign-off command `signoff`,
a tool of this machine that the project uses and does not carry. `signoff` runs the benches
of each configuration in `signoff/` at every corner, checks the drawn cells, and judges each
figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with
its reason; it is not a sign-off.

Each of these commands does its own set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make channel` | netlists the cells and runs the whole channel at typical, printing its figures |
| `make model` | runs the model bench at typical with the core extracted: the model's block runs, the Python model and one transistor tip run, printing agreement_mv and the model's figures |
| `make layout` | draws the core with `layout/clamp_core.tcl` in Magic and splits it into one GDS a cell under build/gds (never committed) |
| `make layout-png` | renders doc/layout_core.png from that GDS with `layout/render.py` |
| `make blocks` | runs the block benches of `benches/blocks` by plain ngspice, each at the corner its deck names, fails on any figure its `* expects:` line names and the run did not print, and holds the figures to the plan's block budgets in `tools/closure.py` |
| `make crossings` | runs the block benches at five crossings beyond the sign-off corners against the plan's budgets, and `signoff run runs/crossings.toml --only spec`, which judges every row at those crossings too, and writes doc/crossings.md |
| `make robustness` | runs PAL and NTSC lines, colour bars, a vertical interval, an 80% sync and the tip with stiff references by `signoff sim runs/robustness.toml`, which judges the rows of those cases, and writes doc/robustness.md |
| `make population POPULATION=LABEL` | runs the tip bench over 100 mismatch seeds at ss_cold and ff_hot and writes doc/population-LABEL.md with the mean, sigma, its interval and the one-sided tolerance bounds (about 20 minutes on four threads) |
| `make check` | netlists the cells, runs the project's tests, draws the core, then `signoff run` on every configuration, and prints `signoff/pending` |
| `make plots` | runs the lockin, recovery, loop and tip benches by `signoff sim` at the corners the datasheet's plots need (about 10 minutes on three threads), then draws doc/plots with `tools/plots.py`, the core cells' schematics included |
| `make datasheet DATASHEET_COMMIT=C` | writes the characteristics tables of doc/datasheet.md from the figures of a sign-off run on commit C, by default build/signoff/sync_clamp/spec/values.csv |

`make check` is the test command, and `.ci/run` runs it. A whole `.ci/run` in a fresh clone
with an empty HOME took 13 min 35 s of wall time on this machine's 8 cores, on commit 422df0a,
and 3553 s of CPU time (user and system, from `/usr/bin/time -v`), so a machine with 2 cores
should need about 30 to 35 minutes. It ended with exit status 0: 152 tests passed, SIGNOFF
PASS for each of the five drawn cells and for sync_clamp, the three planted faults of
sync_clamp and the layout fault of clamp_core caught, and sync_clamp's values.csv identical to
that of the run on commit 518fe57 given above. In a clone with nothing beside it, signoff
finds no ../shared/lock and marks its lock check not applicable. The commits after 422df0a
change only the README and the datasheet.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, schematics and symbols |
| spice/ | clamp_core and sync_clamp, hand-written above the leaf cells |
| benches/ | sign-off benches, block benches in benches/blocks, and the model's block decks in benches/model |
| clamp/ | the measurements that the benches' post scripts use, the Python model of the held tip (model.py) and its bench (model_bench.py) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | the Magic script that draws the core, and the KLayout scripts that split and render it |
| runs/ | the crossings and robustness configurations, kept out of signoff/ so that CI does not run them |
| tools/ | corner headers, the crossings and robustness runner, the block-figure check with the block budgets, the population run, and the datasheet's plots and tables |
| tests/ | the project's tests, their cases, and the planted faults in tests/faults |
| doc/ | datasheet and its plots, design review, design notes, the crossings and robustness tables and the layout plot |
