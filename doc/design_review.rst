Design review
=============

The plan was reviewed before any circuit was drawn, by reading the specification and
the plan and working concrete cases by hand. No simulation was run for that review. The
first cut was then reviewed by reading its netlists and waveforms and by runs outside the
sign-off corners, and the revised plan was read once more by hand. Each table keeps the
findings of one round, with the fix and the bench, row, test or run that covers it, and
the findings keep the numbers of the record of the review. Where a cover is not built yet,
or a figure is still missed, the item stands in ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The keyed common-mode loop was far too slow. A 3.5 to 7 Mohm res_high_po sense
       limits the unkeyed CM crossover to about 270 kHz, and keying multiplies the load
       about 40 times, so one key removed only 5 to 14% of a CM error.
     - serious
     - Each sense resistor is bypassed by at least 1 pF of MIM and 3 pF of MIM is fixed
       on each OTA output, so the keyed load is within about seven times the unkeyed
       one. The CMFB budget asks for a keyed CM crossover of 0.5 MHz and a keyed CM
       slew of 1 V/us.
     - ``loop`` bench (rows cm_phase_margin, cm_phase_margin_open), ``tip`` bench
       started 50 mV off in common mode (row common_mode), ``recovery`` at +-0.5 V,
       ``lockin`` from power-up
   * - 2
     - The window and watchdog spread with res_high_po and MIM over 0.73 to 1.36 of
       typical R C. A 2.8 us window ended on the trailing edge of a 4.0 us sync with
       high passives at 125 C.
     - serious
     - Window 1.4 us (1.0 to 1.9 us) and watchdog 93 us (68 to 127 us) from the rising
       edge of KEY, both from res_high_po and MIM. res_xhigh_po was not used because
       ngspice drops its temperature coefficient.
     - rows function and recovery at the sign-off corners; ``make crossings``
       (``doc/crossings.md``), with channel and recovery at high passives and 125 C and at
       low passives and -40 C, and the window and watchdog of ``timing_key``
   * - 3
     - The trough of a 300 mV p-p burst sat on the 50% slice, so the slicer fired on
       the back porch and a second window clamped blanking.
     - serious
     - chroma_filter, a first-order low-pass with no DC path, feeds the slicer and the
       undershoot detector. The bench video carries a burst.
     - ``channel`` bench with a 4.43 MHz burst at every corner (rows function_typical,
       function); ``make robustness`` (``doc/robustness.md``) with PAL and NTSC timing,
       100% colour bars at 4.43 and 3.58 MHz and a PAL vertical interval
   * - 4
     - Counting only keys that overlap an edge missed dropped and doubled keys, and
       counted every correct key, which closes while the input still falls.
     - serious
     - A key fault is a sync without exactly one KEY pulse that starts after its
       leading edge's 50% point and ends before its trailing edge's 10% point, or a
       KEY pulse that overlaps no sync.
     - tests of the measurement in ``tests/test_measure.py`` (missing, doubled, early,
       late, stray, garbled), rows function, lockin_keys and recovery_keys; no planted
       fault drops alternate triggers, since the faults were aimed at shorter rows
   * - 5
     - A 100 to 250 kohm slice divider across VTP and VTN moved the target at the pins
       by 4 to 10 mV through the 1 kohm sources.
     - serious
     - Every network across VTP and VTN draws at most 0.25 uA (slice divider of at
       least 4 Mohm). Tip and common-mode errors are taken against the sources'
       open-circuit values.
     - ``tests/test_post.py::test_tip_against_the_open_circuit_target``; the
       references case of ``make robustness``, which compares the tip run with 1 kohm
       and with 1 ohm reference sources
   * - 6
     - The first bench table cost 38.5 CPU minutes, about 88 with extracted reruns and
       faults.
     - minor
     - One key in 25 us for the tip bench, six lines for lockin, five for recovery,
       faults aimed at short rows.
     - one whole CI run, timed (the README gives its wall time)
   * - 7
     - After a positive step at ss, 3.0 V, -40 C the N-side gate had almost no
       overdrive and the second input pair's tail 0.14 V of headroom.
     - minor
     - Ron of 5 kohm at most from -0.45 to 2.2 V at that corner, and a fast CMFB that
       returns OAN within the window.
     - switch Ron block bench at ss_cold, row recovery at ss_cold
   * - 8
     - The locked file is of kind models, so it seemed that extracted rows could not
       also get DRC and LVS.
     - none
     - Each drawn cell gets a layout key in ``signoff/sync_clamp.toml`` and a
       configuration of kind analog of its own.
     - ``signoff/coupling_cap.toml``, ``clamp_ota.toml``, ``clamp_cmfb.toml``,
       ``clamp_switch.toml`` and ``clamp_core.toml``, and the layout keys in
       ``signoff/sync_clamp.toml``

