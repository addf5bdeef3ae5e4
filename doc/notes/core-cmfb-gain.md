# clamp_cmfb offset from the sink current ratio

The systematic common-mode error was 13.9 mV at tt, 8.9 mV at ss_cold and 30.7 mV at ff_hot in `tip`. The error amplifier is loaded by diodes, so its gain from VM to CMC is about one and the loop gain after it does not reduce its input offset. At balance MD2 must carry the sink current divided by the mirror ratio, and any relative difference between that and half the tail current appears at the input divided by gm/Id of M1 and M2. The DC operating point at tt showed M2 carrying 7% more than M1 with gm/Id of 5.2, which gives the 13 mV seen there. Most of the difference is the drain voltage of the sinks (0.5 V) against that of MD2 (1.1 V), taken through their output conductance.

The pair was changed from 8/4 um to 16/4 um (gm/Id from 5.2 to 7.4 at tt) and both diodes from 4.25 to 4.18 um to center the error over the corners. The `tip` runs then gave -1.8 mV at tt, -8.3 mV at ss_cold and +7.8 mV at ff_hot.

A wider pair (40/2.5 um, gm/Id 12.8) brought the error within ±5 mV, but raised the common-mode loop gain, and the unkeyed phase margin in `loop` fell to 47° at ff_hot because of the pole at CMC. A 1.5 pF MIM from VM to VSS, against the two 1 pF bypass capacitors, restored the crossover and 61° at ff_hot. It was left out: any added instance in clamp_cmfb shifts the mismatch draws of the cells netlisted after it, and with that shift sample 4 of `tip` kept KEY high for 4 us at every corner because its undershoot_detector fired with the pair on the target. The original clamp_ota and clamp_cmfb with only an unused MIM added in clamp_cmfb failed the same way at ff_hot.
