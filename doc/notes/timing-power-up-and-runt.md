# key_timing at power-up and the KEY runt before a watchdog window

## Forced window inside the supply ramp

**Met in:** `signoff sim signoff/sync_clamp.toml lockin --corner ss_cold --at first_sync=3u` on the design before this change (commit 9c73fc8 with the present lockin deck), which gave key_errors = 1.

**Failure.** The watchdog starts fired, so its window came as soon as the comparators ran, while the 5 us supply ramp was still rising. The window then left the pair unclamped, no sync crossed the slice, and the watchdog took a further 108 us, which left a key fault in line 3.

**Cause.** Nothing told key_timing that the supply and the bias were up.

**Fix.** key_timing takes BIAS_GOOD from bias_gen. While it is low the watchdog capacitor is held discharged (M96), the trigger gate is blocked (M89, M94) and the key gate is blocked (M97, M98), so no key of any origin reaches the switches. The first window therefore starts on the rising edge of BIAS_GOOD, at full supply. The case is kept as the project's row lockin_ramp_keys (first sync leading edge at 3 us). `signoff sim signoff/sync_clamp.toml lockin --corner C` gives key_errors = 0 for it at tt, ss_cold and ff_hot, and the rows lockin_keys and lockin_settle stay met at the three corners.

## Runt and short window from the watchdog

**Met in:** `benches/blocks/timing_key.sp` at tt on commit 9c73fc8 (plain ngspice, ideal 5 uA bias). KEY edges at 242.577, 242.582, 242.603 and 243.828 us gave a runt of 5 ns, 21 ns before a watchdog window of 1.225 us, while the sync windows were 1.41 us.

**Cause.** The watchdog output FIRE triggered the window, KEY rose, and the restart pulse on the rising edge of KEY recharged the watchdog capacitor, so FIRE fell again within about 20 ns. TRIG followed FIRE down before WIN had risen, which cut KEY into a runt, and the window capacitor was charged for only that short TRIG.

**Fix.** FIRE now falls slowly (M20 0.5/8 into 0.2 pF, about 100 ns), so TRIG lasts until the window comparator has switched and ARMED has fallen, as it does for a sync. The KEY gate ORs TRIG, WIN and UNDER_D, so every KEY that the slicer or the watchdog starts is one pulse a window long. An undershoot key passes through UNDER_D, which rises with UNDER and falls about 70 ns after it (M82 0.5/8 into 0.2 pF), so no key is shorter than that.

A first version held TRIG through its own feedback until ARMED fell. That latch was bistable whenever ARMED was high, and a run of the block bench with 20 ns steps and gear integration at ff_hot set it with no trigger at the end of the power-up window, which started a second window. The slow FIRE fall does the same job without a latch. It was later replaced by a latch that holds its state on the window capacitor (timing-key-gate-latch.md).

## Block benches

`timing_key` now runs for 300 us, feeds the cell from bias_gen, and lists every KEY pulse by order: power-up, two lines, a 20 ns and a 0.8 us undershoot, an equalizing pulse, a pair inside one window and the watchdog, 127 us after the last key at the latest. `timing_powerup` measures the forced window after BIAS_GOOD.

| Corner | Window (us) | Watchdog window (us) | Watchdog (us) | Shortest KEY (ns) | KEY to KEYB (ns) | Current (uA) |
|---|---|---|---|---|---|---|
| tt | 1.385 | 1.359 | 91.9 | 95.5 | 0.12 | 8.9 |
| ss_cold | 1.642 | 1.620 | 110.4 | 104.2 | 0.04 | 8.2 |
| ff_hot | 1.164 | 1.136 | 76.0 | 84.3 | 0.10 | 9.7 |
| ss, 3.0 V, 125 C, high R and C | 1.836 | 1.800 | 120.6 | 152.3 | 0.19 | 7.8 |

These are from `benches/blocks/timing_key.sp` by plain ngspice with the corner header changed (the last row with the ss_cold header at 125 C), each with exactly eight KEY pulses. The same runs with 20 ns steps and gear integration gave the same count at every corner.
