# Noise estimate and negative thermal densities

The kit gives a fully-on nfet_g5v0d10v5 a negative thermal noise density in `.noise`, which could lower the model's line-to-line noise estimate (benches/model/noise.sp). The deck now writes every source's density beside the output spectrum (one summary per point), and the model bench integrates the sources whose density is finite. ngspice writes nan for a negative density and keeps it, with its sign, in the spectrum, so a spectrum below that floor means the estimate is lowered, and the bench then fails.

At tt with the auto-zeroed OTA five sources have a negative thermal density: the output NMOS of the bench's three phase and key drivers, MNI1 of bias_gen and MN4 of undershoot_detector. The finite sources integrate to 48.0556 uV and the spectrum to 48.0555 uV from 15.7 kHz to 1 GHz, so together they lower the estimate by less than 0.001%. The keyed switch NMOS of clamp_switch and the OTA's input switch NMOS are on but not at that bias, and their densities are positive (7.9 and 4.7 uV of the total). ngspice's own integral, which the model uses, is 47.99 uV.
