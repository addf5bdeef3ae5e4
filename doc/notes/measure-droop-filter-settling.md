# The droop row reads the chroma filter's settling

**Met in:** the model bench at ff_hot, whose leakage droop (0.040 mV over 60 us, core extracted) was 19 times smaller than the droop row's 0.77 mV.

**Failure.** The droop bench steps CVBS from blanking to white between 6.4 and 6.6 us, and the droop window starts 5 us after the sync's leading edge, 0.4 us after the white edge. On the ff_hot droop run of `signoff run signoff/sync_clamp.toml` on commit ed0cc18, D falls by 0.72 mV in the first 0.5 us of the window and by 0.038 mV over the remaining 59 us.

**Cause.** The chroma filter's 0.5 pF capacitor charges from the held node through its resistor with a time constant of about 0.1 us after the white edge, so the held charge is shared with it. That is not a droop, and it has almost died out 0.5 us after the edge. Leakage alone moves D by about 0.04 mV in 60 us, which the model gives from the hold deck's leakage currents (about 70 pA into each node, 12 pA apart on a white line).

**Fix.** None to the row's bench: its figure bounds the droop from above, and the locked row still judges it. The datasheet gives both the row's figure and the model's leakage droop, and says which is which. The note on the switches' leakage used the row's figure to bound the leakage at 0.23 nA; the leakage runs of the model bench put it at about 70 pA per node at ff_hot.