Review of the first cut
-----------------------

The landed first cut was read as netlists and waveforms, run at five crossings outside the
sign-off corners and against video cases that its benches did not contain. Every locked row
but the model's was met on the schematics at the three corners. These findings changed the
plan and the cells.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Common mode under mismatch. The CMFB error amplifier had diode loads, so its
       gain from the sensed midpoint to CMC was about one. The tip bench's 12 samples a
       corner gave a common-mode sigma of 10.5 to 11 mV and mean +- 3 sigma of -34.1 mV
       (tt), -41.5 mV (ss_cold) and +38.9 mV (ff_hot). The locked row is judged without
       samples, so CI passed. The nominal error also drifted from -11 to +16 mV.
     - serious
     - The error amplifier has a current-mirror load and gain, with Miller compensation
       from the OTA outputs to CMC, so the common-mode error is its own input offset.
     - own rows common_mode_mismatch (3 sigma of 12 samples within 25 mV, every corner)
       and cm_crossover; rows cm_phase_margin and cm_phase_margin_open; block bench
       ``core_cm_slew``
   * - 10
     - Bias spread. The beta multiplier ran in strong inversion, 3.18 uA at ss_cold and
       8.97 uA at ff_hot. The OTA's NMOS cascode had 0.127 V across it against a vdsat
       of 0.190 V at ff_hot on the tip, the undershoot threshold moved from -43.6 to
       -61.1 mV, and the IP drew 241 uA at ff_hot.
     - serious
     - A weak-inversion PTAT current plus a V_GS/R current, flat in temperature to first
       order; derived voltages are a current times a like resistor or a replica; every
       block bench is fed from bias_gen.
     - own row supply_current_corners (200 uA at every corner); row bias_startup;
       ``core_op`` prints the smallest vds - vdsat with the key closed on the tip, at
       peak white and after a +0.5 V step; ``make crossings`` (startup bench)
   * - 11
     - Power-up inside the supply ramp. With the first sync 0 to 4 us into a 5 us ramp
       at ss_cold, the forced window fired at 1.5 to 3.0 V, left the pair unclamped, the
       watchdog fired 108 us later and line 3 had a key fault.
     - serious
     - key_timing takes BIAS_GOOD from bias_gen and blocks every key until the supply
       and the reference are up. One window from BIAS_GOOD still left the pair unclamped
       at ss_cold, so a power-up key of about 20 us (13.7 to 22.3 us over the corners)
       follows BIAS_GOOD, and the undershoot detector releases in about 0.3 us instead
       of 0.65 us.
     - own row lockin_ramp_keys (first sync at 3 us, every corner); ``timing_powerup``
       (power-up key) and ``slice_under`` (release and pulse count)
   * - 12
     - A KEY runt of 5 to 8 ns came about 25 ns before every watchdog window, and the
       watchdog's window was 1.23 us against the sync window's 1.41 us.
     - minor
     - FIRE falls slowly, so TRIG lasts until the window comparator has switched; an
       undershoot key is stretched to about 70 ns at least.
     - ``timing_key`` prints the shortest KEY pulse and each window
   * - 13
     - Block benches that could not fail. timing_key ended before the watchdog fired with
       high passives, timing_powerup measured at half supply, and loop.sp drove KEYB
       from an ideal source.
     - minor
     - Longer benches, keys from kit inverters, and ``make blocks`` fails on any figure
       that a deck's ``* expects:`` line names and the run did not print.
     - ``make blocks`` (``tools/check_figures.py`` and its tests)

