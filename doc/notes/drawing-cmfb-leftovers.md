# Leftovers of the estimated wire loads in the CMFB drawing

**Met in:** a check of the leaf schematics against the drawing rule (wires in signal-flow order, labels only for ports and supplies), and the xschem export of clamp_cmfb for the datasheet.

**Failure.** clamp_cmfb held eight wire stubs that ended in the open and a note about "Cw" wire loads and bottom plates that no device carried any longer. VCM reached M2's gate only through a port label.

**Cause.** The estimated wire loads were removed from the schematic once the cell was drawn and extracted, and their wires and note were left behind. The netlist did not show it, since a dangling wire joins nothing.

**Fix.** The stubs and the note are deleted and VCM is wired from its port along the top of the sheet to M2's gate (commit "Wire VCM of clamp_cmfb ..."). xschem writes the same netlist as before, so LVS of clamp_cmfb is unchanged.
