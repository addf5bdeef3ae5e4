# clamp_ota impact ionization in the 2 um PMOS cascodes

At ss_cold the nominal held tip error was +3.56 mV (`signoff sim signoff/sync_clamp.toml tip --corner ss_cold`), although the keyed DC loop gain was above 60 dB. A DC operating point of the core (bias_gen, clamp_ota and clamp_cmfb with both loops closed, VTP and VTN through 1 kΩ) showed substrate current in the PMOS cascodes: 0.37 uA in MKP with 1.9 V across it and 0.12 uA in MKN with 1.4 V across it, against 11.6 uA of drain current. The 0.25 uA difference reaches the fold nodes as a differential error, and the input pairs need about 3 mV on D to balance it.

The kit's pfet_g5v0d10v5 bin for L from 2 to 4 um evaluates to beta0 of about 6 at L = 2 um, so impact ionization is already strong at 1.5 V. At L = 2.5 um beta0 is about 19 and at L = 4 um about 38, where the current is negligible. Every PMOS of clamp_ota and clamp_cmfb was moved off L = 2 um (the mirror group to L = 4 um, the input pairs to 2.5 um, the top sources to 8 um), keeping W/L. The nominal error at ss_cold fell to 0.73 mV in the same tip run.
