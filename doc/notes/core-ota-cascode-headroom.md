# clamp_ota top source headroom at ff_hot

With a 60 um series resistor (0.3 V) under the reference diode, the PMOS cascode gate left the top sources MUP and MUN with 0.24 V across them at ff_hot, below their 0.33 V saturation voltage, and the keyed differential loop gain fell to 34 dB. The resistor RP was lengthened to 100 um (0.5 V at tt), which raised the tt gain from 59 dB to 63 dB. At ff_hot the gain stays near 34 dB with every OTA device in saturation, so a second cause remains open there.
