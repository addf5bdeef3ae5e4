# Drawn core

The four parts of the core are drawn by `layout/clamp_core.tcl`, one Magic script that places the kit's generated devices (`magic::gencell`) and wires them by explicit coordinates, and then assembles them into clamp_core. `make layout` runs it and writes build/gds/CELL.gds for coupling_cap, clamp_ota, clamp_cmfb, clamp_switch and clamp_core, and build/netlist/clamp_core.spice, the core's SPICE with the parts' netlists below it, for its LVS. `make layout-png` renders doc/layout_core.png with `layout/render.py`.

## Wiring scheme

Each part is built from rows of MOS groups. A group is one generated device with its own guard ring, and every finger has its own gate net and every diffusion stripe its own net, so matched devices that share a source are interdigitated inside one diffusion. Stripes on the row's body net (the sources of the sinks, tails and top sources) go straight down to the ring on metal 1. The other stripes run on horizontal metal 2 tracks over the diffusion, gates on metal 1 stubs to metal 2 tracks above the row. The sample and input gates of the OTA are too short for more than one track over them, so their stripes rise on metal 3 to tracks above their gate tracks, and these groups stand clear of the column band. Every net has one vertical metal 3 column in a band, which joins its tracks by via 2. Metal 4 is kept for capacitor plates and for the wires between the parts.

clamp_ota is drawn about a vertical axis. Its band stands on that axis, with the P side's nets on the left, the shared nets in the middle and the N side's nets mirrored on the right:

| Left of the axis, outer to inner | Shared, left to right | Right of the axis, inner to outer |
|---|---|---|
| CAZP VTP net6 net8 INP OAP net14 net3 net11 net2 | VDD AZI AZIB IBIAS net1 net12 net13 CMC AZ AZB VSS | net5 net10 net4 net15 OAN INN net9 net7 VTN CAZN |

Both sides of the band meet a supply, OAP and OAN each lie between their own input and Miller node, and the hold nodes lie at the outer edges beside the quiet references. In a cell drawn about an axis (clamp_ota, clamp_switch) the tracks that reach farthest from the axis are given their levels first, so that mirrored nets get the same levels. In clamp_cmfb the band stands at the left, in the order VCM IBIAS net1 net2 CMC VDD OAP net9 OAN VSS, which puts OAP and OAN on either side of the sense midpoint and VCM away from both.

NMOS groups cannot share a ring, since the HVNTM implant then stops short of the 0.7 um spacing, so they stand 1 um apart. PMOS groups of one well and one height share their ring. Groups of different heights stand 0.8 um apart, and wells of different nets 3 um apart.

## Matching

| Part | Devices | Arrangement |
|---|---|---|
| clamp_ota | MA1, MA2, MB1, MB2 | four wells on the axis, pair A at lower left and upper right, pair B at lower right and upper left, each well a 1-2-2-1 diffusion of 2-finger units between dummy fingers, so the four devices share one centroid |
| clamp_ota | MXP1, MXP2; MXN1, MXN2 | four wells above the main pairs, the P pair's at lower left and upper right and the N pair's at lower right and upper left, each well one 2-finger unit of either device of its pair between dummy fingers, the units' order reversed in the second well, so that each pair is a common-centroid quad on the axis |
| clamp_ota | MTA, MTB; MTXP, MTXN | one diffusion each, 1-1-2-2-2-2-1-1 fingers between dummy fingers |
| clamp_ota | MSP, MSN | one diffusion, MSP's four fingers left of the axis and MSN's right of it, between dummy fingers; MRS beside them at their length and finger direction, with a shorted dummy of its size on the other side |
| clamp_ota | MUP, MUN | two rows of 16.25 um fingers, MUP left and MUN right in the first and exchanged in the second |
| clamp_ota | MCP, MCN; MKP, MKN | mirror images about the axis |
| clamp_ota | input gates and sample gates with their dummies | mirror images about the axis |
| clamp_ota | CAZP1, CAZP2, COP1, COP2, CCP; their N counterparts | a stack of MIM units left of the devices, and its mirror image right of them |
| clamp_ota | RZP, RP, RZN; RN | one array of 25 um segments with RZP and RZN mirrored about RP, between the two halves of RN in 30 um segments |
| clamp_cmfb | M1, M2; MD1, MD2 | 1-2-2-1 in one diffusion between dummy groups |
| clamp_cmfb | RSP1 to RSP4, RSN1 to RSN4 | 235 um segments, P and N alternating segment by segment, a dummy segment at each end; RF follows after another dummy |
| clamp_switch | both gates and their half-size dummies | one diffusion per gate, mirror images about the core's axis, with mirrored OUTP and OUTN wires from the capacitors |
| coupling_cap | 10 + 10 units of 28.15 um | four rows of five in the order ABABA, BABAB, BABAB, ABABA, exactly common-centroid on both axes, inside a ring of 4 um dummies |

