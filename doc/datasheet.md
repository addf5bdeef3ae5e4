# rebase-clamp datasheet

rebase-clamp is a keyed sync-tip clamp with sync separation for the composite-video input of
an automotive camera receiver. It is built from SKY130 g5v0d10v5 devices on one 3.0 to 3.6 V
supply, has no clock, and needs no external coupling capacitor. The video pin CVBS and the
camera ground-sense pin GSENSE each couple through a 16 pF MIM capacitor into the clamped
pair OUTP and OUTN, which drives the ADC driver. Once a line, inside the sync tip, the pair is
held so that its difference OUTP - OUTN equals the target VTP - VTN and its common mode
equals VCM. Between keys the pair floats on its coupling capacitors and carries the video
with a coupling gain of about 0.86. A comparator slices sync from the pair and gives the
separated composite sync CSYNC.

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

## Design

### Keyed loop

A fully differential folded-cascode OTA (clamp_ota) drives the two outputs OAP and OAN. It
has two PMOS input pairs, one comparing OAP with VTP and the other OAN with VTN, so each pair
works near balance whatever the target. A continuous-time common-mode feedback (clamp_cmfb)
senses OAP and OAN through res_high_po resistors and drives the OTA's current sinks, which
holds the common mode of the outputs at VCM. The CMFB senses the OTA outputs and never the
floating pair, because a resistor across the pair would discharge it during the hold. A fixed
3 pF MIM capacitor on each OTA output keeps the keyed and unkeyed loads close enough for one
compensation to serve both states.

The key (KEY, with its complement KEYB) closes one transmission gate per node (clamp_switch),
each with half-size dummies that cancel most of its charge injection. The key is a fixed window
of about 1.4 us that closes on the sync leading edge and opens on the flat of the tip, so the
held level is never taken on an edge. The loop settles the pair within the window, and the
level it leaves is the held tip of that line.

### Auto-zero

The OTA only buffers the target for the switches and is idle for most of each line, so it is
auto-zeroed once a line. Each side has an auxiliary PMOS pair of a sixth to an eighth of the main
pair's gm, folded into the same cascode nodes, with one gate on a 2 pF MIM hold capacitor and
the other on the side's reference. key_timing times the phase from the watchdog's ramp, which
every key restarts. About 11 us after a key rises the input phase AZI puts the main pairs'
feedback gates on VTP and VTN, and inside it the sample phase AZ joins each OTA output to its
hold capacitor, so the auxiliary loop stores the level that nulls that side's output current.
AZ falls first and AZI at least 45 ns later, so the step of the returning feedback does not
reach the stored level. Any key ends the phase at once, and no phase runs before BIAS_GOOD or
during the power-up key. The phase ends 12.4 to 21.6 us after the key rose over the corners
and the crossings (block bench timing_key), which leaves the OTA more than 40 us to settle back
before the next line's key and 10 us before an equalizing pulse. A line without a phase keeps
the last stored correction.

The phase nulls the mismatch of the sinks, the input pairs, the top sources and the auxiliary
pairs alike. The keyed core's offset on D falls from a sigma of 2.5 to 2.7 mV to 0.033 to
0.083 mV over the corners and crossings (block bench core_autozero, 40 seeds). The NMOS
cascode is biased from a replica of the sinks at their current density plus a fixed step, so
the sinks' drain voltage follows their saturation voltage, and the sinks, cascodes and top
sources stay at least 0.11 V from triode on the tip, at peak white and after a +0.5 V step
(block bench core_op).

### Sync separation

The slicer (sync_slicer) sees the pair through a first-order RC low-pass (chroma_filter),
which keeps the colour burst and colour bars clear of the slice level. It is a two-stage
comparator with positive-feedback hysteresis, and its slice level lies between the tip and
blanking, derived from VTP and VTN. Its output starts each key window in key_timing and is
buffered to CSYNC, which is low during sync.

### Acquisition

