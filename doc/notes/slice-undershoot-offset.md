# undershoot_detector offset from mismatch

The detector fired with the pair on the target in one mismatch draw of the tip bench, which held KEY for 4 us and left a -150 mV tip error. Its threshold is the offset current of MO times the effective degeneration of the input pairs, so every current error in the first stage is referred to the input through the same resistance. With 2 um² input devices, 0.8/2 um tails and a 2/4 um mirror, the threshold sigma was 30 mV at every corner.

The contributions were found by a 10 mV source in series with one gate at a time in `benches/blocks/slice_under.sp`, times the kit's threshold mismatch (8.2 mV·um for nfet_g5v0d10v5, 12 mV·um for pfet_g5v0d10v5). The sum of squares agreed with 30 seeds of the same bench run with `MC_MM_SWITCH=1`.

| Devices | Size before (W/L um) | Sigma before (mV, each) | Size after (W/L um) | Sigma after (mV, each) |
|---|---|---|---|---|
| M1 to M4 | 2/1 | 8.5 | 20/2.5, two fingers | 1.7 |
| MT1 to MT4 | 0.8/2 | 9.5 to 10.2 | 16/20 | 1.1 |
| MN1, MN2 | 2/4 | 11.2 | 6/10 | 2.1 |
| MN1B, MN2B | none | | 6/10, below MN1 and MN2 | 1.0 |
| MO | 0.5/9 | 1.0 | 2.2/20 | 0.5 |

The tails and the mirror carry less current than before (the cell draws 9.3 uA), so the degeneration was raised from L=300 to L=450 to keep the input range. MB was made 40/10 so that MO has its current density and length, which keeps the ratio of the offset current to the bias over the corners. The input devices have their bodies on their own sources, because at ss (3.0 V, -40 C) the pair on FN and VTN left its tails no headroom. The first mirror tried (4/20 over 4/20) slowed node A to a 330 ns delay, and a 3/15 stack set node A near 2 V at ff_hot with the bias from bias_gen, which put M2 in triode and held UNDER asserted (`signoff sim signoff/sync_clamp.toml channel --corner ff_hot` gave line_errors=6). The 6/10 stack fixes both.

## Results

Block bench with an ideal 5 uA bias, 30 seeds a corner.

| Corner | Threshold mean (mV) | Sigma (mV) | Hysteresis (mV) | Delay (ns) | Current (uA) |
|---|---|---|---|---|---|
| tt | -47.2 | 5.7 | 28.6 | 248 | 9.3 |
| ss_cold | -52.2 | 6.4 | 31.4 | 279 | 9.2 |
| ff_hot | -41.6 | 5.1 | 26.1 | 212 | 9.3 |

The threshold stays within 10 mV of its value at 1.1 V from a common mode of 0.9 to 1.5 V at tt and ff_hot (`benches/blocks/slice_under_cm.sp`). At ss_cold it moves toward the target above 1.3 V and the detector fails above 1.5 V, because the source of the FN device then needs more than the supply allows. The cell before this change already failed there from 1.3 V.
