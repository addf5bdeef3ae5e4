# rebase-clamp

rebase-clamp is a keyed sync-tip clamp with sync separation for the composite-video input
of an automotive camera receiver, on SKY130 g5v0d10v5 devices and one 3.0 to 3.6 V supply.
The video pin CVBS and the camera ground-sense pin GSENSE reach the chip without an
external coupling capacitor. Two 16 pF MIM capacitors couple them into the clamped pair
OUTP and OUTN, which drives the ADC. Once a line, inside the sync tip, a fully differential
folded-cascode OTA is switched onto the pair and holds OUTP - OUTN at the target VTP - VTN,
while its common-mode feedback holds the pair's common mode at VCM. A comparator slices
sync from the filtered pair, starts each 1.4 us key window and gives the separated sync
CSYNC.

```
           Cc
  CVBS ───┤├───┬─────────────────────────────────────────────► OUTP
           Cc  │  ┌──────────────────────────────────────────► OUTN
 GSENSE ───┤├──┼──┤
               │  │    clamp_switch          clamp_ota
               ├──┼───── TG ◄──KEY── OAP ◄── pairs ◄── VTP, VTN
               │  ├───── TG ◄──KEY── OAN ◄── clamp_cmfb ◄── VCM
               ▼  ▼
          chroma_filter ─► sync_slicer ─────────► key_timing ─► KEY, KEYB
                      └──► undershoot_detector ──►  window      ─► CSYNC
                                                    watchdog
                          bias_gen ─► every block
```

The key is a fixed window that closes on the sync leading edge and opens on the flat of
the tip, so the held level is never taken on an edge. An undershoot detector keys the
switches whenever the pair lies more than 50 mV below the target, and a key-loss watchdog
starts a window when no key has begun for 93 us. Neither acts in a locked line. Their
part in acquisition is described in doc/design_review.rst with the cases that shaped them.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| CVBS | input | composite video, 1 Vpp, DC level 0.3 to 1.5 V, from 75 ohm |
| GSENSE | input | camera ground sense, from 75 ohm |
| OUTP, OUTN | output | clamped pair, each loaded with 2 pF |
| VTP, VTN | input | target pair, VTP - VTN = -0.5 V, common mode 1.1 V, at most 0.25 uA drawn |
| VCM | input | common-mode reference, 1.1 V |
| CSYNC | output | separated composite sync, low during sync, 3.3 V CMOS |

## Results

All figures below are from the schematics (leaf cells netlisted by xschem, with junction
areas and estimated wire loads), simulated by `signoff sim signoff/sync_clamp.toml BENCH
--corner CORNER` on commit c09df52, one bench at one corner at a time. Each figure is the
worst over the three sign-off corners (tt 3.3 V 27 C, ss_cold 3.0 V -40 C with high R and C,
ff_hot 3.6 V 125 C with low R and C) unless its row names fewer. Nothing is drawn or
extracted yet, so no figure is signed off.

| Row | Limit | Worst figure | Where | Bench |
|---|---|---|---|---|
| function_typical, line errors | 0 | 0 | tt | channel |
| function, line errors | 0 | 0 | every corner | channel |
| supply_current | at most 200 uA at tt | 133.3 uA | tt | channel |
| clamp_error, 3 sigma of 12 samples | within 15 mV | 8.87 mV | ss_cold | tip |
| common_mode | within 25 mV | -8.17 mV | ss_cold | tip |
| lockin_keys | 0 | 0 | every corner | lockin |
| lockin_settle | at most 5 mV | 0.006 mV | ss_cold | lockin |
| recovery, steps of +0.5 and -0.5 V | at most 5 mV | 0.019 mV | ff_hot | recovery |
| recovery_keys (own row) | 0 | 0 | every corner | recovery |
| droop | at most 8 mV at ff_hot | 0.31 mV | ff_hot | droop |
| dm_phase_margin | at least 55 deg | 93.5 deg | ss_cold | loop |
| cm_phase_margin | at least 55 deg | 91.1 deg | ff_hot | loop |
| dm_phase_margin_open | at least 55 deg | 90.2 deg | tt | loop |
| cm_phase_margin_open | at least 55 deg | 61.0 deg | ff_hot | loop |
| bias_startup, ramps of 1 us and 1 ms | at least 1 uA | 3.20 uA | ss_cold | startup |
| clamp_error_stretch (stretch) | within 5 mV | 8.87 mV, missed | ss_cold | tip |
| sync_delay (stretch) | at most 100 ns | 234 ns, missed | ss_cold | channel |
| model_agreement | at most 3 mV | not measured | | model, not built |

The held tip in the channel bench lies within 0.94 mV of the target in every line after the
first, at every corner. Rows that are not met, and parts that are not built, are listed in
`signoff/pending`, which CI prints.

## Using the project

The project needs ngspice, xschem with the SKY130 PDK under `$PDK_ROOT`, Python 3 and the
sign-off command `signoff`. `signoff` runs the benches of `signoff/sync_clamp.toml` at every
corner and judges each figure against the specification's limits. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
listed in `signoff/pending` with its reason.

Each of these commands does its own set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make channel` | netlists the cells and runs the whole channel at typical, printing its figures |
| `make check` | netlists the cells, runs the project's tests, then `signoff run` on every configuration, and prints `signoff/pending` |

`make check` is the test command that CI runs. `make blocks` runs the block benches of
`benches/blocks` by plain ngspice, each at the corner its deck names.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, schematics and symbols |
| spice/ | clamp_core and sync_clamp, hand-written above the leaf cells |
| benches/ | sign-off benches, and block benches in benches/blocks |
| clamp/ | the measurements that the benches' post scripts use |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