In coupling_cap, A units couple CVBS to OUTP and B units GSENSE to OUTN, each with its top plate (capm, via 3 to metal 4) on the node and its bottom plate (metal 3) on the pin. The pins run on metal 3 lines in the gaps between rows, CVBS in the even gaps (below the first row, between the second and third, above the fourth) and GSENSE in the odd ones, joined by a spine on either side. The generator reaches the bottom plate only on the side of its via strip, so every unit is turned with its strip toward the gap of its own pin, which puts exactly 5 of either capacitor's 10 units upside down. The nodes run on metal 4 lines in the gaps between columns, OUTP in the even gaps, down through the dummy ring to two spines below the array, and OUTN's lines cross under OUTP's spine on metal 3. Each dummy has its plates joined across its strip, and its strip faces outward.

## Substrate and latch-up

Every MOS guard ring is strapped with metal 1 on its bottom and on both sides, the side contacts kept 0.45 um from the corners; the top carries the gate stubs. Every resistor ring is strapped on both sides, since its top and bottom carry the segments' stubs. The coupling array's dummy ring stands on a p-tap ring with a metal 1 strap, under the outer edge of the dummies, and every dummy's bottom plate is joined to it by vias about every 2 um; VSS leaves from its corner. A p-tap ring with a metal 1 strap runs 4 um outside every part of clamp_core and is joined to the VSS bus. Magic's full DRC, which holds the latch-up rules LU.2 and LU.3, is clean on every cell; KLayout's deck has no latch-up rules.

## Sign-off of the drawn cells

Every configuration passes DRC (KLayout and Magic), LVS, extraction and its row at tt, ss_cold and ff_hot. Figures and times are from `signoff run signoff/CELL.toml -j 2` on the final layout; the area is the bounding box.

| Cell | Area (um²) | DRC (s) | LVS (s) | Extraction (s) | Row | Worst corner |
|---|---|---|---|---|---|---|
| clamp_switch | 339 | 2.7 | 0.4 | 0.4 | switch_ron, at most 5 kohm | 2.73 kohm at ss_cold |
| clamp_ota | 42729 | 6.4 | 2.8 | 2.6 | ota_gain, at least 60 dB | 61.75 dB at ff_hot |
| clamp_cmfb | 55543 | 5.3 | 1.3 | 1.2 | cmfb_error, within 10 mV | -0.84 mV at ff_hot |
| coupling_cap | 25066 | 12.1 | 1.6 | 1.6 | cap_ratio, within 0.1% | -0.0057 % at ff_hot |
| clamp_core | 195020 | 22.6 | 6.8 | 6.8 | core_held_tip, within 5 mV | 0.188 mV at ss_cold |

clamp_ota measures 154 by 277 um, clamp_cmfb 191 by 290 um, coupling_cap 167 by 150 um and clamp_core 376 by 518 um. The floorplan is not compacted: the capacitor array stands above the OTA, and the area above the CMFB is empty.

On the schematics the same rows read 64.45, 65.95 and 61.82 dB (ota_gain) and 0.115, 0.157 and 0.100 mV (core_held_tip) at tt, ss_cold and ff_hot (`signoff sim signoff/CELL.toml BENCH --corner tt,ss_cold,ff_hot --schematic -j 2`), against 64.47, 66.01 and 61.75 dB and 0.132, 0.188 and 0.113 mV extracted. The OTA and CMFB benches close the keyed loop with the other half simulated from its schematic, and every drawn bench takes its bias from bias_gen's schematic through `spice.include`, because signoff does not measure a row while a cell of the configuration has no layout. The row of clamp_core runs an auto-zero phase and one key on the tip on the flat extraction of the assembly, so the wiring between the parts is in its figure.

The configuration of clamp_core plants `tests/faults/open_cmc.patch`, which leaves the CMFB's CMC off the bus between the parts; `signoff run signoff/clamp_core.toml --only faults -j 2` reports it caught by LVS (41 nets in the layout against 40).

