# Block benches need the kit's compatibility mode

**Met in:** a plain `ngspice -b` rerun of the channel deck that `signoff sim signoff/sync_clamp.toml channel --corner tt` had written, while looking for the rearm race in key_timing.

**Failure.** The same deck gave a stray key in the third line under signoff and none in the plain rerun. Later, block benches of the clamp core gave different figures at ss_cold with and without the mode.

**Cause.** signoff runs ngspice with the kit's `ngbehavior=hsa`, which changes how the kit's model cards and instance parameters are read. A plain run from a folder without a `.spiceinit` uses ngspice's default behaviour.

**Fix.** The project's root holds a copy of the kit's `spinit` as `.spiceinit`, and `make blocks` runs the block benches from the root, so that they read the devices as signoff does.
