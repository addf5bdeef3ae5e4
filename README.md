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

RESULTS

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

`make check` is the test command that CI runs.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, schematics and symbols |
| spice/ | clamp_core and sync_clamp, hand-written above the leaf cells |
| benches/ | sign-off benches, and block benches in benches/blocks |
| clamp/ | the measurements that the benches' post scripts use |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
