# key_timing: a slow SYNC fall rearmed and retriggered the window

**Met in:** channel bench at tt (`signoff sim signoff/sync_clamp.toml channel --corner tt`), first run of the whole channel.

**Failure.** In the third line a second KEY pulse started 0.17 us after the sync trailing edge. It clamped blanking to the tip target, so the whole pair moved 0.26 V down; the slicer then saw the next front porch as sync, and the run counted 7 line errors with a held tip 257 mV low.

**Cause.** The arming latch was set by REARM = NOR(SYNC, WIN) and the trigger gate fired on ARMED and SYNC. Both read the same slow SYNC edge with different thresholds: while SYNC fell through the band between them, REARM already saw it low and the trigger gate still saw it high, so the latch armed and fired in one edge. Whether it happened depended on the time step, so it came and went with the length of the run.

**Fix.** REARM now reads SYNC_D, a copy of SYNC that rises with it at once and falls about 150 ns after it (a weak pull-up into 0.4 pF, then an inverter). The latch can arm only when SYNC has settled low, which no threshold difference can undo. The front porch (2.3 us) leaves ample room. After the fix the channel bench at tt gives 0 line errors.
