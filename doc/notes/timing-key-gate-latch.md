# key_timing: the trigger held by the window capacitor, and KEY and KEYB at equal depth

## Trigger latch

**Met in:** the design review of the drawn core (key gate race). TRIG ended as soon as SYNC or FIRE went away, and nothing held it until the window comparator had switched: 7 ns of margin at ff, 3.6 V, -40 C with low passives, and a SYNC glitch shorter than the comparator's delay gave a runt and then a window.

**Fix.** M107 (4/0.5, in series with the SYNC and FIRE pull-ups of the trigger gate) and M108 (0.5/1, beside the SYNC and FIRE pull-downs) both take their gate from WINDOW_RC. TRIG charges the window capacitor through M2 within a few nanoseconds, and from then on WINDOW_RC holds TRIGB low until ARMED falls, which follows WIN through WIN_DELAY. At the re-arm WINDOW_RC sits at the window tap (1/4 of VDD), where the weak M108 against three 4/0.5 pull-ups moves TRIGB by a few tens of millivolts. FIRE's slow fall (M20 0.5/8 into C14 17 x 17 um) held TRIG for the watchdog alone and is no longer needed, so C14 is removed and M20 is 1/0.5.

A 20 ns SYNC glitch now gives one whole window (window_glitch_us in the table below).

## Two attempts that failed

**TRIG holding itself.** M107 and M108 first took their gate from TRIG. In `timing_preset` at ff_hot, run by plain ngspice with the default truncation error, trapezoidal ringing at the end of an auto-zero phase set the latch with no trigger: a 5 ns KEY at 13.50 us, which restarted the watchdog. In `timing_key` with gear integration and 20 ns steps, as the whole-IP benches run, the slowly rising FIRE flipped the latch within one 2.8 ns step and the next step flipped it back, which gave a 1.9 ns KEY at ff_cold_low and a 3.5 ns KEY at ff_hot before the watchdog window (14 pulses instead of 13). The loop held its state on the small capacitance of TRIG and TRIGB, so the solver could cross it in one step. Held on WINDOW_RC (1 pF), the state is a charge that the solver has to move, which no run of either method has crossed in one step.

**A weak latch.** The same latch with 0.5/1 feedback devices left TRIGB soft. The gear run at ff_hot started windows 0.13 us after each SYNC fall and at the end of every auto-zero phase (16 KEY pulses).

With the latch on WINDOW_RC, `timing_key` gives 13 KEY pulses at every corner and crossing with trapezoidal integration at the default truncation error, with trtol=1 (the deck's own setting), and with gear and 20 ns steps. The shortest KEY is 61.1 ns (ff_cold_low) in each of the three.

## Drivers of equal depth

KEYB came one inverter earlier than KEY. KEYX now drives KEY through M55/M54 and M57/M56, and KEYB through the pass gate M111/M112 (2/0.5 and 5/0.5, gates on VDD and VSS) and M59/M58, so both are two stages after KEYX. KEYX is the NOR of KEYN and AZ_HELD (M53 and M109, 10/0.5 in series), so that a KEY asked for during an auto-zero phase rises only once AZ has fallen (see timing-auto-zero-phases.md).

## Figures

Copies of `benches/blocks/timing_key.sp` with the corner header changed, run by plain ngspice from the project's root (`make build/corners/NAME.spice` for the crossings):

| Corner | Window (us) | Glitch window (us) | Watchdog window (us) | Shortest KEY (ns) | KEYB fall after KEY rise (ns) | KEYB rise after KEY fall (ns) | SYNC to KEY (ns) |
|---|---|---|---|---|---|---|---|
| tt | 1.395 | 1.396 | 1.391 | 93.8 | 0.02 | -0.1 | 2.04 |
| ss_cold | 1.659 | 1.660 | 1.660 | 108.0 | 0.02 | -0.1 | 2.15 |
| ff_hot | 1.172 | 1.173 | 1.172 | 86.3 | 0.1 | -0.1 | 2.16 |
| ss_hot_high | 1.846 | 1.847 | 1.847 | 155.9 | 0.1 | -0.1 | 2.96 |
| ff_cold_low | 1.055 | 1.053 | 1.056 | 61.1 | 0.1 | -0.1 | 1.52 |
| ff_hot_3v0 | 1.542 | 1.543 | 1.543 | 115.4 | 0.1 | -0.1 | 2.49 |
| tt_high | 1.765 | 1.766 | 1.761 | 103.1 | 0.02 | -0.1 | 2.04 |
| tt_low | 1.065 | 1.066 | 1.061 | 85.1 | 0.1 | -0.1 | 2.04 |

Each skew is the largest over the 13 KEY pulses of the run. The windows are about 10 ns longer than before, because TRIG now ends with ARMED in every case.