Review of the revision
----------------------

The revised plan was read once more by hand before the repairs began.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - A weak-inversion reference alone follows n V_T ln K / R, 1.47 of typical at ff_hot
       and 0.69 at ss_cold, so the IP would draw about 206 uA at ff_hot and the
       undershoot threshold would run from 39 to 66 mV over temperature.
     - serious
     - The reference adds a V_GS/R term. The keyed CM slew budget is set by restoring a
       1.1 V error within two windows at ss_cold.
     - own rows supply_current_corners and undershoot_threshold; ``core_cm_slew``
   * - 15
     - Four separately drawn parts leave the wires between them (OUTP, OAP, CMC, KEY)
       outside DRC, LVS and extraction, so a KEY route shorted to OAP would pass.
     - serious
     - The layout script also assembles clamp_core, which has DRC, LVS, extraction and a
       row of its own.
     - ``signoff/clamp_core.toml`` (row core_settling) and the planted fault open_cmc
   * - 16
     - "No KEY pulse shorter than the window" contradicts undershoot keying, whose key
       lasts as long as the undershoot.
     - minor
     - Only keys that the slicer or the watchdog start are a window long, and no key of
       any origin is shorter than 50 ns.
     - ``timing_key``'s shortest-pulse figure
   * - 17
     - The MIM's perimeter term at high capacitance widens R C to 0.72 to 1.38, which
       would put the watchdog at 128 us, past the second missed sync.
     - minor
     - None. The margin is recorded.
     - ``make crossings`` (watchdog and its margin at ss_hot_high)
   * - 18
     - The undershoot threshold seemed to reach 3 mV under mismatch at ss_cold.
     - none
     - The reading took 3 sigma extremes for a span. The margin is still thin, so a
       sampled row holds it.
     - own row undershoot_threshold

Further cases
-------------

