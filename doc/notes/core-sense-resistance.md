# clamp_cmfb sense resistance and differential gain

With 10 MOhm per sense resistor (four 2500 um segments of 0.35 um res_high_po) the keyed differential loop gain was 57 dB at tt, because the 6 uA input devices of the OTA reach a gm/Id of only about 17 in this thick-oxide device. The segments were lengthened to 3750 um (15 MOhm per side), which gave 59 dB, and the cascode fix of the OTA brought it to 63 dB at tt.