## Extraction

The P and N nets' capacitances, each net's total and its largest couplings, are taken from the extracted netlists of the runs above (build/signoff/CELL/netlists/CELL.spice):

| Run | Net | Total (fF) | Largest couplings (fF) |
|---|---|---|---|
| clamp_ota | OAP | 272.1 | VSS 156.0, net14 41.3, INP 20.3, net3 10.7, CAZP 9.9, net12 8.7 |
| clamp_ota | OAN | 272.4 | VSS 157.1, net15 41.4, INN 20.3, net4 10.7, CAZN 9.9, net12 9.0 |
| clamp_ota | CAZP | 183.9 | VSS 111.7, VTP 28.2, net6 10.5, OAP 9.9, net3 3.6, net1 3.3 |
| clamp_ota | CAZN | 184.0 | VSS 111.6, VTN 25.9, net7 10.5, OAN 9.9, net4 3.7, net1 3.4 |
| clamp_core | OAP | 407.4 | VSS 188.6, CMFB net9 46.3, OTA net14 41.4, VDD 29.6, OTA net8 20.9, OAN 15.8 |
| clamp_core | OAN | 412.0 | VSS 209.9, CMFB net9 47.4, OTA net15 41.5, OTA net9 20.8, OAP 15.8, OTA net4 11.0 |
| coupling_cap | OUTP | 801.9 | CVBS 708.1, OUTN 41.6, VSS 31.2, GSENSE 21.0 |
| coupling_cap | OUTN | 796.3 | GSENSE 709.0, OUTP 41.6, VSS 34.1, CVBS 11.6 |
| clamp_core | OUTP | 813.8 | CVBS 708.1, OUTN 42.1, VSS 36.1, GSENSE 21.0, OAP 3.3 |
| clamp_core | OUTN | 807.8 | GSENSE 709.0, OUTP 42.1, VSS 37.9, CVBS 11.6, OAN 3.3 |

In the assembly OAP sees 0.38 fF to VCM and OAN 0.05 fF. OAP's coupling to VDD and OAN's larger coupling to VSS come from the CMFB's band, where VDD lies beside OAP and VSS beside OAN; the two totals to the supplies are 218 fF each.

`signoff sim signoff/coupling_cap.toml ratio --corner tt` gives 16.73 pF for the CVBS array against 16.02 pF with `--schematic`, 4.4% more, which is Magic's metal 4 over metal 3 term between the plates (0.71 pF in each array). CVBS carries 0.17 pF to the substrate and GSENSE 0.14 pF, since the CVBS lines in the outer gaps run beside the dummy ring. The cross couplings differ: GSENSE sees 21.0 fF to OUTP and CVBS 11.6 fF to OUTN. The two middle rows have the same order, so the via strips of the GSENSE units, which lie in the odd gaps, face OUTP's plates across the gap in ten places, while the CVBS units' strips face units of their own capacitor or the dummy ring. Widening the row gaps from 3.8 to 5.5 um moved the GSENSE coupling only to 20.5 fF. The difference of 9.4 fF is 0.05% of a node's capacitance.

With the four parts keyed in signoff/sync_clamp.toml, `signoff sim signoff/sync_clamp.toml loop --corner tt,ss_cold,ff_hot -j 2` read on the extracted parts and with `--schematic`:

| Row | Limit | tt | ss_cold | ff_hot | Schematic tt, ss_cold, ff_hot |
|---|---|---|---|---|---|
| dm_loop_gain | at least 60 dB | 64.61 | 66.12 | 62.15 | 64.60, 66.10, 62.20 |
| dm_phase_margin | at least 55 deg | 92.8 | 93.8 | 92.3 | 92.8, 93.8, 92.4 |
| cm_phase_margin | at least 55 deg | 67.7 | 73.7 | 61.8 | 68.1, 73.7, 62.5 |
| dm_phase_margin_open | at least 55 deg | 88.6 | 88.7 | 88.2 | 88.6, 88.8, 88.2 |
| cm_phase_margin_open | at least 55 deg | 95.7 | 101.5 | 89.8 | 95.0, 100.0, 89.9 |
| cm_crossover | at least 0.5 MHz | 0.642 | 0.668 | 0.616 | 0.674, 0.687, 0.659 |

The whole-IP benches were not run on the drawn core, since the IP's netlist takes the auto-zero phases from key_timing, which does not give them yet.
