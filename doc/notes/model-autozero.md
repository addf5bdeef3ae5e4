# Auto-zero residual in the model

**Met in:** the model's block runs at tt (`clamp.model_bench.block_parameters` in a folder with the tt header and the leaf netlists), while the auto-zero was added.

**Failure.** The plan wrote the residual of the sample phase as the auxiliary pairs' offset and the charge released onto the hold capacitors, each over the gm ratio of the main and auxiliary pairs, plus OAP's shift between the sample phase and the key over the gain. Taken that way the model would carry about 0.15 mV of offset that the transistors do not show: `benches/blocks/core_autozero.sp` leaves 0.036 mV sigma over 20 seeds at tt with either 64/8 or 32/4 um auxiliary pairs.

**Cause.** The sample phase closes the loop through the auxiliary pairs themselves, so the level it stores nulls their offset along with that of every other device. Only what changes between the sample phase and the key is left.

**Fix.** The model's residual is the step of each hold capacitor as AZ falls (benches/model/autozero.sp) over the gm ratio, which benches/model/ota.sp reads as the gain from the inputs over the gain from the hold capacitors, plus the shift of OAP - OAN between the sample phase and after it over the keyed loop's gain. The sample phase also nulls the OTA's offset and its finite gain's share of the target, so only the reference shift and this residual remain of the static error; the former static error is kept as the unzeroed error. At tt the block runs give a ratio of 7.51, steps of -6.5 and -17 uV, a shift of 2.14 mV and a gain of 1699, so the residual is -0.14 uV, and the model's held tip error is 0.91 mV against 1.21 mV without a stored correction (the key.sp of this run used key_timing's present ports, which have no AZ outputs yet). The transistor tip run of the model bench cannot run until key_timing gives AZ, AZB, AZI and AZIB.
