# Common-mode crossover at ss_hot_high

`make crossings` on commit d72afde judged the project's own row cm_crossover (at least 0.5 MHz, switches closed, nodes loaded) at the crossings for the first time, through `signoff run runs/crossings.toml`, and it read 0.464 MHz at ss_hot_high (ss, 3.0 V, 125 C with high passives). The landed design before the auto-zero read 0.450 MHz there (`signoff sim runs/crossings.toml loop --corner ss_hot_high` on commit 8f43e73), so the miss is not new. The earlier crossings runs did not include the loop bench.

The crossover follows the CMFB's and the sinks' transconductance over the keyed load, and that crossing has both the slow devices at 125 C and the high capacitors. The phase margin there is 64.7° (8f43e73). The rows that the crossover serves hold at that crossing: lockin_settle reads 0.071 mV, recovery and function are met.

Raising the crossover means a larger CMFB tail or error gain, which lowers cm_phase_margin, whose margin is smallest at ff_hot (61.8°). No attempt has been made yet, so the row stays listed in signoff/pending as missed at a crossing.
