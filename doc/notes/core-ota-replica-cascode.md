# clamp_ota NMOS cascode from a replica of the sinks

A fixed I RN under a diode at the cascodes' density held the sinks' vds near 0.31 V at every corner, while their vdsat rose from 0.15 V at ss_cold to 0.26 V at ff_hot. With the key closed on the tip MSP was 51 mV from triode at ff_hot in `benches/blocks/core_op.sp`, and dm_loop_gain was 60.4 dB there on the schematics (`signoff sim signoff/sync_clamp.toml loop --corner ff_hot --schematic`).

The cascode gate is now the gate voltage of MRS, a diode at the sinks' current density and length (1.95/4 um on 1.4 uA), plus a fixed step of 0.49 V across RN (360 um). The sinks' vds is then their own vgs less the cascodes' vgs plus the step, so it rises with their vdsat. With a 0.41 V step (RN 300 um) the tip and white states had at least 0.2 V of margin, but just after a +0.5 V step the common-mode loop drives the sinks to twice their current and MCP to 2.8 times, and MSP kept only 0.064 V at ss_hot_high, 0.081 V at ff_hot_3v0 and 0.093 V at tt_low. The 0.49 V step gives at least 0.114 V in that state everywhere. MCP and MCN were widened from 50/2 to 100/2 um for a lower vdsat, which raised dm_loop_gain at ff_hot from 61.3 to 62.2 dB. Longer sinks (62.5/5 and 75/6 um) added only 0.1 dB and cut cm_phase_margin at ff_hot to 55.9 and 50.6 deg, and were not taken. RP was lengthened from 100 to 125 um so that the top sources keep at least 0.19 V of margin at ff_hot.

Smallest vds - vdsat of MSP, MSN, MCP, MCN, MKP, MKN, MUP and MUN, from core_op and its copies with the crossing headers:

| Corner | Key closed on the tip (V) | Peak white, key open (V) | After a +0.5 V step (V) |
|---|---|---|---|
| tt | 0.262 | 0.262 | 0.183 |
| ss_cold | 0.304 | 0.304 | 0.160 |
| ff_hot | 0.196 | 0.196 | 0.158 |
| ss_hot_high | 0.202 | 0.202 | 0.114 |
| ff_cold_low | 0.274 | 0.274 | 0.247 |
| ff_hot_3v0 | 0.221 | 0.221 | 0.131 |
| tt_high | 0.273 | 0.273 | 0.234 |
| tt_low | 0.245 | 0.245 | 0.141 |

The loop rows on the schematics (`signoff sim signoff/sync_clamp.toml loop --corner tt,ss_cold,ff_hot -j 2 --schematic`) are dm_loop_gain 64.6, 66.1 and 62.2 dB, cm_phase_margin 68.1, 73.7 and 62.5 deg (56.8 deg at ff_hot before), cm_crossover 0.67, 0.69 and 0.66 MHz, and every other margin above 88 deg.
