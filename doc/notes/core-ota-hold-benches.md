# Hold capacitors in operating-point benches

With AZ low each hold capacitor is a floating node, and an operating point puts it where the junction leakages of the sample gate and its dummies balance: 1.65 V at tt and 0.25 V at ff_hot. The auxiliary pair on it is then fully steered, and its 1.6 uA tail current moves the OTA's input by about 16 mV. An operating point or an ac run of the OTA with the phases low therefore needs its hold levels given.

The loop bench, the drawn OTA and CMFB decks (benches/drawn/core_dc.spice) and the model's ota_loop deck first solve the operating point with AZ and AZI high, which is the sample phase, then hold the levels found there through 1 ohm from a source on each hold node (a 1e15 ohm resistor until then) and lower the phases. The model's other decks hold the nodes on the references, and the transient decks start them there with `.ic`, so that no correction is stored. The two operating points also shift ngspice's plot numbers, so the loop and gain decks take each run's plot from `$curplot` and no longer name ac1 or op1.

ota_gain read 18 dB at tt in its first version: the targets moved by 50 mV while the hold levels stayed, so each auxiliary pair saw the 50 mV as input and D moved by the targets' change over the gm ratio (12.6 mV for 100 mV). Each line's sample phase would move the stored levels with the references, so the deck now moves the held levels with them, and reads the main pairs' gain alone: 64.5, 66.0 and 61.8 dB at tt, ss_cold and ff_hot (`signoff sim signoff/clamp_ota.toml gain --corner tt,ss_cold,ff_hot -j 2 --schematic`), against 60.3 dB at ff_hot before the change of the sinks' cascode.

A whole-IP bench that starts near lock must preset the hold nodes too. On the schematics with no mismatch the sample phase stores, in the IP's hierarchy, v(xdut.xcore.xota.CAZP) = 0.8512 V and v(xdut.xcore.xota.CAZN) = 1.3488 V at tt, 0.8509 and 1.3490 V at ss_cold, and 0.8516 and 1.3487 V at ff_hot (benches/model/autozero.sp). With mismatch these levels depend on the seed, so a bench that samples mismatch must run a sample phase before the key that it reads.
