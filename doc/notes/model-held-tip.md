# Terms of the held tip that the first model left out

**Met in:** the model bench (`python3 -m clamp.model_bench` on the schematics at tt, with the corner header and the leaf netlists), while it was being built.

**Failure.** The first cut took the held tip error as the OTA's offset plus 0.5 V / (1 + A), with the charge at the key's opening over the node capacitance and the leakage over the hold. Its open-loop OTA run gave A = 1638 and no offset, so it predicted 0.31 mV, against 1.11 mV from the transistor tip run.

**Cause.** Three effects were missing.

- The slicer and the undershoot detector pass 0.109 uA from VTN to VTP at the tip. Through the bench's 1 kohm reference sources this moves the target at the pins by 0.217 mV, which the loop follows. The keyed core's own settled D (0.513 mV) agreed with the OTA's 0.295 mV only once this was added.
- The key window of 1.385 us leaves 0.11 to 0.20 mV of the tip run's 50 mV preset, since the keyed loop's tail settles with a time constant of about 250 ns.
- The tip row reads the tip from the porch and the flat, using the coupling gain that it sees between them. The gain falls with level (0.8580 from the tip to the porch, 0.8565 from the porch to the flat at tt), because the switches' junctions on the held node lose capacitance as the node rises, so the tip as the line shows it lies 0.46 mV above the held level.

**Fix.** The model adds the reference shift (hold deck), the settling left at the end of the key window (time constant fitted to the keyed core's tail, window from a key_timing run), and the coupling term read from the keyed core's steps from tip to porch to flat. It now agrees with the transistors within 0.07 mV at the three corners (see the datasheet for the run).

Two smaller faults of the first decks were also fixed. An open-loop DC sweep of 801 points took 80 s, since ngspice fell back to gmin stepping at every point, so the OTA's gain and offset now come from one operating point and one AC point each. The first .noise run counted the 75 ohm source of CVBS, whose noise the coupling capacitors pass to the node and which the held charge does not keep, and read 7.6 mV; the bench's source and reference resistors are now noiseless (`noisy=0`).
