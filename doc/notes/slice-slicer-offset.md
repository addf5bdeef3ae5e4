# sync_slicer offset from mismatch

The slice is set by the divider across VTP and VTN, so every mismatch in the first stage appears directly in the slice. With 2/1 um input devices, 1.2/2 um tails and a 2/4 um mirror, 30 seeds of `benches/blocks/slice_slicer.sp` with `MC_MM_SWITCH=1` gave a slice sigma of 21.7 to 24.1 mV at the three corners. The inputs gave about 8.5 mV each, the mirror 7.7 mV and the tails about 6 mV.

Sizing the devices as in undershoot_detector brought the sigma under 6 mV but made the comparator slow, 233 ns at 50 mV overdrive at tt. Node X then rested at 0.23 V with the large mirror stack in triode, so X carried the gate capacitance of MN2 and MN2B, and on the other edge X rose to 2.0 V, where the input devices enter triode. With the input bodies on their own sources the drain-to-body capacitance of M4 coupled that swing into the FN pair, which gave 0.5 to 1.2 mV of kickback.

## Changes

| Devices | Before (W/L um) | After (W/L um) | Reason |
|---|---|---|---|
| M1 to M4 | 2/1, body on VDD | 12/2.5, two fingers, body on VDD | input mismatch, small drain area |
| MT1 to MT4 | 1.2/2 | 15/10 | mismatch, about 2 uA each for speed |
| RD1, RD2 | L=150 | L=100 | transconductance, same input range at the higher tail current |
| MN1, MN2 | 2/4 | 6/10 | mirror mismatch |
| MN1B, MN2B | none | 6/10, below MN1 and MN2 | longer mirror, no bin above L=20 |
| MCL | none | nfet 2/0.5, gate A, source X, drain A | keeps X high enough for MN2 to stay saturated |
| MCH | none | pfet 1/2, gate A2, source X, drain VSS, body VDD | limits X below the triode edge of the inputs |

Both clamps are off while X is near the trip level of MN3 (about 1 V), so they do not move the slice. The input bodies stay on VDD, because bodies on their sources doubled the kickback. The cell draws 18.3 uA at tt with the 5 uA bias.

## Results

Block bench with an ideal 5 uA bias, 30 seeds a corner with `MC_MM_SWITCH=1`. Delays are from a step to 50 mV beyond each nominal trip point, so they spread with the mismatch.

| Corner | Slice mean (mV) | Sigma (mV) | Hysteresis (mV) | Delay rise, nominal (ns) | Delay fall, nominal (ns) | Kickback (mV) | Current (uA) |
|---|---|---|---|---|---|---|---|
| tt | 131.0 | 5.85 | 18.3 | 82.9 | 78.7 | 0.26 | 18.3 |
| ss_cold | 131.7 | 6.12 | 20.4 | 98.7 | 74.1 | 0.17 | 18.2 |
| ff_hot | 134.8 | 5.68 | 15.0 | 57.8 | 91.1 | 0.31 | 18.0 |

The whole channel keeps line_errors=0 at tt, ss_cold and ff_hot (`signoff sim signoff/sync_clamp.toml channel --corner tt` and the same at the other corners), with sync_delay_ns of 183, 234 and 119. The tip bench at tt gives keys=1 and a 3 sigma clamp error of 7.7 mV over its samples.

The delay at 50 mV overdrive stays above 60 ns at tt and ss_cold. It is set by the slew of X, which the degenerated pairs drive with only a fraction of their tail current at that overdrive, and the kickback at ff_hot is just over 0.3 mV.
