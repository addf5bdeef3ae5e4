# Key and CSYNC pulses of a sync cut by the run's end

**Met in:** `signoff sim signoff/sync_clamp.toml channel --corner tt` and `lockin --corner tt`, once the channel had no real line error left.

**Failure.** The channel run reported a stray key and a stray CSYNC at 256.16 us, and lockin a stray key at 401.16 us. Both runs ended about 2 us into a further sync. The measurement drops a sync whose trailing edge the run does not hold, but it still judged the key and CSYNC pulses that answered it, and found no sync for them.

**Cause.** The rule that leaves out a cut sync sat in the sync search alone, and the key and CSYNC checks did not share it. Any bench whose length ended inside a sync would report false faults.

**Fix.** `measure.sync_record` returns, with the complete syncs, the time from which pulses are not judged (300 ns before a cut sync's leading edge), and the post script drops key and CSYNC pulses that start after it. A key on the front porch before a cut sync still counts (`tests/test_post.py::test_channel_cut_inside_a_sync`). The channel, lockin and recovery decks also end before the next sync now, which shortens them; the post script rerun on the ff_hot channel run gave the same figures as before the fix.
