# Noise estimate and negative thermal densities

The kit gives a fully-on nfet_g5v0d10v5 a negative thermal noise density in `.noise`, which could lower the model's line-to-line noise estimate (benches/model/noise.sp). The deck now writes every source's density beside the output spectrum (one summary per point), and the model bench integrates the sources whose density is finite. ngspice writes nan for a negative density and keeps it, with its sign, in the spectrum, so a spectrum below that floor means the estimate is lowered, and the bench then fails.

At tt with the auto-zeroed OTA five sources have a negative thermal density: the output NMOS of the bench's three phase and key drivers, MNI1 of bias_gen and MN4 of undershoot_detector. The finite sources integrate to 48.0556 uV and the spectrum to 48.0555 uV from 15.7 kHz to 1 GHz, so together they lower the estimate by less than 0.001%. The keyed switch NMOS of clamp_switch and the OTA's input switch NMOS are on but not at that bias, and their densities are positive (7.9 and 4.7 uV of the total). ngspice's own integral, which the model uses, is 47.99 uV.

## At ff_cold_low

`make crossings` on commit d72afde failed the row model_agreement at ff_cold_low, because the model bench refused the noise run there. With the core extracted, the keyed switch's NMOS fingers have a negative thermal density at ff, 3.6 V, -40 C with low passives. Below 20 MHz the spectrum lay 2% under its finite sources (41.90 against 42.76 uV), and above 50 MHz the sum went negative, so ngspice wrote nan for 27 of the 97 points of the spectrum.

A negative thermal density is not physical, and the devices it belongs to make positive noise. The estimate now takes, at each frequency, the larger of the spectrum and the sum of the sources whose density is finite, so a negative density can no longer lower it, and a spectrum that goes nan where the sum is negative is read the same way. At tt the estimate is 47.41 uV against 47.34 uV for ngspice's own integral, which the model used before, and at ff_cold_low it is 43.38 uV (`signoff sim runs/crossings.toml model --corner tt,ff_cold_low`). The estimate leaves out the positive noise that those devices should make, so it stays an estimate, below the true figure by their share.
