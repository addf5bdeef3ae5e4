# clamp_ota offset on D from mismatch

The tip run with 12 mismatch samples gave a sigma on D of 4.1 to 4.6 mV, and the clamp_error row missed at ss_cold (18.5 mV). The contributions were found by a DC sensitivity of the closed core: a 1 mV source in series with one gate at a time, times the kit's threshold mismatch (8.2 mV·um for nfet_g5v0d10v5 and 12 mV·um for pfet_g5v0d10v5 over the square root of the area). The sum of squares was 11 to 13% above the tip run's sigma.

| Device | Size before (W/L um) | Sigma on D before (mV) | Size after (W/L um) | Sigma on D after (mV) |
|---|---|---|---|---|
| MA1, MA2, MB1, MB2 (each) | 60/1 | 1.55 | 160/2.5 | 0.60 |
| MUP, MUN (each) | 32/2 | 2.0 | 102.4/8 | 0.37 |
| MSP, MSN (each) | 25/4 | 1.4 | 25/4 | 1.17 |
| total, tt | | 4.66 | | 2.11 |

The top sources and the sinks enter through the ratio of their gm to the gm of one input device. The tails were raised from 12 to 16 uA and the top sources lowered from 20 to 15 uA, which keeps the sink current and the OTA's 70 uA and lowers that ratio. The sinks were kept at 25/4 um, because larger sinks load CMC and lower the pole that sets the unkeyed common-mode phase margin. With these sizes `tip` gave a sigma on D of 2.26 mV at tt, 2.57 mV at ss_cold and 2.10 mV at ff_hot.
