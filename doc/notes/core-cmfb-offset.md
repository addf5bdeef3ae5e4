# clamp_cmfb systematic common-mode offset

The first sizing gave a common-mode error of -21 mV at tt, against a budget of 10 mV. The sink mirror diode MD2 was sized 1:6.25 to the OTA sinks, but the sinks sit at a drain voltage of 0.49 V against 1.1 V on the diode, so at balance they need a diode current different from half the CMFB tail, and the low-gm CMFB pair converts that difference into an input offset. Doubling the pair width (W=8, L=4) did not remove it. Both CMFB load diodes were widened from 3.92 um to 4.25 um, which moved the error to +8 mV at tt, and the later cascode change at the top of the OTA moved it again to +17 mV at tt and +42 mV at ff_hot. The error still follows the sink to diode ratio, which first pointed to a low common-mode loop gain at DC. The later DC analysis found the cause in the pair's low gm/Id instead, and the fix is described in the note on the clamp_cmfb offset from the sink current ratio.
