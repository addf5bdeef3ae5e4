# Redraw of the core for the auto-zeroed OTA

`make layout` stopped on the first draw with "tracks: no room for net7". The auxiliary tails' 1.25 um fingers leave room for two tracks over their diffusion, and VDD, net6 and net7 needed three. Stripes on the row's body net now go straight down to the ring on metal 1, which leaves net6 and net7 over the diffusion and shortens every source strap.

Strapping the sides of every guard ring gave 96 mcon.2 (ct.2 in KLayout) and 36 met1.1 errors in clamp_ota, and 16 and 2 in clamp_switch, in `signoff run signoff/CELL.toml --only drc,lvs -j 2`. The generator's side contacts ran into the ring's corners, 0.12 um from the bottom row's contacts, and the side and bottom straps met in notches narrower than 0.14 um. The side contacts now stop 0.45 um from each corner, and a 0.23 um metal 1 strap is drawn along each side from the bottom ring.

The first assembly failed DRC with 24 met3.2 errors (6 m3.2 in KLayout) and 3 met3.6. The switches' VSS and VDD drops, 7.51 um from the axis, passed 0.49 um from the OTA's OAP and OAN drops at 8.0 um through the bus region, and the via stack that joins the core's tap ring to the VSS bus had too little metal 3. The buses now run OAP, OAN, CMC, VDD and VSS from the bottom, so that the switches' supply drops end above the OTA's output drops, and the stack has a metal 3 pad.

The first complete draw made clamp_ota 154 by 330 um (50,985 um²) and clamp_core 209,800 um², more than the 203,725 um² of the draw before the auto-zero, because the two resistor arrays stood one above the other and the cascodes and auxiliary tails had rows of their own. The cascodes and auxiliary tails now stand between the halves of the switch rows, and the resistors share one row, with RN split into halves on either side of the array of RZP, RP and RZN. clamp_ota is 154 by 277 um (42,729 um²) and clamp_core 195,020 um².

The tracks were first handed out from left to right, so mirrored nets got different levels: CAZP saw 9.9 fF to OAP against 7.0 fF from CAZN to OAN, and OAP 20.3 fF to INP against 23.2 fF from OAN to INN. In a cell drawn about an axis the tracks that reach farthest from it now take their levels first, and both pairs read 9.9 and 20.3 fF.
