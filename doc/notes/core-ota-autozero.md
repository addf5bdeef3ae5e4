# clamp_ota auto-zero

The held tip's spread came from the OTA's own offset, 2.5 to 2.7 mV sigma on D in the keyed core, most of it from the sinks MSP and MSN. Each side now has an auxiliary pair (MXP1, MXP2 and MXN1, MXN2, 32/4 um on a 1.6 uA tail) of an eighth of the main pairs' gm at their current density, folded into the same cascode nodes, with one gate on a 2 pF hold capacitor and the other on the side's reference. While AZI is high the main pairs' feedback gates sit on VTP and VTN, and while AZ is high OAP and OAN are joined to their hold capacitors, so the auxiliary loop stores the level that nulls each side's output current. The main tails went from 14 to 12.4 uA to pay for the auxiliary tails.

`benches/blocks/core_autozero.sp` runs one line of the keyed core on bias_gen (a key, AZ 10 us after it inside AZI, the next key 63.5 us after the first), nominal and over mismatch seeds 1 to 40 in the deck. The offset is D against the sources' target at the end of each key. Copies with the crossing headers in place of tt ran the other corners:

| Corner | Sigma before AZ (mV) | Sigma after AZ (mV) | Largest after AZ (mV) | Nominal after AZ (mV) | OAP 8 us after AZ (mV) | OTA (uA) |
|---|---|---|---|---|---|---|
| tt | 2.570 | 0.038 | 0.092 | -0.008 | 0.004 | 70.6 |
| ss_cold | 2.707 | 0.050 | 0.109 | -0.005 | 0.004 | 63.8 |
| ff_hot | 2.487 | 0.036 | 0.091 | -0.010 | 0.004 | 79.1 |
| ss_hot_high | 2.591 | 0.083 | 0.174 | -0.002 | 0.003 | 65.6 |
| ff_cold_low | 2.567 | 0.033 | 0.082 | -0.007 | 0.005 | 76.4 |
| ff_hot_3v0 | 2.602 | 0.061 | 0.137 | -0.005 | 0.004 | 65.8 |
| tt_high | 2.638 | 0.052 | 0.119 | -0.005 | 0.004 | 61.8 |
| tt_low | 2.477 | 0.033 | 0.080 | -0.010 | 0.004 | 83.1 |

The plan expected the auxiliary pairs' own offset over the gm ratio, about 0.15 mV sigma, to be the largest residual. It is not there. The sample phase stores whatever nulls the output current, the auxiliary pairs' offset included, and 20 seeds at tt gave 0.036 mV with the auxiliary pairs at 64/8 um and 0.036 mV at 32/4 um, a quarter of the area, so the smaller pairs were kept. What remains is the main pairs' gm mismatch times the output common mode's own offset, which the sample phase does not see because the main pairs have no input then, and at the slow corners the part of the first line's offset that the second key has not settled. At ss_hot_high the residual follows the first line's offset with a correlation of 0.87, and without that part its sigma is 0.039 mV (20 seeds). The steps on the hold capacitors as AZ falls are 6.5 and 17 uV at tt, a microvolt on D, and their leakage at 125 C moves D by under 10 uV over a line.

From hold capacitors at 0 and 3.3 V, as after power-up, the OTA holds D 32 mV off, since both auxiliary tails are fully steered, and the first sample phase brings OAP within 1 mV in 3 us.

The OTA draws at most 79.1 uA at the sign-off corners. At tt_low it draws 83.1 uA because bias_gen gives 5.9 uA there, outside its own 5.6 uA bound; on that bound it would draw about 79 uA. With the lower main tails the keyed differential slew after a common-mode restore is slower, so `benches/blocks/core_cm_slew.sp` at ss_cold leaves 3.3 mV on D after the second window, against 1.9 mV before, while the common mode is restored to 1.8 mV.
