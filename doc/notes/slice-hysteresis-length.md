# undershoot_detector hysteresis source length

The hysteresis source MH1 of the undershoot detector was first drawn 0.5/40 for about 30 nA. ngspice stopped with "could not find a valid modelname" because the kit's pfet_g5v0d10v5 bins end below L=40. MH1 is now 0.5/20, which gives about 60 nA and 22 mV of hysteresis at tt.