Cases that the record of the review names inside its findings, or that the project's own
runs found: two before the first cut landed, three from the list of repairs that followed the
review of the first cut, and one from the first ``make crossings`` on the repaired design.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - A watchdog that never fires passed the recovery row after a +0.5 V step, because
       the held tip was compared only with later lines of the same run, which were
       equally wrong.
     - serious
     - The recovery figure compares the held tip from the third sync after the step
       with the locked line before the step, and the project's own row
       recovery_keys fails on any key fault from that sync on.
     - ``tests/test_post.py::test_recovery_that_never_keys_again_fails``, rows
       recovery and recovery_keys
   * - 20
     - With low passives a 2 MHz chroma filter passed enough of a 3.58 MHz, 100% blue
       bar to bring its trough within 5 mV of the slice.
     - serious
     - Typical cutoff near 1.5 MHz, below 2.1 MHz at 0.73 of typical R C.
     - ``channel`` bench carries a 100% blue bar at 3.58 MHz in every line (rows
       function_typical, function); ``make crossings`` runs it with low passives
       (tt_low, ff_cold_low)
   * - 21
     - Undershoot threshold under mismatch. Mean less 3 sigma was 26 mV at ff_hot with an
       ideal bias and an estimated 24 mV at ss_cold on bias_gen's current. A threshold
       within the held tip's allowed 15 mV keeps UNDER asserted while keyed, and the key
       then runs into the trailing edge.
     - serious
     - The detector runs on a 2.5 uA output of bias_gen with a res_high_po degeneration
       and a clamp on its slow node, and its threshold is centred near 50 mV.
     - own sampled row undershoot_threshold (bench ``under``, at least 20 mV as mean
       less 3 sigma of 12 samples, every corner); the planted fault
       undershoot_degeneration
   * - 22
     - Slew and delay. The OTA slewed 0.375 V/us per node at tt after the matching
       change, against 0.5 V/us. The slicer took 58 to 102 ns at 50 mV overdrive
       against 60 ns.
     - minor
     - Top sources raised to 19 uA with the matching kept (0.76 V/us at tt, 0.65 V/us at
       ss, 3.0 V, 125 C). The slicer's input pairs are loaded by resistors and compared by
       a symmetrical second stage: 51 to 54 ns at 50 mV overdrive and 12.6 to 14.4 uA at
       the three corners. The stretch row sync_delay stays missed, mostly through the
       chroma filter.
     - block benches ``core_slew`` and ``core_slew_ss_hot``; ``slice_slicer``; the
       stretch row sync_delay, printed in ``signoff/pending``
   * - 23
     - With an 80% sync at ss_cold CSYNC rose 307 ns after the trailing edge's 50% point,
       past the 300 ns rule.
     - minor
     - None beyond the slicer's repair, after which CSYNC rises 273 ns after the
       trailing edge's 50% point at ss_cold.
     - the sync80 case of ``make robustness`` (``doc/robustness.md``)
   * - 24
     - A KEY runt of 15 ns came before the watchdog window at ff, 3.6 V, -40 C with
       low passives, a crossing outside the sign-off corners: FIRE fell before the
       window comparator had switched.
     - serious
     - FIRE's capacitor is 17 x 17 um, so TRIG ends only when ARMED falls after WIN
       has risen, as for a sync. The trigger latch of finding 28 now does this for every
       trigger, and the capacitor is gone.
     - ``make crossings`` (shortest KEY and watchdog window of ``timing_key`` at every
       crossing, ``doc/crossings.md``)

Review of the drawn core
------------------------

