# key_timing: the auto-zero phases

The phases are timed on the watchdog ramp WATCH_RC, which every KEY restarts from VDD, so they follow the same res_high_po and MIM R·C as the watchdog. Two comparators like the window's and the watchdog's compare WATCH_RC with two taps of the ladder: the start tap at 9/12 of VDD (between R3 and R4) and the end tap at 7.77/12, where one 300 um unit is split into R5 (231 um) and R42 (69 um). The taps lie at 0.65 to 0.75 of VDD, above the input range of a PMOS pair at 3.0 V, so these comparators have NMOS pairs (4/1) with 2/2 PMOS mirrors, a 1/4 tail of 0.5 uA and a 0.5 uA gain stage, biased from IBIAS through M113 and M114. Each tap has a 10 x 10 um MIM filter like the others.

| Signal | High while |
|---|---|
| AZ_START | WATCH_RC is below the start tap |
| AZ_ENDB | WATCH_RC is above the end tap |
| AZ_ALLOW | no key and no end crossing has come since WATCH_RC passed the start tap |
| AZ_REQB | low while AZ_START, AZ_ALLOW and BIAS_GOOD are high |
| AZI, AZIB | AZI: while AZ_REQB is low, and until AZ_LATEB rises after AZ has fallen |
| AZ, AZB | AZ: while AZ_REQB is low, once AZIB has fallen |
| AZ_HELD | AZ is above about 1 V; KEYX waits for it to fall |

AZ_VETO and AZ_ALLOW form a latch of two NANDs. A key (KEYN low) or the end crossing sets it once WATCH_RC is past the start tap, and the next restart of the ramp clears it. A phase therefore never starts during or after a key that outlasts the start crossing (the power-up key always does), and the end comparator cannot start it again. AZI_ON is the NAND of AZ_REQB and AZ_LATEB, and AZ_ON the NOR of AZ_REQB and AZIB, so AZ rises after AZIB has fallen and falls first. AZ's fall reaches AZ_LATEB through a 0.5/16 slow fall into C20 (13 x 13 um, about 0.4 pF). Each pair of outputs is two stages deep from its ON node, an inverter or a pass gate and then a 4/2 driver, like KEY and KEYB.

A key asked for during a phase ends AZ at once through AZ_REQB. KEY itself waits for AZ_HELD, which falls only once AZ is below about 1 V (M179, a 0.5/0.5 pull-up against a 2/0.5 pull-down, then M181/M182), so AZ is never high while KEY is high. AZI then stays high into that key for its non-overlap time.

## Failures met

**End tap.** The first end tap at 7.70/12 (90 + 210 um) ended AZ 16.74 us after KEY at tt and 22.03 us at ss_hot_high, past the limit of 22 us. The end follows tt by 0.755 to 1.316 over the crossings, a little wider than the watchdog's 0.745 to 1.297 because of the comparator's delay and the restart pulse, which leaves 15.9 to 16.7 us at tt. The tap at 7.77/12 gives 16.40 us.

**AZI with the supply.** The first fall delay was a 0.5/8 weak pull-up, whose node starts at 0 V. AZI then followed VDD to 1.92 V for 0.6 us of the 2 us supply ramp in `timing_key` at tt, before BIAS_GOOD. The delay is now a slow fall, whose node rests at 0 V, and BIAS_GOOD enters the request, so AZ and AZI stay below 0.09 V before BIAS_GOOD at every corner.

**KEY against AZ.** With AZ itself on the NOR of the key driver, KEY rose only 0.1 ns after AZ fell at tt, because the NOR's PMOS conducts as soon as AZ is a threshold below VDD. The sense stage makes it 1.0 ns at ff_cold_low and 1.9 ns at ss_hot_high.

**Non-overlap.** The fall delay into 10 x 10 um gave 28 ns of AZI after AZ at ff_cold_low. 13 x 13 um gives 45 ns (45.2 ns also with 0.1 ns steps, in `timing_preset` with trtol=1 and with gear).

## Figures

`benches/blocks/timing_key.sp` runs 395 us: the power-up key, lines at 45 and 108.5 us, undershoots of 20 ns and 0.8 us at 75 and 80 us, undershoots of 0.3 us 11 us after line 2 and 16 us after a 20 ns SYNC glitch at 146 us (which land inside a phase with low and with high passives), undershoots of 10.5 and 16 us at 190 and 215 us (which outlast the start of the phase with low and with high passives), an equalizing pulse, a pulse pair and the watchdog. Each output carries 50 fF. The rows below are from copies of the deck with the corner header changed, run by plain ngspice from the project's root.

| Corner | AZ after a line key (us) | AZ after an undershoot key (us) | AZI after AZ (ns) | AZ with KEY (ns) | UNDER to AZ fall (ns) | AZ fall to KEY (ns) | Current (uA) |
|---|---|---|---|---|---|---|---|
| tt | 10.99 to 16.40 | 11.00 to 16.41 | 88.3 | 0 | 4.4 | 1.3 | 11.7 |
| ss_cold | 13.11 to 19.65 | 13.12 to 19.67 | 99.3 | 0 | 5.1 | 1.4 | 10.8 |
| ff_hot | 9.16 to 13.59 | 9.17 to 13.60 | 85.3 | 0 | 4.1 | 1.3 | 12.9 |
| ss_hot_high | 14.49 to 21.59 | 14.50 to 21.60 | 177.5 | 0 | 6.3 | 1.9 | 10.2 |
| ff_cold_low | 8.28 to 12.38 | 8.30 to 12.40 | 45.2 | 0 | 3.2 | 1.0 | 13.6 |
| ff_hot_3v0 | 12.12 to 18.05 | 12.13 to 18.05 | 123.2 | 0 | 5.0 | 1.5 | 10.7 |
| tt_high | 13.99 to 20.91 | 14.00 to 20.92 | 99.2 | 0 | 4.6 | 1.3 | 10.4 |
| tt_low | 8.32 to 12.40 | 8.33 to 12.41 | 78.3 | 0 | 4.2 | 1.3 | 13.5 |

AZI rises 0.5 to 0.9 ns before AZ, each pair's skew is at most 0.2 ns, and AZIB rises after AZB by the same delay as AZI falls after AZ. No phase runs before BIAS_GOOD, in the power-up key or after the long undershoots (at most 0.09 V on AZ or AZI). `timing_powerup` (from a 10 us supply ramp with uic) gives at most 0.08 V on AZ or AZI up to 60 us.

`benches/blocks/timing_preset.sp` checks the two states that the whole-IP benches preset. With WINDOW_RC at 0 and WATCH_RC at VDD (a locked line just after a key) no KEY comes and the first phase runs from 8.2 to 12.3 us (tt_low) up to 14.3 to 21.4 us (ss_hot_high). With WATCH_RC at 0.72 of VDD and AZ_ALLOW at VDD, AZ and AZI are high in the operating point and AZ ends after 3.15 us (ff_cold_low) to 5.48 us (ss_hot_high), 4.17 us at tt, with no KEY.
