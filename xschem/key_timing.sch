v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -100 0 -260 {}
N -40 -70 -60 -70 {}
N -60 -70 -60 -20 {}
N -60 -20 0 -20 {}
N 0 -40 0 -20 {}
N 320 -100 320 -260 {}
N 320 100 320 340 {}
N 320 -40 320 0 {}
N 320 0 320 40 {}
N 280 -70 260 -70 {}
N 260 -70 260 70 {}
N 260 70 280 70 {}
N 260 0 200 0 {}
N 200 0 200 20 {}
N 200 80 200 340 {}
N 320 0 440 0 {}
N 640 -100 640 -260 {}
N 640 100 640 340 {}
N 640 -40 640 0 {}
N 640 0 640 40 {}
N 600 -70 580 -70 {}
N 580 -70 580 70 {}
N 580 70 600 70 {}
N 580 0 520 0 {}
N 520 0 520 20 {}
N 520 80 520 340 {}
N 640 0 880 0 {}
N 790 0 790 20 {}
N 790 80 790 340 {}
N 940 -100 940 -260 {}
N 940 100 940 340 {}
N 940 -40 940 0 {}
N 940 0 940 40 {}
N 900 -70 880 -70 {}
N 880 -70 880 70 {}
N 880 70 900 70 {}
N 940 0 1060 0 {}
N 1260 -100 1260 -260 {}
N 1260 100 1260 340 {}
N 1260 -40 1260 0 {}
N 1260 0 1260 40 {}
N 1220 -70 1200 -70 {}
N 1200 -70 1200 70 {}
N 1200 70 1220 70 {}
N 1260 0 1500 0 {}
N 1410 0 1410 20 {}
N 1410 80 1410 340 {}
N 1560 -100 1560 -260 {}
N 1560 100 1560 340 {}
N 1560 -40 1560 0 {}
N 1560 0 1560 40 {}
N 1520 -70 1500 -70 {}
N 1500 -70 1500 70 {}
N 1500 70 1520 70 {}
N 1560 0 1720 0 {}
N 1680 0 1680 20 {}
N 1680 80 1680 340 {}
N 2020 -180 2020 -260 {}
N 2220 -100 2220 -260 {}
N 2420 -100 2420 -260 {}
N 2020 260 2020 340 {}
N 2020 -40 2020 0 {}
N 2020 0 2020 40 {}
N 2220 -40 2220 0 {}
N 2220 0 2220 40 {}
N 2420 -40 2420 0 {}
N 2020 0 2220 0 {}
N 2220 0 2420 0 {}
N 1980 -150 1960 -150 {}
N 1960 -150 1960 70 {}
N 1960 70 1980 70 {}
N 1980 -70 1940 -70 {}
N 1980 150 1920 150 {}
N 1980 230 1900 230 {}
N 2180 70 2160 70 {}
N 2180 -70 2140 -70 {}
N 2380 -70 2360 -70 {}
N 2420 0 2540 0 {}
N 2540 0 2540 20 {}
N 2540 80 2540 340 {}
N 2540 0 2660 0 {}
N 2720 -100 2720 -260 {}
N 2720 100 2720 340 {}
N 2720 -40 2720 0 {}
N 2720 0 2720 40 {}
N 2680 -70 2660 -70 {}
N 2660 -70 2660 70 {}
N 2660 70 2680 70 {}
N 2720 0 2880 0 {}
N 2840 0 2840 20 {}
N 2840 80 2840 340 {}
N 3140 -180 3140 -260 {}
N 3140 100 3140 340 {}
N 3320 100 3320 340 {}
N 3140 -40 3140 0 {}
N 3140 0 3140 40 {}
N 3140 0 3320 0 {}
N 3320 0 3320 40 {}
N 3100 -150 3080 -150 {}
N 3080 -150 3080 70 {}
N 3080 70 3100 70 {}
N 3100 -70 3060 -70 {}
N 3060 -70 3060 130 {}
N 3060 130 3260 130 {}
N 3260 130 3260 70 {}
N 3260 70 3280 70 {}
N 3600 -180 3600 -260 {}
N 3600 100 3600 340 {}
N 3780 100 3780 340 {}
N 3600 -40 3600 0 {}
N 3600 0 3600 40 {}
N 3600 0 3780 0 {}
N 3780 0 3780 40 {}
N 3560 -150 3520 -150 {}
N 3520 -150 3520 70 {}
N 3520 70 3560 70 {}
N 3560 -70 3540 -70 {}
N 3540 -70 3540 130 {}
N 3540 130 3720 130 {}
N 3720 130 3720 70 {}
N 3720 70 3740 70 {}
N 3320 0 3520 0 {}
N 4060 -180 4060 -260 {}
N 4060 100 4060 340 {}
N 4240 100 4240 340 {}
N 4060 -40 4060 0 {}
N 4060 0 4060 40 {}
N 4060 0 4240 0 {}
N 4240 0 4240 40 {}
N 4020 -150 4000 -150 {}
N 4000 -150 4000 70 {}
N 4000 70 4020 70 {}
N 4020 -70 3980 -70 {}
N 3980 -70 3980 130 {}
N 3980 130 4180 130 {}
N 4180 130 4180 70 {}
N 4180 70 4200 70 {}
N 3780 0 3980 0 {}
N 4240 0 4400 0 {}
N 4360 0 4360 20 {}
N 4360 80 4360 340 {}
N 4660 -100 4660 -260 {}
N 4620 -70 4600 -70 {}
N 4660 -40 4660 0 {}
N 4660 0 4820 0 {}
N 4820 0 4820 20 {}
N 4820 80 4820 340 {}
N 4820 0 5020 0 {}
N 5020 0 5020 20 {}
N 5020 240 5020 340 {}
N 5400 -230 5180 -230 {}
N 5020 0 5100 0 {}
N 5100 0 5100 -70 {}
N 5100 -70 5280 -70 {}
N 5320 100 5320 340 {}
N 5560 100 5560 340 {}
N 5320 -40 5320 20 {}
N 5320 20 5320 40 {}
N 5360 70 5360 20 {}
N 5360 20 5320 20 {}
N 5360 70 5520 70 {}
N 5560 -40 5560 0 {}
N 5560 0 5560 40 {}
N 5600 -70 5680 -70 {}
N 5920 -100 5920 -260 {}
N 5920 100 5920 340 {}
N 5920 -40 5920 0 {}
N 5920 0 5920 40 {}
N 5560 0 5860 0 {}
N 5860 0 5860 70 {}
N 5860 70 5880 70 {}
N 5880 -70 5840 -70 {}
N 5920 0 6120 0 {}
N 6180 -100 6180 -260 {}
N 6180 100 6180 340 {}
N 6180 -40 6180 0 {}
N 6180 0 6180 40 {}
N 6140 -70 6120 -70 {}
N 6120 -70 6120 70 {}
N 6120 70 6140 70 {}
N 6300 0 6300 20 {}
N 6300 80 6300 340 {}
N 6180 0 6360 0 {}
N 6360 0 6360 -70 {}
N 6360 0 6440 0 {}
N 6500 -100 6500 -260 {}
N 6500 100 6500 340 {}
N 6500 -40 6500 0 {}
N 6500 0 6500 40 {}
N 6460 -70 6440 -70 {}
N 6440 -70 6440 70 {}
N 6440 70 6460 70 {}
N 6500 0 6740 0 {}
N 6650 0 6650 20 {}
N 6650 80 6650 340 {}
N 6800 -100 6800 -260 {}
N 6800 100 6800 340 {}
N 6800 -40 6800 0 {}
N 6800 0 6800 40 {}
N 6760 -70 6740 -70 {}
N 6740 -70 6740 70 {}
N 6740 70 6760 70 {}
N 6920 0 6920 20 {}
N 6920 80 6920 340 {}
N 6800 0 6960 0 {}
N 7300 -100 7300 -260 {}
N 7300 100 7300 340 {}
N 7300 -40 7300 0 {}
N 7300 0 7300 40 {}
N 7260 -70 7240 -70 {}
N 7240 -70 7240 70 {}
N 7240 70 7260 70 {}
N 7300 0 7540 0 {}
N 7450 0 7450 20 {}
N 7450 80 7450 340 {}
N 7600 -100 7600 -260 {}
N 7600 100 7600 340 {}
N 7600 -40 7600 0 {}
N 7600 0 7600 40 {}
N 7560 -70 7540 -70 {}
N 7540 -70 7540 70 {}
N 7540 70 7560 70 {}
N 7600 0 7780 0 {}
N 7840 -100 7840 -260 {}
N 7840 100 7840 340 {}
N 7840 -40 7840 0 {}
N 7840 0 7840 40 {}
N 7800 -70 7780 -70 {}
N 7780 -70 7780 70 {}
N 7780 70 7800 70 {}
N 7840 0 8060 0 {}
N 8140 -100 8140 -260 {}
N 8320 -100 8320 -260 {}
N 8140 180 8140 340 {}
N 8140 -40 8140 0 {}
N 8140 0 8140 40 {}
N 8140 0 8320 0 {}
N 8320 0 8320 -40 {}
N 8100 -70 8060 -70 {}
N 8060 -70 8060 150 {}
N 8060 150 8100 150 {}
N 8100 70 8080 70 {}
N 8080 70 8080 -130 {}
N 8080 -130 8260 -130 {}
N 8260 -130 8260 -70 {}
N 8260 -70 8280 -70 {}
N 8320 0 8440 0 {}
N 8440 0 8440 20 {}
N 8440 80 8440 340 {}
N 8440 0 8500 0 {}
N 8800 -100 8800 -260 {}
N 8800 100 8800 340 {}
N 8800 -40 8800 0 {}
N 8800 0 8800 40 {}
N 8760 -70 8740 -70 {}
N 8740 -70 8740 70 {}
N 8740 70 8760 70 {}
N 8800 0 8980 0 {}
N 9040 -100 9040 -260 {}
N 9040 100 9040 340 {}
N 9040 -40 9040 0 {}
N 9040 0 9040 40 {}
N 9000 -70 8980 -70 {}
N 8980 -70 8980 70 {}
N 8980 70 9000 70 {}
N 9040 0 9220 0 {}
N 9280 -100 9280 -260 {}
N 9280 100 9280 340 {}
N 9280 -40 9280 0 {}
N 9280 0 9280 40 {}
N 9240 -70 9220 -70 {}
N 9220 -70 9220 70 {}
N 9220 70 9240 70 {}
N 10 620 10 660 {}
N 10 660 10 680 {}
N 450 740 450 760 {}
N 450 900 450 920 {}
N 450 980 450 1420 {}
N 450 750 590 750 {}
N 590 750 590 770 {}
N 590 830 590 1420 {}
N 590 750 690 750 {}
N 450 910 770 910 {}
N 770 910 770 930 {}
N 770 990 770 1420 {}
N 770 910 830 910 {}
N 1090 900 1090 620 {}
N 1090 1100 1090 1420 {}
N 1050 930 1030 930 {}
N 1050 1070 1010 1070 {}
N 1090 960 1090 1000 {}
N 1090 1000 1090 1040 {}
N 1090 1000 1350 1000 {}
N 1350 1000 1350 1020 {}
N 1350 1080 1350 1420 {}
N 1350 1000 1510 1000 {}
N 1510 1000 1510 1020 {}
N 1510 1080 1510 1420 {}
N 1510 1000 1670 1000 {}
N 1670 1000 1670 1020 {}
N 1670 1080 1670 1420 {}
N 1670 1000 1830 1000 {}
N 1830 1000 1830 1020 {}
N 1830 1080 1830 1420 {}
N 1830 1000 1990 1000 {}
N 1990 1000 1990 1020 {}
N 1990 1080 1990 1420 {}
N 1990 1000 2150 1000 {}
N 2150 1000 2150 1020 {}
N 2150 1080 2150 1420 {}
N 2150 1000 2350 1000 {}
N 2350 1000 2350 1020 {}
N 2790 1320 2790 1420 {}
N 3270 740 3270 620 {}
N 3230 770 3210 770 {}
N 3110 930 3010 930 {}
N 3150 1100 3150 1420 {}
N 3390 1100 3390 1420 {}
N 3150 960 3150 1020 {}
N 3150 1020 3150 1040 {}
N 3190 1070 3190 1020 {}
N 3190 1020 3150 1020 {}
N 3190 1070 3350 1070 {}
N 3390 960 3390 1000 {}
N 3390 1000 3390 1040 {}
N 3430 930 3510 930 {}
N 3750 900 3750 620 {}
N 3750 1100 3750 1420 {}
N 3750 960 3750 1000 {}
N 3750 1000 3750 1040 {}
N 3390 1000 3690 1000 {}
N 3690 1000 3690 1070 {}
N 3690 1070 3710 1070 {}
N 3710 930 3670 930 {}
N 3750 1000 3950 1000 {}
N 4010 900 4010 620 {}
N 4010 1100 4010 1420 {}
N 4010 960 4010 1000 {}
N 4010 1000 4010 1040 {}
N 3970 930 3950 930 {}
N 3950 930 3950 1070 {}
N 3950 1070 3970 1070 {}
N 4010 1000 4160 1000 {}
N 4160 1000 4160 1020 {}
N 4160 1080 4160 1420 {}
N 4160 1000 4260 1000 {}
N 4260 1000 4260 1020 {}
N 4260 1080 4260 1420 {}
N 4260 1000 4330 1000 {}
N 4650 900 4650 620 {}
N 4610 930 4590 930 {}
N 4650 960 4650 1000 {}
N 4650 1000 4850 1000 {}
N 4850 1000 4850 1020 {}
N 4850 1080 4850 1420 {}
N 4850 1000 5010 1000 {}
N 5010 1000 5010 1020 {}
N 5010 1080 5010 1420 {}
N 5010 1000 5170 1000 {}
N 5170 1000 5170 1020 {}
N 5170 1080 5170 1420 {}
N 5170 1000 5330 1000 {}
N 5330 1000 5330 1020 {}
N 5330 1080 5330 1420 {}
N 5330 1000 5490 1000 {}
N 5490 1000 5490 1020 {}
N 6150 1180 6210 1180 {}
N 6210 1180 6210 1420 {}
N 5490 1000 5490 920 {}
N 5490 920 6730 920 {}
N 6730 920 6730 1000 {}
N 6790 900 6790 620 {}
N 6790 1100 6790 1420 {}
N 6790 960 6790 1000 {}
N 6790 1000 6790 1040 {}
N 6750 930 6730 930 {}
N 6730 930 6730 1070 {}
N 6730 1070 6750 1070 {}
N 6790 1000 7150 1000 {}
N 6940 1000 6940 1020 {}
N 6940 1080 6940 1420 {}
N 7210 900 7210 620 {}
N 7210 1100 7210 1420 {}
N 7210 960 7210 1000 {}
N 7210 1000 7210 1040 {}
N 7170 930 7150 930 {}
N 7150 930 7150 1070 {}
N 7150 1070 7170 1070 {}
N 7330 1000 7330 1020 {}
N 7330 1080 7330 1420 {}
N 7210 1000 7390 1000 {}
N 7770 660 7770 620 {}
N 8010 900 8010 620 {}
N 7770 1180 7770 1420 {}
N 7770 960 7770 1000 {}
N 7770 1000 7770 1040 {}
N 7770 1000 8010 1000 {}
N 8010 1000 8210 1000 {}
N 8210 1000 8410 1000 {}
N 8010 960 8010 1000 {}
N 8010 1000 8010 1040 {}
N 8210 1000 8210 1040 {}
N 8410 1000 8410 1040 {}
N 7730 930 7710 930 {}
N 7730 850 7690 850 {}
N 7730 770 7670 770 {}
N 7730 690 7650 690 {}
N 7730 1070 7630 1070 {}
N 7730 1150 7610 1150 {}
N 7970 930 7930 930 {}
N 7970 1070 7950 1070 {}
N 8170 1070 8150 1070 {}
N 8370 1070 8350 1070 {}
N 8410 1000 8530 1000 {}
N 8530 1000 8530 1020 {}
N 8530 1080 8530 1420 {}
N 8530 1000 8670 1000 {}
N 8730 900 8730 620 {}
N 8730 1100 8730 1420 {}
N 8730 960 8730 1000 {}
N 8730 1000 8730 1040 {}
N 8690 930 8670 930 {}
N 8670 930 8670 1070 {}
N 8670 1070 8690 1070 {}
N 8730 1000 8970 1000 {}
N 8890 1000 8890 1150 {}
N 9030 900 9030 620 {}
N 9030 1100 9030 1420 {}
N 9030 960 9030 1000 {}
N 9030 1000 9030 1040 {}
N 8990 930 8970 930 {}
N 8970 930 8970 1070 {}
N 8970 1070 8990 1070 {}
N 9030 1000 9210 1000 {}
N 9270 900 9270 620 {}
N 9270 1100 9270 1420 {}
N 9270 960 9270 1000 {}
N 9270 1000 9270 1040 {}
N 9230 930 9210 930 {}
N 9210 930 9210 1070 {}
N 9210 1070 9230 1070 {}
N 9390 1000 9390 1020 {}
N 9390 1080 9390 1420 {}
N 9270 1000 9450 1000 {}
N 9450 1000 9450 930 {}
N 9570 900 9570 620 {}
N 9570 1100 9570 1420 {}
N 9570 960 9570 1000 {}
N 9570 1000 9570 1040 {}
N 9530 930 9510 930 {}
N 9510 930 9510 1070 {}
N 9510 1070 9530 1070 {}
N 9280 0 9870 0 {}
N 9570 1000 9870 1000 {}
N -600 -300 580 -300 {}
N 580 -300 1960 -300 {}
N 1960 -300 8740 -300 {}
N 1060 -360 3080 -360 {}
N -600 -330 1200 -330 {}
N 1920 -330 2140 -330 {}
N 2140 -330 3540 -330 {}
N 3540 -330 4400 -330 {}
N 2660 -390 4600 -390 {}
N 3060 -420 6360 -420 {}
N 4000 -360 6960 -360 {}
N 580 -70 580 -300 {}
N 1060 0 1060 -360 {}
N 1200 -70 1200 -330 {}
N 1960 -150 1960 -300 {}
N 1920 150 1920 -330 {}
N 2140 -70 2140 -330 {}
N 2660 -70 2660 -390 {}
N 3080 -150 3080 -360 {}
N 3060 -70 3060 -420 {}
N 3540 -70 3540 -330 {}
N 4000 -150 4000 -360 {}
N 4400 0 4400 -330 {}
N 4600 -70 4600 -390 {}
N 6360 -70 6360 -420 {}
N 6960 0 6960 -360 {}
N 8740 -70 8740 -300 {}
N -600 380 -60 380 {}
N -60 380 3210 380 {}
N 3210 380 3670 380 {}
N 3670 380 5180 380 {}
N 5180 380 5840 380 {}
N -600 410 260 410 {}
N 260 410 1900 410 {}
N 1900 410 2360 410 {}
N 2360 410 4590 410 {}
N 4590 410 7610 410 {}
N 7610 410 7930 410 {}
N 440 440 1010 440 {}
N 1720 440 7710 440 {}
N 7710 440 8150 440 {}
N 1940 530 2160 530 {}
N 2160 530 4330 530 {}
N 2880 560 7630 560 {}
N 7630 560 7670 560 {}
N 690 470 5680 470 {}
N 6360 380 7690 380 {}
N 7690 380 7950 380 {}
N 7240 470 8080 470 {}
N 8080 470 9450 470 {}
N 1030 500 8500 500 {}
N 7390 530 7650 530 {}
N 7650 530 8350 530 {}
N -60 -20 -60 380 {}
N 260 70 260 410 {}
N 440 0 440 440 {}
N 1720 0 1720 440 {}
N 1940 -70 1940 530 {}
N 1900 230 1900 410 {}
N 2160 70 2160 530 {}
N 2360 -70 2360 410 {}
N 2880 0 2880 560 {}
N 5180 -230 5180 380 {}
N 5680 -70 5680 470 {}
N 5840 -70 5840 380 {}
N 6360 0 6360 380 {}
N 7240 70 7240 470 {}
N 8080 70 8080 470 {}
N 8500 0 8500 500 {}
N 690 750 690 470 {}
N 1030 930 1030 500 {}
N 1010 1070 1010 440 {}
N 3210 770 3210 380 {}
N 3670 930 3670 380 {}
N 4330 1000 4330 530 {}
N 4590 930 4590 410 {}
N 7390 1000 7390 530 {}
N 7710 930 7710 440 {}
N 7690 850 7690 380 {}
N 7670 770 7670 560 {}
N 7650 690 7650 530 {}
N 7630 1070 7630 560 {}
N 7610 1150 7610 410 {}
N 7930 930 7930 410 {}
N 7950 1070 7950 380 {}
N 8150 1070 8150 440 {}
N 8350 1070 8350 530 {}
N 9450 930 9450 470 {}
N 830 1460 3010 1460 {}
N 2250 1490 3510 1490 {}
N 8890 1460 9510 1460 {}
N 9450 1490 9870 1490 {}
N 830 910 830 1460 {}
N 2250 1000 2250 1490 {}
N 3010 930 3010 1460 {}
N 3510 930 3510 1490 {}
N 8890 1150 8890 1460 {}
N 9450 1000 9450 1490 {}
N 9510 1070 9510 1460 {}
N -500 -260 9770 -260 {}
N -500 340 9770 340 {}
N -500 620 9770 620 {}
N -500 1420 9770 1420 {}
N 2020 -120 2020 -100 {}
N 2020 200 2020 180 {}
N 2020 120 2020 110 {}
N 2020 110 2020 100 {}
N 2220 100 2220 110 {}
N 2220 110 2020 110 {}
N 3140 -120 3140 -100 {}
N 3600 -120 3600 -100 {}
N 4060 -120 4060 -100 {}
N 5440 -200 5440 -150 {}
N 5320 -150 5440 -150 {}
N 5440 -150 5560 -150 {}
N 5320 -150 5320 -100 {}
N 5560 -150 5560 -100 {}
N 3270 800 3270 850 {}
N 3150 850 3270 850 {}
N 3270 850 3390 850 {}
N 3150 850 3150 900 {}
N 3390 850 3390 900 {}
N 7770 720 7770 740 {}
N 7770 800 7770 820 {}
N 7770 880 7770 900 {}
N 7770 1120 7770 1110 {}
N 7770 1100 7770 1110 {}
N 7770 1110 8010 1110 {}
N 8010 1110 8210 1110 {}
N 8210 1110 8410 1110 {}
N 8010 1100 8010 1110 {}
N 8210 1100 8210 1110 {}
N 8410 1100 8410 1110 {}
N 8140 120 8140 100 {}
N 10 740 10 760 {}
N 10 820 10 840 {}
N 10 900 10 920 {}
N 10 980 10 1000 {}
N 10 1000 230 1000 {}
N 230 1000 230 980 {}
N 230 920 230 900 {}
N 230 840 230 820 {}
N 230 760 230 740 {}
N 230 680 230 660 {}
N 230 660 450 660 {}
N 450 660 450 680 {}
N 450 820 450 840 {}
N 5020 80 5020 100 {}
N 5020 160 5020 180 {}
N 2350 1080 2350 1100 {}
N 2350 1160 2350 1180 {}
N 2350 1240 2350 1260 {}
N 2350 1320 2350 1340 {}
N 2350 1340 2570 1340 {}
N 2570 1340 2570 1320 {}
N 2570 1260 2570 1240 {}
N 2570 1180 2570 1160 {}
N 2570 1100 2570 1080 {}
N 2570 1020 2570 1000 {}
N 2570 1000 2790 1000 {}
N 2790 1000 2790 1020 {}
N 2790 1080 2790 1100 {}
N 2790 1160 2790 1180 {}
N 2790 1240 2790 1260 {}
N 5490 1080 5490 1100 {}
N 5490 1160 5490 1180 {}
N 5490 1240 5490 1260 {}
N 5490 1320 5490 1340 {}
N 5490 1340 5710 1340 {}
N 5710 1340 5710 1320 {}
N 5710 1260 5710 1240 {}
N 5710 1180 5710 1160 {}
N 5710 1100 5710 1080 {}
N 5710 1020 5710 1000 {}
N 5710 1000 5930 1000 {}
N 5930 1000 5930 1020 {}
N 5930 1080 5930 1100 {}
N 5930 1160 5930 1180 {}
N 5930 1240 5930 1260 {}
N 5930 1320 5930 1340 {}
N 5930 1340 6150 1340 {}
N 6150 1340 6150 1320 {}
N 6150 1260 6150 1240 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -20 -70 0 0 {name=M1 W=5 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -70 0 0 {name=M80 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 70 0 0 {name=M81 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 -70 0 0 {name=M76 W=0.5 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 70 0 0 {name=M77 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 -70 0 0 {name=M79 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 70 0 0 {name=M78 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 -70 0 0 {name=M82 W=0.5 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 70 0 0 {name=M83 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1540 -70 0 0 {name=M84 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 70 0 0 {name=M85 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -150 0 0 {name=M86 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -70 0 0 {name=M87 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 230 0 0 {name=M89 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 150 0 0 {name=M90 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 70 0 0 {name=M91 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -70 0 0 {name=M92 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 70 0 0 {name=M93 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -70 0 0 {name=M94 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -70 0 0 {name=M29 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 70 0 0 {name=M28 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3120 -150 0 0 {name=M30 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3120 -70 0 0 {name=M31 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3120 70 0 0 {name=M32 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 70 0 0 {name=M33 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3580 -150 0 0 {name=M34 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3580 -70 0 0 {name=M35 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3580 70 0 0 {name=M36 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3760 70 0 0 {name=M37 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4040 -150 0 0 {name=M38 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4040 -70 0 0 {name=M39 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4040 70 0 0 {name=M40 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4220 70 0 0 {name=M41 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4640 -70 0 0 {name=M2 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5420 -230 0 0 {name=M4 W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5300 -70 0 0 {name=M5 W=4 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5340 70 0 1 {name=M7 W=2 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5580 -70 0 1 {name=M6 W=4 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5540 70 0 0 {name=M8 W=2 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5900 -70 0 0 {name=M10 W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5900 70 0 0 {name=M9 W=4 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6160 -70 0 0 {name=M12 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6160 70 0 0 {name=M11 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6480 -70 0 0 {name=M43 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6480 70 0 0 {name=M42 W=0.5 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6780 -70 0 0 {name=M45 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6780 70 0 0 {name=M44 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1070 930 0 0 {name=M3 W=10 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1070 1070 0 0 {name=M96 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3250 770 0 0 {name=M13 W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3130 930 0 0 {name=M14 W=4 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3170 1070 0 1 {name=M16 W=2 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3410 930 0 1 {name=M15 W=4 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3370 1070 0 0 {name=M17 W=2 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3730 930 0 0 {name=M19 W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3730 1070 0 0 {name=M18 W=4 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3990 930 0 0 {name=M21 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3990 1070 0 0 {name=M20 W=0.5 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7750 770 0 0 {name=M46 W=6 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7750 850 0 0 {name=M47 W=6 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7750 930 0 0 {name=M48 W=6 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7750 1150 0 0 {name=M97 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7750 1070 0 0 {name=M49 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7990 930 0 0 {name=M98 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7990 1070 0 0 {name=M50 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8190 1070 0 0 {name=M51 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 8710 930 0 0 {name=M53 W=5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8710 1070 0 0 {name=M52 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 9010 930 0 0 {name=M55 W=5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9010 1070 0 0 {name=M54 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 9250 930 0 0 {name=M57 W=15 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9250 1070 0 0 {name=M56 W=6 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 9550 930 0 0 {name=M59 W=15 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9550 1070 0 0 {name=M58 W=6 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7280 -70 0 0 {name=M61 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7280 70 0 0 {name=M60 W=0.5 L=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7580 -70 0 0 {name=M63 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7580 70 0 0 {name=M62 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7820 -70 0 0 {name=M65 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7820 70 0 0 {name=M64 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 8300 -70 0 0 {name=M68 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8120 150 0 0 {name=M67 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8120 70 0 0 {name=M66 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 8120 -70 0 0 {name=M69 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 8780 -70 0 0 {name=M71 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8780 70 0 0 {name=M70 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 9020 -70 0 0 {name=M73 W=5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9020 70 0 0 {name=M72 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 9260 -70 0 0 {name=M75 W=10 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9260 70 0 0 {name=M74 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 10 710 0 0 {name=R1 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 10 790 0 0 {name=R2 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 10 870 0 0 {name=R3 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 10 950 0 0 {name=R4 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 230 950 2 1 {name=R5 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 230 870 2 1 {name=R6 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 230 790 2 1 {name=R7 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 230 710 2 1 {name=R8 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 710 0 0 {name=R9 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 790 0 0 {name=R10 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 870 0 0 {name=R11 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 950 0 0 {name=R12 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 590 800 0 0 {name=C1 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 770 960 0 0 {name=C2 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4820 50 0 0 {name=C3 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 5020 50 0 0 {name=R13 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 5020 130 0 0 {name=R14 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 5020 210 0 0 {name=R15 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 1050 0 0 {name=C4 W=29 L=29 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1510 1050 0 0 {name=C5 W=29 L=29 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1670 1050 0 0 {name=C6 W=29 L=29 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1830 1050 0 0 {name=C7 W=29 L=29 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1990 1050 0 0 {name=C8 W=29 L=29 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 1050 0 0 {name=C9 W=29 L=29 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 2350 1050 0 0 {name=R16 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2350 1130 0 0 {name=R17 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2350 1210 0 0 {name=R18 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2350 1290 0 0 {name=R19 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2570 1290 2 1 {name=R20 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2570 1210 2 1 {name=R21 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2570 1130 2 1 {name=R22 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2570 1050 2 1 {name=R23 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2790 1050 0 0 {name=R24 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2790 1130 0 0 {name=R25 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2790 1210 0 0 {name=R26 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2790 1290 0 0 {name=R27 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6650 50 0 0 {name=C10 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7450 50 0 0 {name=C11 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 790 50 0 0 {name=C12 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1410 50 0 0 {name=C13 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4160 1050 0 0 {name=C14 W=17 L=17 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/capa.sym} 520 50 0 0 {name=Cw_SYNC value=10f m=1}
C {devices/capa.sym} 1680 50 0 0 {name=Cw_UNDER_D value=10f m=1}
C {devices/capa.sym} 2540 50 0 0 {name=Cw_TRIGB value=10f m=1}
C {devices/capa.sym} 2840 50 0 0 {name=Cw_TRIG value=10f m=1}
C {devices/capa.sym} 4360 50 0 0 {name=Cw_ARMED value=10f m=1}
C {devices/capa.sym} 6300 50 0 0 {name=Cw_WIN value=10f m=1}
C {devices/capa.sym} 6920 50 0 0 {name=Cw_WIN_DELAY value=10f m=1}
C {devices/capa.sym} 4260 1050 0 0 {name=Cw_FIRE value=10f m=1}
C {devices/capa.sym} 8530 1050 0 0 {name=Cw_KEYN value=10f m=1}
C {devices/capa.sym} 9390 1050 0 0 {name=Cw_KEY value=10f m=1}
C {devices/capa.sym} 8440 50 0 0 {name=Cw_RESTARTB value=10f m=1}
C {devices/capa.sym} 200 50 0 0 {name=Cw_BIAS_GOOD value=10f m=1}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=SYNC}
C {devices/ipin.sym} -600 -330 0 0 {name=p2 lab=UNDER}
C {devices/ipin.sym} -600 410 0 0 {name=p3 lab=BIAS_GOOD}
C {devices/iopin.sym} -600 380 0 1 {name=p4 lab=IBIAS}
C {devices/opin.sym} 9870 1490 0 0 {name=p5 lab=KEY}
C {devices/opin.sym} 9870 1000 0 0 {name=p6 lab=KEYB}
C {devices/opin.sym} 9870 0 0 0 {name=p7 lab=CSYNC}
C {devices/iopin.sym} -500 -260 0 1 {name=p8 lab=VDD}
C {devices/iopin.sym} -500 340 0 1 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4630 930 0 0 {name=M100 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 5490 1050 0 0 {name=R28 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 5490 1130 0 0 {name=R29 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 5490 1210 0 0 {name=R30 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 5490 1290 0 0 {name=R31 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 5710 1290 2 1 {name=R32 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 5710 1210 2 1 {name=R33 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 5710 1130 2 1 {name=R34 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 5710 1050 2 1 {name=R35 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 5930 1050 0 0 {name=R36 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 5930 1130 0 0 {name=R37 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 5930 1210 0 0 {name=R38 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 5930 1290 0 0 {name=R39 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 6150 1290 2 1 {name=R40 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 6150 1210 2 1 {name=R41 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4850 1050 0 0 {name=C15 W=29 L=29 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5010 1050 0 0 {name=C16 W=29 L=29 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5170 1050 0 0 {name=C17 W=29 L=29 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/capa.sym} 5330 1050 0 0 {name=Cw_POWER_UP_RC value=10f m=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6770 930 0 0 {name=M101 W=1 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6770 1070 0 0 {name=M102 W=1 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/capa.sym} 6940 1050 0 0 {name=Cw_POWER_UP_DONE value=10f m=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7190 930 0 0 {name=M103 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7190 1070 0 0 {name=M104 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/capa.sym} 7330 1050 0 0 {name=Cw_POWER_UP value=10f m=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7750 690 0 0 {name=M105 W=6 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8390 1070 0 0 {name=M106 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 70 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 380 0 0 0 {name=l4 sig_type=std_logic lab=GOODB}
C {devices/lab_pin.sym} 640 -70 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 70 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 700 0 0 0 {name=l7 sig_type=std_logic lab=SYNC_DB}
C {devices/lab_pin.sym} 940 -70 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 70 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1000 0 0 0 {name=l10 sig_type=std_logic lab=SYNC_D}
C {devices/lab_pin.sym} 1260 -70 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 70 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1320 0 0 0 {name=l13 sig_type=std_logic lab=UNDER_DB}
C {devices/lab_pin.sym} 1560 -70 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1560 70 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1620 0 0 0 {name=l16 sig_type=std_logic lab=UNDER_D}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -70 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 -70 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 150 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2480 0 0 0 {name=l25 sig_type=std_logic lab=TRIGB}
C {devices/lab_pin.sym} 2720 -70 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2720 70 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2780 0 0 0 {name=l28 sig_type=std_logic lab=TRIG}
C {devices/lab_pin.sym} 3140 -150 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3140 -70 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3140 70 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3320 70 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 3240 0 0 0 {name=l33 sig_type=std_logic lab=REARM}
C {devices/lab_pin.sym} 3600 -150 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3600 -70 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3600 70 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3780 70 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 3700 0 0 0 {name=l38 sig_type=std_logic lab=ARMEDB}
C {devices/lab_pin.sym} 4060 -150 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4060 -70 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4060 70 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4240 70 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 4160 0 0 0 {name=l43 sig_type=std_logic lab=ARMED}
C {devices/lab_pin.sym} 4660 -70 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 4720 0 0 0 {name=l45 sig_type=std_logic lab=WINDOW_RC}
C {devices/lab_pin.sym} 5000 50 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5000 130 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5000 210 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5440 -230 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5320 -70 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5560 -70 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5320 70 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5560 70 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 5320 0 0 0 {name=l54 sig_type=std_logic lab=LOADW}
C {devices/lab_pin.sym} 5920 -70 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5920 70 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 5620 0 0 0 {name=l57 sig_type=std_logic lab=DIFFW}
C {devices/lab_wire.sym} 5980 0 0 0 {name=l58 sig_type=std_logic lab=GAINW}
C {devices/lab_pin.sym} 6180 -70 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 6180 70 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 6240 0 0 0 {name=l61 sig_type=std_logic lab=WIN}
C {devices/lab_pin.sym} 6500 -70 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 6500 70 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 6560 0 0 0 {name=l64 sig_type=std_logic lab=WIN_DELAYB}
C {devices/lab_pin.sym} 6800 -70 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 6800 70 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 6860 0 0 0 {name=l67 sig_type=std_logic lab=WIN_DELAY}
C {devices/lab_pin.sym} 7300 -70 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 7300 70 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 7360 0 0 0 {name=l70 sig_type=std_logic lab=KEY_DELAYB}
C {devices/lab_pin.sym} 7600 -70 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 7600 70 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 7660 0 0 0 {name=l73 sig_type=std_logic lab=KEY_DELAY}
C {devices/lab_pin.sym} 7840 -70 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 7840 70 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 7900 0 0 0 {name=l76 sig_type=std_logic lab=KEY_DELAYN}
C {devices/lab_pin.sym} 8140 -70 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 8320 -70 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 8140 70 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 8140 150 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 8240 0 0 0 {name=l81 sig_type=std_logic lab=RESTARTB}
C {devices/lab_pin.sym} 8800 -70 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 8800 70 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 8860 0 0 0 {name=l84 sig_type=std_logic lab=CSYNC1}
C {devices/lab_pin.sym} 9040 -70 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 9040 70 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 9100 0 0 0 {name=l87 sig_type=std_logic lab=CSYNC2}
C {devices/lab_pin.sym} 9280 -70 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 9280 70 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -10 710 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -10 790 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -10 870 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -10 950 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 210 950 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 210 870 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 210 790 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 210 710 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 430 710 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 430 790 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 430 870 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 430 950 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 520 750 0 0 {name=l102 sig_type=std_logic lab=TAP_WINDOW}
C {devices/lab_wire.sym} 520 910 0 0 {name=l103 sig_type=std_logic lab=TAP_WATCH}
C {devices/lab_pin.sym} 1090 930 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1090 1070 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1150 1000 0 0 {name=l106 sig_type=std_logic lab=WATCH_RC}
C {devices/lab_pin.sym} 2330 1050 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2330 1130 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2330 1210 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2330 1290 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2550 1290 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2550 1210 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2550 1130 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2550 1050 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2770 1050 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2770 1130 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2770 1210 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2770 1290 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3270 770 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3150 930 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3390 930 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3150 1070 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3390 1070 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 3150 1000 0 0 {name=l124 sig_type=std_logic lab=LOADF}
C {devices/lab_pin.sym} 3750 930 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3750 1070 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 3450 1000 0 0 {name=l127 sig_type=std_logic lab=DIFFF}
C {devices/lab_wire.sym} 3810 1000 0 0 {name=l128 sig_type=std_logic lab=GAINF}
C {devices/lab_pin.sym} 4010 930 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4010 1070 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 4070 1000 0 0 {name=l131 sig_type=std_logic lab=FIRE}
C {devices/lab_pin.sym} 4650 930 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 4710 1000 0 0 {name=l133 sig_type=std_logic lab=POWER_UP_RC}
C {devices/lab_pin.sym} 5470 1050 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5470 1130 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5470 1210 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5470 1290 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5690 1290 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5690 1210 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5690 1130 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5690 1050 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5910 1050 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5910 1130 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5910 1210 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5910 1290 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6130 1290 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6130 1210 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6790 930 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 6790 1070 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 6850 1000 0 0 {name=l150 sig_type=std_logic lab=POWER_UP_DONE}
C {devices/lab_pin.sym} 7210 930 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 7210 1070 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 7270 1000 0 0 {name=l153 sig_type=std_logic lab=POWER_UP}
C {devices/lab_pin.sym} 7770 690 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 7770 770 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 7770 850 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 7770 930 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 8010 930 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 7770 1070 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 7770 1150 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 8010 1070 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 8210 1070 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 8410 1070 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 8470 1000 0 0 {name=l164 sig_type=std_logic lab=KEYN}
C {devices/lab_pin.sym} 8730 930 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 8730 1070 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 8790 1000 0 0 {name=l167 sig_type=std_logic lab=KEYX}
C {devices/lab_pin.sym} 9030 930 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 9030 1070 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 9090 1000 0 0 {name=l170 sig_type=std_logic lab=KEYXB}
C {devices/lab_pin.sym} 9270 930 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 9270 1070 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 9330 1000 0 0 {name=l173 sig_type=std_logic lab=KEY}
C {devices/lab_pin.sym} 9570 930 0 1 {name=l174 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 9570 1070 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -500 620 0 0 {name=l176 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -500 1420 0 0 {name=l177 sig_type=std_logic lab=VSS}
T {inputs} 20 -240 0 0 0.3 0.3 {}
T {5/2 diode, 5 uA} 110 -80 0 0 0.2 0.2 {}
T {0.5/8 weak pull-up
into 0.4 pF, SYNC_D
falls 150 ns late} 750 -90 0 0 0.2 0.2 {}
T {0.4 pF} 810 140 0 0 0.2 0.2 {}
T {0.5/8 into 0.2 pF,
holds an undershoot
key 70 ns or more} 1370 -90 0 0 0.2 0.2 {}
T {0.2 pF} 1430 140 0 0 0.2 0.2 {}
T {trigger} 2040 -240 0 0 0.3 0.3 {}
T {trigger gate,
4/0.5 in series} 2530 -130 0 0 0.2 0.2 {}
T {2/0.5} 2130 250 0 0 0.2 0.2 {}
T {arming} 3160 -240 0 0 0.3 0.3 {}
T {window} 4680 -240 0 0 0.3 0.3 {}
T {4/0.5 preset
of 1 pF} 4770 -90 0 0 0.2 0.2 {}
T {22x22, about 1 pF} 4840 140 0 0 0.2 0.2 {}
T {3 x 300 um} 5040 270 0 0 0.2 0.2 {}
T {1/2 tail, 1 uA} 5550 -240 0 0 0.2 0.2 {}
T {4/1 pair} 5690 -120 0 0 0.2 0.2 {}
T {2/2 mirror} 5360 120 0 0 0.2 0.2 {}
T {1/2, 1 uA} 6030 -80 0 0 0.2 0.2 {}
T {4/2, twice
the load} 6030 90 0 0 0.2 0.2 {}
T {0.5/8 slow fall} 6525 130 0 0 0.2 0.2 {}
T {0.2 pF} 6670 140 0 0 0.2 0.2 {}
T {restart} 7320 -240 0 0 0.3 0.3 {}
T {0.5/16 slow fall} 7325 130 0 0 0.2 0.2 {}
T {0.4 pF} 7470 140 0 0 0.2 0.2 {}
T {CSYNC} 8820 -240 0 0 0.3 0.3 {}
T {10/4 for 100 fF} 9390 -80 0 0 0.2 0.2 {}
T {divider, 12 units of 300 um} -230 720 0 0 0.2 0.2 {}
T {tap filter} 610 700 0 0 0.2 0.2 {}
T {tap filter} 790 860 0 0 0.2 0.2 {}
T {watchdog} 1110 640 0 0 0.3 0.3 {}
T {10/0.5 preset
of 10 pF} 1200 910 0 0 0.2 0.2 {}
T {1/0.5, holds the
watchdog fired until
BIAS_GOOD} 1200 1090 0 0 0.2 0.2 {}
T {6 x 29x29, 10 pF} 1350 970 0 0 0.2 0.2 {}
T {12 x 300 um} 2370 970 0 0 0.2 0.2 {}
T {1/2 tail, 1 uA} 3380 760 0 0 0.2 0.2 {}
T {4/1 pair} 3520 880 0 0 0.2 0.2 {}
T {2/2 mirror} 3190 1120 0 0 0.2 0.2 {}
T {1/2, 1 uA} 3860 920 0 0 0.2 0.2 {}
T {4/2, twice
the load} 3860 1090 0 0 0.2 0.2 {}
T {0.6 pF} 4180 1140 0 0 0.2 0.2 {}
T {0.5/8 into 0.6 pF:
FIRE stays above 1.5 V for
33 ns (ff, -40 C, low C) to
49 ns (tt), so TRIG lasts until
ARMED falls after WIN has risen} 4340 1120 0 0 0.2 0.2 {}
T {power-up key} 4670 640 0 0 0.3 0.3 {}
T {1/0.5, holds the RC
at VDD until BIAS_GOOD} 4760 910 0 0 0.2 0.2 {}
T {3 x 29x29, 5 pF} 4850 970 0 0 0.2 0.2 {}
T {14 x 300 um} 5510 970 0 0 0.2 0.2 {}
T {RC of about 24 us. KEY is held from
BIAS_GOOD until it has discharged, so
that the CMFB sense has settled and the
keyed loop has set D. One window cannot
do both from a discharged pair. The RC
discharges toward VSS so that the DC
operating point finds the key released.} 6270 1060 0 0 0.2 0.2 {}
T {1/4 and 1/4, a long l limits
the current while the RC
crosses the threshold} 6900 900 0 0 0.2 0.2 {}
T {key gate and drivers} 7580 640 0 1 0.3 0.3 {}
T {key gate, 6/0.5 in series} 7580 680 0 1 0.2 0.2 {}
T {2/0.5} 7880 1170 0 0 0.2 0.2 {}
T {15/6 drivers} 9380 920 0 0 0.2 0.2 {}