The signed-off design with its core drawn and extracted was read as netlists, layout and
waveforms, with a mismatch decomposition by device group and operating points at the three
corners. Its findings are numbered from 25, after the cases above.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The main figure's margin was not shown. Twelve tip samples at ss_cold put 3 sigma
       anywhere from 6.3 to 15.0 mV, and 100 seeds gave a mean of 1.42 mV and a sigma of
       2.46 mV, so the stretch row's 5 mV was missed by a factor near two.
     - serious
     - The OTA is auto-zeroed once a line in its idle time. The held tip's 3 sigma of 12
       samples is now 1.35 mV at worst (ff_hot), against 11.11 mV before.
     - own row clamp_error_autozero (within 5 mV as 3 sigma of 12 samples, every
       corner); ``make population``, whose tables before and after the auto-zero are
       ``doc/population-before-auto-zero.md`` and ``doc/population-after-auto-zero.md``
   * - 26
     - 72% of the held tip's variance came from the OTA's CMC-driven sinks, whose gm is
       2.5 times an input device's, with 1.3 mV sigma from the pairs and 0.8 mV from the
       top sources.
     - serious
     - An auxiliary pair of an eighth of the main gm on each side, on a 2 pF hold
       capacitor that stores the level which nulls the side's output current. It nulls
       the auxiliary pairs' own offset too. Sigma on D after the auto-zero is 0.033 to
       0.083 mV over the corners and crossings (40 seeds), against 2.5 to 2.7 mV without it.
     - block bench ``core_autozero``; the planted fault autozero_phase_swap, caught by
       clamp_error_autozero
   * - 27
     - The sinks sat 51 mV from triode at ff_hot, because a fixed I R set their vds while
       their vdsat rose with the corner, and dm_loop_gain had 0.7 dB of margin.
     - serious
     - The NMOS cascode is biased from a replica at the sinks' current density plus a
       fixed step. The smallest margin of the sinks, cascodes and top sources is 0.114 V
       (after a +0.5 V step at ss_hot_high), and dm_loop_gain is 62.2 dB at ff_hot.
     - ``core_op`` at every corner and crossing; row dm_loop_gain
   * - 28
     - Key gate race. TRIG ended when SYNC or FIRE went away, 7 ns before the window had
       risen at ff, 3.6 V, -40 C with low passives, and KEYB came one inverter before KEY.
     - serious
     - TRIG is held on the window capacitor until ARMED falls after the window has
       risen, and KEYB passes a pass gate and its driver, so both are two stages after
       KEYX. KEY to KEYB skew is 0.1 ns at most, and a 20 ns SYNC glitch gives a whole
       window.
     - ``timing_key`` (window_glitch_us, key_min_ns, keyb_rise_ns, keyb_fall_ns) at
       every corner and crossing
   * - 29
     - The CMFB's error amplifier had a gain of 16 to 21, set by a 4.7 Mohm resistor
       whose note said that it was there for the operating point.
     - minor
     - The resistor is kept. The operating point converges without it, and it lowers
       the common-mode loop's gain by 23 dB and keeps about 1 degree of phase margin at
       ff_hot. Its note gives that purpose and the measured gain (18.4, 21.2 and 15.9).
     - block bench ``cmfb_gain``; row cmfb_error; ``doc/notes/core-cmfb-feedback-resistor.md``
   * - 30
     - Area. 26% of the core's 203,730 um2 lay outside every part, and 27 of the 45
       capacitor units were dummies.
     - minor
     - The coupling capacitors are a 4 by 5 array with a narrow dummy ring (25,066 um2,
       against 63,909). The core is 195,020 um2 and is not yet compacted, which waits for
       the whole IP's drawing.
     - clamp_core's area in its analog configuration; the plan's 150,000 um2 is listed
       in ``signoff/pending``
   * - 31
     - Drawn asymmetries. The P capacitor had 6 mirrored and 3 plain units and the N
       capacitor 3 and 6, and the OTA's column band put OAP and OAN beside different nets.
     - minor
     - Rows ABABA, BABAB, BABAB, ABABA with five mirrored and five plain units in each
       capacitor, and the band ordered P, axis, N. OAP and OAN are 272.1 and 272.4 fF in
       clamp_ota. GSENSE couples 21.0 fF to OUTP against 11.6 fF from CVBS to OUTN, which
       is left for the compaction.
     - ``doc/notes/layout-drawn-core.md``
   * - 32
     - Substrate and latch-up at 125 C. Every guard ring was strapped on one side, the
       capacitor array reached VSS through one tap, and the core had no ring.
     - serious
     - Guard rings strapped with metal 1 on three sides, a strapped tap ring under the
       array's dummy ring, and a tap ring around clamp_core. The n-well ring between the
       core and the timing cells comes with the whole IP's drawing.
     - Magic's DRC with LU.2 and LU.3 in each drawn cell's configuration
   * - 33
     - The wiring between the core's parts was simulated only in the keyed settling row,
       and it lowered cm_phase_margin at ff_hot from 56.96 to 56.70 degrees.
     - minor
     - clamp_core's one row is now the held tip after an auto-zero and a key on its flat
       extraction (core_held_tip, 0.188 mV at ss_cold). The whole IP's own row comes with
       its drawing.
     - row core_held_tip of ``signoff/clamp_core.toml``

Review of the plan beyond the specification
-------------------------------------------

The plan's section beyond the specification was read once more by hand. Of its findings,
the one below concerns the auto-zeroed OTA. The others concern the back-porch mode, which is
not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - A DM loop gain of 66 dB cannot be had, because each output sees 18.8 Mohm of
       common-mode sense, which caps the gain near 67 dB at tt and 64 dB at ff_hot.
     - minor
     - The gain budget stays at 60 dB, with the replica cascode for headroom. The
       auto-zero does not need more, since OAP's shift between the phase and the key
       leaves the shift over the loop gain (1.7 mV over 1700 at tt in the model).
     - row dm_loop_gain (62.2 dB at ff_hot); ``core_op``

