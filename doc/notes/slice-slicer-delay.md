# sync_slicer delay at 50 mV overdrive

The first sizing used 200 k of degeneration per input pair and gave 63 ns from the input step to SYNC rising at tt, over the 60 ns limit. Widening the second stage (MN3 to 2/4, MP3 to 2.4/2) made it slower, 78 ns, because the larger MN3 gate loads node X, which is the slow node of the comparator. The fix was to keep the small second stage and lower the degeneration to 150 k, which raises the pair transconductance. The delay is then 58 ns at tt, 53 ns at ff_hot and 60 ns at ss_cold, and the hysteresis source was shortened from L=16 to L=12 to keep the hysteresis near 20 mV.

The matched sizing of the offset work added capacitance on node X and let X rest far from the trip level of MN3, which raised the delay at 50 mV overdrive to 233 ns at tt. Two clamps on X (MCL and MCH), a tail current of about 2 uA with L=100 degeneration and two-finger input devices bring it to 83 ns rising and 79 ns falling at tt, 99 and 74 ns at ss_cold, and 58 and 91 ns at ff_hot. The channel's sync delay at tt rose from 156 to 183 ns.