Two aids bring the clamp to lock from any state, and neither acts in a locked line. The
undershoot detector (undershoot_detector) keys the switches whenever the pair lies more than
about 50 mV below the target, so a tip that sits too low is pulled straight up, as a diode
clamp would. This covers a negative input step. The key-loss watchdog starts a window when no
key has begun for 93 us, which recovers a signal that lies wholly above the slice level after a
positive step. Lock-in and recovery are shown under typical curves below.

### Power-up

The beta-multiplier reference (bias_gen) is flat in temperature to first order and has a
start-up circuit. Every key is held off until its BIAS_GOOD output is asserted. A power-up key
of about 20 us then lets the CMFB bring the common mode to VCM and the keyed loop set the
difference from any state of the pair, including a discharged pair under a full-white field.
Normal keying follows from the next sync.

## Application

OUTP and OUTN connect directly to the differential input of the ADC driver. The pair has no
DC path of its own between keys, so it must be loaded by capacitance only. Any DC current
drawn from OUTP or OUTN discharges the held level during the line. The characteristics below
are given with 2 pF on each output.

VTP, VTN and VCM are references that the user drives. VTP - VTN sets the held differential tip
level and VCM the common mode of the pair. The nominal target is VTP - VTN = -0.5 V with a
common mode of 1.1 V, and VCM = 1.1 V from the ADC. In a locked line, with a coupling gain of
0.86, the pair then sits at the following levels.

| Input level | OUTP - OUTN (V) | OUTP (V) | OUTN (V) |
|---|---|---|---|
| sync tip | -0.50 | 0.85 | 1.35 |
| blanking | -0.24 | 1.11 | 1.35 |
| peak white | +0.36 | 1.71 | 1.35 |

