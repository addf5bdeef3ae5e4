# Tip bench started inside an auto-zero phase

The tip bench must auto-zero before its one key, since the stored correction depends on each mismatch sample. The first version preset the watchdog ramp at 0.72 of the supply, inside the phase, with the veto latch of key_timing (AZ_ALLOW) preset high, because that latch is bistable there. At tt with 12 samples (`signoff sim signoff/sync_clamp.toml tip --corner tt --samples 12`, schematics), sample 3 failed. Its operating point did not converge (dynamic gmin, true gmin and source stepping all failed), ngspice fell back to a transient operating point, and the run started with the power-up key and SYNC asserted, which kept KEY high for 9.6 us and left no auto-zero phase before the key. The same deck converged without the AZ_ALLOW preset, but then no phase started.

The cause is an operating point solved with the sample phase closed. The hold capacitors are then part of a high-gain loop, and the preset of a bistable latch pulls against it.

The bench now presets the ramp at 0.77 of the supply, above the phase's start tap at 0.75, where the veto latch is forced and the sample phase is open. The phase starts 1.1 to 1.4 us into the run through the ordinary path and its input phase ends at 5.6 us (ff_hot), 6.7 us (tt) and 8.1 us (ss_cold), so the key that the sync at 16 us starts comes at least 8.2 us later. With this preset all 36 samples of tt, ss_cold and ff_hot converged.
