# A KEY runt before the watchdog window at ff, 3.6 V, -40 C with low passives

**Met in:** `make crossings` on commit cebc103, the block bench `timing_key` at the crossing ff_cold_low (ff, 3.6 V, -40 C, low resistors and capacitors): the watchdog's KEY pulse lasted 15.4 ns (window_watchdog_us = 0.0154, key_min_ns = 15.4), while the sync windows at the same crossing lasted 1.04 us. The other four crossings and the three sign-off corners gave whole watchdog windows.

**Failure.** Waveforms of a copy of the deck under build/probe: FIRE rose at 259.61 us, TRIG and KEY rose at 259.616 us, and the restart pulse on the rising edge of KEY recharged the watchdog capacitor, so FIRE fell through the trigger gate's threshold by 259.629 us. TRIG fell 12 ns after it rose, while WIN rose only at 259.632 us, 15 ns after TRIG, so KEY fell for about 3 ns between the end of TRIG and the start of WIN. The key gate ORs TRIG and WIN, so it passed a 15 ns pulse and then the window.

**Cause.** FIRE's slow fall (M20, 0.5/8, into the 10 x 10 um MIM C14, 0.2 pF) was sized at tt, where it takes about 100 ns. At ff, -40 C with a low MIM it took about 10 ns, shorter than the window comparator's delay at the same crossing.

**Fix.** C14 is 17 x 17 um (about 0.6 pF). FIRE then stays above 1.5 V for 33 ns at ff_cold_low, 49 ns at tt and 47 ns at ss_hot_high, so TRIG ends only when ARMED falls, which follows the rising edge of WIN through WIN_DELAY, as it does for a sync. At ff_cold_low WIN rose at 259.642 us and TRIG fell at 259.651 us. A larger C14 (20 x 20 um) gave the same TRIG end, which shows that ARMED, and not FIRE, now ends it. FIRE does not last into the re-arming at the end of the window, so no second window follows (one KEY rise after the watchdog window up to the next watchdog, 69.6 us later, at ff_cold_low).

| Crossing | Window (us) | Watchdog window before (us) | Watchdog window after (us) | Shortest KEY after (ns) |
|---|---|---|---|---|
| ff_cold_low | 1.046 | 0.0154 | 1.041 | 61.0 |
| tt | 1.386 | 1.361 | 1.381 | 94.3 |
| ss_hot_high | 1.834 | 1.786 | 1.807 | 153.7 |

These are from copies of `benches/blocks/timing_key.sp` with the crossing's model header and the netlist's C14 changed, under build/probe. The case is kept in `make crossings`, which now judges the shortest KEY (at least 50 ns) and the watchdog window (1.0 to 1.9 us) at every crossing.

C14 was later removed and M20 made 1/0.5, once the trigger was held by the window capacitor until ARMED falls (timing-key-gate-latch.md).
