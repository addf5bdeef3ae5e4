# timing_key ends before the watchdog fires with high passives

**Met in:** `make crossings`, block deck timing_key at ss_hot_high (ss, 3.0 V, 125 C, high R and C) and tt_high (tt, 3.3 V, 27 C, high R and C).

**Failure.** The measure watchdog_us_s failed at both crossings, so the crossings table holds no watchdog interval and no margin to the second missed sync there. At the other three crossings it gave 70.2 us (ff_cold_low), 101.7 us (ff_hot_3v0) and 69.9 us (tt_low).

**Cause.** The deck ends at 260 us, 110 us after the key that starts the measured watchdog interval at 150 us, and the interval is longer than that with high passives. A copy of the crossing deck with the transient taken to 300 us and nothing else changed gave 121.4 us at ss_hot_high and 118.1 us at tt_high, which leaves 5.6 us and 8.9 us before the second missed sync at 127 us (`ngspice -b` on that copy from the project's root, header build/corners/ss_hot_high.spice and tt_high.spice).

**Fix.** Not made in the deck, which stays as the block benches hold it. It must run at least 127 us past the key at 150 us (about 280 us) so that the watchdog is measured at every crossing, and the crossings table then gives the interval and its margin.

The deck now runs 395 us and measures the watchdog from the pair at 263 us, so an interval of up to 127 us and its window fit at every crossing (120.8 us at ss_hot_high, 117.5 us at tt_high).
