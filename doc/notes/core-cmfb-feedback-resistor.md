# clamp_cmfb feedback resistor RF

The schematic said that RF (4.7 MΩ of res_high_po from the diode node to CMC) gave the error amplifier a gain of about 30 and was there so that the operating point converged. Neither was true. `benches/blocks/cmfb_gain.sp` (both outputs driven together, the OTA's sinks on CMC) reads a gain of 18.4 at tt, 21.2 at ss_cold and 15.9 at ff_hot. With RF left out of the netlist the gain is 260, 274 and 228, CMC sits at the same 1.009 V at tt, and ngspice finds the operating point in the same steps.

RF is a design choice, not a simulator aid. It sets the error gain and lowers the impedance at CMC, so the pole there stays high. Without it the loop bench (`signoff sim signoff/sync_clamp.toml loop --corner tt,ss_cold,ff_hot --schematic`) gave a common-mode loop gain of 109 dB in place of 86 dB at ff_hot and a closed-switch phase margin of 55.9° in place of 56.8°. The row cm_phase_margin has little margin at ff_hot, so RF is kept and its note now gives its purpose and gain. The netlist is unchanged.