The testbenches drive the three references through 1 kohm, so the held tip error includes the
loading of a source of that resistance. The slicer and the undershoot detector pass about
0.1 uA from VTN to VTP, so each kohm of source resistance moves the held tip by about 0.2 mV
(the model's target shift, below). CVBS and GSENSE are driven from 75 ohm with no external
coupling capacitor.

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

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 3.0 | 3.3 | 3.6 | V |
| Temperature | -40 | 27 | 125 | C |
| CVBS amplitude, sync tip to peak white | | 1 | | Vpp |
| CVBS DC level | 0.3 | | 1.5 | V |
| Source resistance of CVBS and GSENSE | | 75 | | ohm |
| Load on each of OUTP and OUTN | | 2 | | pF |
| Line period | 63.5 | | 64 | us |
| Sync width | 4 | | 5 | us |
| Front porch and sync | 6.2 | | 6.4 | us |

The characteristics are given at three sign-off corners.

| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 3.3 | 27 | typical |
| ss_cold | slow | 3.0 | -40 | high |
| ff_hot | fast | 3.6 | 125 | low |

## Electrical characteristics

Every figure below comes from a simulation in ngspice. The four parts of the core
(coupling_cap, clamp_ota, clamp_cmfb and clamp_switch) are drawn by `layout/clamp_core.tcl`,
and a sign-off run simulates them from their extracted layouts in every testbench that
contains them, as the source column of each table shows. bias_gen, chroma_filter,
sync_slicer, undershoot_detector and key_timing are not drawn and are always simulated from
their schematics, with junction areas and estimated wire loads. For that reason signoff's own
table marks every row "on the schematic". The row model_agreement and the model's own figures
come from the model bench, which runs the Python model on parameters from block runs and
compares it with one transistor tip run (see Model below). A sampled row runs 12 mismatch
samples with fixed seeds at each corner, and every other figure is nominal.

<!-- characteristics: generated by tools/datasheet.py, edit the generator and not these tables -->
The tables of this section are generated by `make datasheet` (tools/datasheet.py) from the
figures of `signoff run signoff/sync_clamp.toml` on commit 422df0a. Typical is the figure at tt,
and minimum and maximum are taken over the sign-off corners. A sampled row gives its statistic
at each corner as the run gives it, so mean ± 3 sigma appears as two figures. The source names
the bench and says, from the cells of its run folders, whether it simulated the four core cells
from their extracted layouts (core extracted) or every cell from its schematic.

### Clamp accuracy

| Parameter | Row | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|---|
| Held differential tip against the target | clamp_error | mismatch, mean ± 3 sigma of 12 samples | 0.5802 | 0.7114 to 1.083 | 1.346 | mV | within ±15 | tip, core extracted |
| Held differential tip against the target | clamp_error_stretch | mismatch, mean ± 3 sigma of 12 samples | 0.5802 | 0.7114 to 1.083 | 1.346 | mV | within ±5, stretch | tip, core extracted |
| Held differential tip against the target | clamp_error_autozero | mismatch, mean ± 3 sigma of 12 samples | 0.5802 | 0.7114 to 1.083 | 1.346 | mV | within ±5 | tip, core extracted |
| Common mode at the tip against VCM | common_mode |  | -0.3943 | -0.3943 | 0.1738 | mV | within ±25 | tip, core extracted |
| Common mode at the tip against VCM | common_mode_mismatch | mismatch, mean ± 3 sigma of 12 samples | -7.696 | -6.756 to 3.728 | 4.789 | mV | within ±25 | tip, core extracted |

### Acquisition

| Parameter | Row | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|---|
| Key faults after power-up, from the third line | lockin_keys |  | 0 | 0 | 0 |  | at most 0 | lockin, core extracted |
| Key faults after power-up, from the third line | lockin_ramp_keys | first sync 3 us into the supply ramp | 0 | 0 | 0 |  | at most 0 | lockin, core extracted |
| Held tip against its final level after power-up, from the third line | lockin_settle |  | 0.02477 | 0.03777 | 0.04048 | mV | at most 5 | lockin, core extracted |
| Held tip against its final level after a CVBS step, from the third sync | recovery | CVBS step of +0.5 V | 0.03062 | 0.03062 | 0.1695 | mV | at most 5 | recovery, core extracted |
| Held tip against its final level after a CVBS step, from the third sync | recovery | CVBS step of -0.5 V | 0.001782 | 0.001782 | 0.1211 | mV | at most 5 | recovery, core extracted |
| Key faults after a CVBS step, from the third sync | recovery_keys | CVBS step of +0.5 V | 0 | 0 | 0 |  | at most 0 | recovery, core extracted |
| Key faults after a CVBS step, from the third sync | recovery_keys | CVBS step of -0.5 V | 0 | 0 | 0 |  | at most 0 | recovery, core extracted |
| Undershoot threshold below the target | undershoot_threshold | mismatch, mean ± 3 sigma of 12 samples | 29.13 | 36.95 to 57.84 | 61.87 | mV | at least 20 | under, schematic |

### Auto-zero

| Parameter | Row | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|---|
| Auto-zero input phases that overlap a key | autozero_overlaps |  | 0 | 0 | 0 |  | at most 0 | channel, core extracted |
| Shortest time from an auto-zero input phase to the next key | autozero_clearance |  | 43.73 | 46.99 | 49.8 | us | at least 8 | channel, core extracted |

### Hold

| Parameter | Row | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|---|
| Change of the held level over 60 us of hold | droop | ff_hot only | 0.7728 |  | 0.7728 | mV | at most 8 | droop, core extracted |

### Loop stability

| Parameter | Row | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|---|
| Phase margin of the differential loop, switches closed | dm_phase_margin |  | 92.29 | 92.78 | 93.82 | deg | at least 55 | loop, core extracted |
| Phase margin of the common-mode loop, switches closed | cm_phase_margin |  | 61.82 | 67.66 | 73.69 | deg | at least 55 | loop, core extracted |
| Phase margin of the differential loop, switches open | dm_phase_margin_open |  | 88.22 | 88.57 | 88.73 | deg | at least 55 | loop, core extracted |
| Phase margin of the common-mode loop, switches open | cm_phase_margin_open |  | 89.85 | 95.67 | 101.5 | deg | at least 55 | loop, core extracted |
| Low-frequency gain of the differential loop | dm_loop_gain |  | 62.15 | 64.61 | 66.12 | dB | at least 60 | loop, core extracted |
| Crossover of the common-mode loop | cm_crossover |  | 0.6155 | 0.6421 | 0.668 | MHz | at least 0.5 | loop, core extracted |

### Whole channel and supply

| Parameter | Row | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|---|
| Line errors of the whole channel | function_typical | tt only | 0 | 0 | 0 |  | at most 0 | channel, core extracted |
| Line errors of the whole channel | function |  | 0 | 0 | 0 |  | at most 0 | channel, core extracted |
| CSYNC delay after the sync leading edge | sync_delay |  | 141.7 | 158.9 | 178.2 | ns | at most 100, stretch | channel, core extracted |
| Supply current, mean over a line | supply_current | tt only | 123.1 | 123.1 | 123.1 | uA | at most 200 | channel, core extracted |
| Supply current, mean over a line | supply_current_corners |  | 112.1 | 123.1 | 137.3 | uA | at most 200 | channel, core extracted |
| Bias reference current after a supply ramp | bias_startup | supply ramp of 1 us | 4.392 | 4.919 | 5.437 | uA | at least 1 | startup, schematic |
| Bias reference current after a supply ramp | bias_startup | supply ramp of 1 ms | 4.609 | 4.993 | 5.447 | uA | at least 1 | startup, schematic |

### Model

| Parameter | Row | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|---|
| Model against the transistors on the held tip | model_agreement |  | 0.03788 | 0.05102 | 0.05102 | mV | at most 3 | model bench, core extracted |

The model bench prints the model's own figures beside agreement_mv at each corner, from the same
runs, whose block runs and tip run simulated the cells as the source column says (model bench,
core extracted). The noise is an estimate from .noise, since ngspice has no periodic noise
analysis and its devices are silent in transient.

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Held tip error, model | 0.9209 | 0.8013 | 1.194 | mV |
| Held tip error, transistors (one tip run) | 0.8698 | 0.7634 | 1.149 | mV |
| Model against the transistors | 0.05102 | 0.03788 | 0.04561 | mV |
| of which reference shift and auto-zero residual | 0.2254 | 0.2111 | 0.2415 | mV |
| of which auto-zero residual | 8.197 | 8.031 | 9.46 | uV |
| of which settling left at the end of the key window | 0.2714 | 0.1446 | 0.5773 | mV |
| of which charge at the key's opening | -0.03574 | -0.02807 | -0.054 | mV |
| of which the coupling gain's change with level | 0.4601 | 0.474 | 0.4281 | mV |
| of which leakage over the hold | -0.0003864 | -0.0003264 | 0.00163 | mV |
| Droop over 60 us of hold, leakage alone | 0.008888 | 0.008047 | 0.04028 | mV |
| Line-to-line clamp noise, rms, estimate from .noise | 47.41 | 41.42 | 56.07 | uV |
| kT/C of the two held nodes, rms | 20.64 | 17.32 | 25.04 | uV |
| Settled error with no stored correction (offset, finite gain, reference shift) | 0.511 | 0.45 | 0.6218 | mV |
| OTA differential gain at the held level | 1701 | 2024 | 1282 |  |
| gm of a main input pair over its auxiliary pair | 5.853 | 5.639 | 6.012 |  |
| OTA output's shift from the sample phase to the key | 1.651 | 1.358 | 2.126 | mV |
| Target shift at the pins, 1 kohm sources | 217.3 | 203.1 | 232.2 | uV |
| Time constant of the keyed loop's settling tail | 267.3 | 283.5 | 262.5 | ns |
| Key window | 1394 | 1657 | 1171 | ns |
| Capacitance of OUTP with the key open | 19.45 | 21.48 | 17.54 | pF |
| Charge into OUTP as the key opens | -0.2198 | -0.3402 | -0.09699 | fC |
| Charge into OUTN as the key opens | 0.4751 | 0.2625 | 0.8491 | fC |
<!-- end of characteristics -->

The stretch row clamp_error_stretch is met, and the project's own row clamp_error_autozero
holds its limit. The held tip is now almost all systematic (the model's terms below), and its
spread under mismatch is a sigma of about 0.07 mV. Over 100 seeds at ss_cold and ff_hot,
`make population` puts the one-sided tolerance bounds that cover 99.87% of parts with 95%
confidence at 0.53 to 1.00 mV and 0.90 to 1.41 mV, on commit d72afde
(doc/population-after-auto-zero.md). The stretch row sync_delay
is missed, and signoff/pending records the three attempts behind it. The sync delay includes
that of the chroma filter, which keeps a blue bar off the slice.

The row droop reads the change of the held level from 5 us after the sync's leading edge,
0.4 us after the testbench's step to white. Most of its figure is the chroma filter's
capacitor charging from the held node in the first 0.5 us, and not leakage. The model's droop
is the leakage alone, which the transistors confirm: in the ff_hot run of the droop testbench
of the sign-off run above, the held level falls by 0.72 mV in the first 0.5 us of the window
and by 0.04 mV from 6 us after the leading edge, 1.4 us after the white step, to the end of
the hold (doc/notes/measure-droop-filter-settling.md).

## Model

`clamp/model.py` gives the held tip error on D as the sum of four terms, and the tip as the
clamp_error row reads it from the line adds two more.

| Term | Expression | Parameters from |
|---|---|---|
| reference shift | A/(1 + A) ΔV_T | slicer and detector loading the target pins through the testbench's 1 kohm (ΔV_T); gain A at the held level in the keyed loop's unity feedback |
| auto-zero residual | -(ΔV_AZP - ΔV_AZN)/r + δ/A | steps ΔV_AZ of the hold capacitors as AZ falls, and OAP's shift δ from the end of the phase to the key, from a keyed core through one phase; gm ratio r of the main and auxiliary pairs from the OTA at balance |
| settling | V_0 exp(-T_key/τ) | key window T_key of key_timing; τ fitted to the tail of the keyed core's step from the tip run's preset V_0 = 50 mV |
| charge at the key's opening | Q_P/C_P - Q_N/C_N | charge through each switch into its node as the key opens; node capacitance by AC with the key open |
| leakage over the hold | (I_P/C_P - I_N/C_N) t_hold | leakage into each node with the key open, at the held line's levels |
| coupling | (k_sync - k_flat) V_sync | D's gain from CVBS between tip and porch and between porch and flat, keyed core |

The sample phase stores the level that nulls the OTA's output current with the main pairs on
the references, so the OTA's offset and the target over 1 + A, which an OTA without the
phase would leave, are gone from the held level. Its own offset does not appear either,
because the phase stores it with the rest. What remains is the hold capacitors' steps over the
gm ratio and OAP's shift between the phase and the key over the gain. The model also prints
the settled error that the OTA would leave with no stored correction (unzeroed_mv). The
coupling term arises because the held node's junction
capacitance falls as the node rises, so the coupling gain from the porch to the flat, which
the row uses to refer the tip, is slightly lower than that from the tip to the porch. The
effective hold t_hold accounts for the leakage acting on both the porch and the coupling gain
read from the line. Droop is the leakage drift over 60 us on a white line. The line-to-line
clamp noise is the rms differential noise of the held pair while the key is closed,
integrated from the line rate to 1 GHz by .noise of the keyed core, which the switch freezes
as it opens. It is an estimate, because ngspice has no periodic noise analysis. The kit gives a fully-on
nfet_g5v0d10v5 a negative thermal density in .noise, which would lower a total taken from the
spectrum. The noise testbench therefore writes every source's density, and the estimate takes
at each frequency the larger of the spectrum and the sum of the sources whose density is
finite, so a negative density cannot lower it. At tt the two agree within 0.2% (47.41 against
47.34 uV for ngspice's own integral). With the core extracted at ff, 3.6 V, -40 C and low
passives the keyed switch's NMOS is such a device, and the spectrum there lies 2% below its
finite sources and is nan above 50 MHz (doc/notes/model-noise-negative-density.md). The
estimate leaves out the positive noise that those devices should make. The kT/C of the two
nodes is printed beside it.

The model bench (`python3 -m clamp.model_bench`, the command bench model of
signoff/sync_clamp.toml) runs the block decks of `benches/model` at the corner through the
header and netlist that signoff gives it, so it sees the extracted core like every other row.
It then runs the tip testbench once on the whole IP, reads its held tip error as the
clamp_error row does, and prints agreement_mv, the distance between the two, with the model's
terms and parameters. It exits with an error when any simulation fails or a figure is
missing. The model's figures at each corner are in the last table of the characteristics.

The planted circuit fault ota_bias_mirror (the OTA's bias mirror in bias_gen drawn four times
too wide) is caught by the row dm_loop_gain, and before the auto-zero it moved the model's
held tip error by +3.3 mV at tt, +1.8 mV at ss_cold and +6.1 mV at ff_hot (signoff/sync_clamp.toml
gives the runs). The planted fault autozero_phase_swap (key_timing's outputs AZ and AZB
exchanged, so the hold switches conduct outside the sample phase) is caught by the row
clamp_error_autozero.

## Typical curves

The plots are drawn by `make plots`, which runs each testbench once at the corners it needs
with `signoff sim` and then `tools/plots.py`. Each plot names its run (command, corners, commit
and netlist) in the figure. The held tip of each line is measured as the rows measure it
(`clamp/post.py`).

![Held tip after power-up](plots/lockin.png)

Held differential tip against the target on each line after power-up into a full-white field,
with the first sync 20 us after the start of the supply ramp. The shaded band is 5 mV about
the level of line 6, which the row lockin_settle requires from line 3 on.

![Held tip after a CVBS step](plots/recovery.png)

Held differential tip against that of the first line, around a step of +0.5 V and of -0.5 V on
CVBS, 40 us after the first sync. After a positive step no sync reaches the slice until the
watchdog fires during line 2 and clamps the active video. The undershoot detector and the
sync of line 3 then finish the lock. The figure of line 2 is taken across that watchdog key
and is not a held level. After a negative step the undershoot detector keys in the next front
porch. The band is 5 mV about the first line's level, and the row recovery applies from the
third sync after the step (shaded).

![Loop gain of the keyed loops](plots/loop.png)

Broken-loop gain and phase of the keyed differential loop and the keyed common-mode loop, with
the switches closed and the pair loaded. Each loop is broken at the OTA inputs or at the CMFB
output by a series voltage and a shunt current, so the loading on both sides of the cut is
kept. The dot marks the crossover, and the bar that rises from -180 deg at the crossover spans
the phase margin.

![Held tip error against temperature](plots/temperature.png)

Held differential tip error against the target from the tip testbench without mismatch, at
tt and 3.3 V over temperature, and at the ss_cold and ff_hot corners at their own supply,
temperature and passives.

## Layout

![clamp_core layout](layout_core.png)

clamp_core as drawn by `layout/clamp_core.tcl`, rendered by `make layout-png`. The coupling
capacitors are a 4 by 5 array of 28.15 um MIM units in the rows ABABA, BABAB, BABAB, ABABA,
common-centroid on both axes, with five mirrored and five plain units in each capacitor and a
narrow ring of dummies on a substrate tap ring. Each unit's top plate is on the clamped node
and its bottom plate on the pin. The OTA is drawn about the core's axis with its column band
ordered P, axis, N. Its input pairs and auxiliary pairs are common-centroid quads on that
axis, and its hold capacitors, switches and cascodes are mirror images about it, as are the
two transmission gates, so that the parasitics of OUTP and OUTN, OAP and OAN, and the two hold
nodes match. Every guard ring is strapped to metal on three sides, and a tap ring surrounds
the core. Each drawn cell passes DRC and LVS in a configuration of its own, whose results are
given in the README.

## Schematics

The schematics of the core cells are exported from xschem by `make plots`, from the .sch files
of the commit named in each drawing.

![coupling_cap](plots/schematic_coupling_cap.png)

coupling_cap, the two 16 pF coupling capacitors, ten MIM units each.

![clamp_switch](plots/schematic_clamp_switch.png)

clamp_switch, a transmission gate for each node with its half-size dummies.

![clamp_ota](plots/schematic_clamp_ota.png)

clamp_ota, the fully differential folded-cascode OTA with its two input pairs, its auxiliary
pairs on their hold capacitors, the auto-zero switches and the replica cascode bias.

![clamp_cmfb](plots/schematic_clamp_cmfb.png)

clamp_cmfb, the common-mode sense and error amplifier.
