v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -3300 -1300 4100 -1300 {}
N -3300 500 4100 500 {}
N -3300 0 -3150 0 {}
N -3300 40 -3150 40 {}
N -3300 100 -3150 100 {}
N -3300 140 -3150 140 {}
N -3300 200 -3150 200 {}
N -1580 -1230 -1580 -1300 {}
N -1580 -1200 -1550 -1200 {}
N -1550 -1200 -1550 -1230 {}
N -1550 -1230 -1580 -1230 {}
N -1580 -1170 -1580 -1140 {}
N -1580 -1140 -1580 -1080 {}
N -1620 -1200 -1650 -1200 {}
N -1650 -1200 -1650 -1140 {}
N -1650 -1140 -1580 -1140 {}
N -1600 -1050 -1640 -1050 {}
N -3300 -950 -3150 -950 {}
N -3150 -950 -1580 -950 {}
N -1580 -950 -1580 -1020 {}
N -1180 -1230 -1180 -1300 {}
N -1180 -1200 -1150 -1200 {}
N -1150 -1200 -1150 -1230 {}
N -1150 -1230 -1180 -1230 {}
N -580 -1230 -580 -1300 {}
N -580 -1200 -550 -1200 {}
N -550 -1200 -550 -1230 {}
N -550 -1230 -580 -1230 {}
N 20 -1230 20 -1300 {}
N 20 -1200 50 -1200 {}
N 50 -1200 50 -1230 {}
N 50 -1230 20 -1230 {}
N 670 -1230 670 -1300 {}
N 670 -1200 700 -1200 {}
N 700 -1200 700 -1230 {}
N 700 -1230 670 -1230 {}
N 1370 -1230 1370 -1300 {}
N 1370 -1200 1340 -1200 {}
N 1340 -1200 1340 -1230 {}
N 1340 -1230 1370 -1230 {}
N 1670 -1230 1670 -1300 {}
N 1670 -1200 1700 -1200 {}
N 1700 -1200 1700 -1230 {}
N 1700 -1230 1670 -1230 {}
N 1970 -1230 1970 -1300 {}
N 1970 -1200 2000 -1200 {}
N 2000 -1200 2000 -1230 {}
N 2000 -1230 1970 -1230 {}
N -1620 -1200 -1620 -1260 {}
N -1220 -1200 -1220 -1260 {}
N -620 -1200 -620 -1260 {}
N -20 -1200 -20 -1260 {}
N 630 -1200 630 -1260 {}
N 1410 -1200 1410 -1260 {}
N 1630 -1200 1630 -1260 {}
N 1930 -1200 1930 -1260 {}
N -1620 -1260 -1220 -1260 {}
N -1220 -1260 -620 -1260 {}
N -620 -1260 -20 -1260 {}
N -20 -1260 630 -1260 {}
N 630 -1260 1410 -1260 {}
N 1410 -1260 1630 -1260 {}
N 1630 -1260 1930 -1260 {}
N -1180 -1170 -1180 -910 {}
N -1280 -880 -1280 -910 {}
N -1280 -910 -1180 -910 {}
N -1080 -880 -1080 -910 {}
N -1080 -910 -1180 -910 {}
N -1280 -850 -1250 -850 {}
N -1250 -850 -1250 -880 {}
N -1250 -880 -1280 -880 {}
N -1080 -850 -1110 -850 {}
N -1110 -850 -1110 -880 {}
N -1110 -880 -1080 -880 {}
N -1280 -820 -1280 -300 {}
N -1080 -820 -1080 -350 {}
N -580 -1170 -580 -910 {}
N -680 -880 -680 -910 {}
N -680 -910 -580 -910 {}
N -480 -880 -480 -910 {}
N -480 -910 -580 -910 {}
N -680 -850 -650 -850 {}
N -650 -850 -650 -880 {}
N -650 -880 -680 -880 {}
N -480 -850 -510 -850 {}
N -510 -850 -510 -880 {}
N -510 -880 -480 -880 {}
N -680 -820 -680 -350 {}
N -480 -820 -480 -300 {}
N 20 -1170 20 -910 {}
N -80 -880 -80 -910 {}
N -80 -910 20 -910 {}
N 120 -880 120 -910 {}
N 120 -910 20 -910 {}
N -80 -850 -50 -850 {}
N -50 -850 -50 -880 {}
N -50 -880 -80 -880 {}
N 120 -850 90 -850 {}
N 90 -850 90 -880 {}
N 90 -880 120 -880 {}
N -80 -820 -80 -300 {}
N 120 -820 120 -350 {}
N 670 -1170 670 -910 {}
N 570 -880 570 -910 {}
N 570 -910 670 -910 {}
N 770 -880 770 -910 {}
N 770 -910 670 -910 {}
N 570 -850 600 -850 {}
N 600 -850 600 -880 {}
N 600 -880 570 -880 {}
N 770 -850 740 -850 {}
N 740 -850 740 -880 {}
N 740 -880 770 -880 {}
N 570 -820 570 -350 {}
N 770 -820 770 -300 {}
N -1040 -850 -1000 -850 {}
N -440 -850 -400 -850 {}
N -120 -850 -160 -850 {}
N 160 -850 200 -850 {}
N 530 -850 490 -850 {}
N 810 -850 850 -850 {}
N -2880 -850 -2880 -880 {}
N -2880 -880 -2580 -880 {}
N -2580 -880 -2580 -850 {}
N -2880 -790 -2880 -760 {}
N -2880 -760 -2580 -760 {}
N -2580 -760 -2580 -790 {}
N -2880 -820 -2850 -820 {}
N -2580 -820 -2550 -820 {}
N -2920 -820 -2960 -820 {}
N -2620 -820 -2660 -820 {}
N -2280 -850 -2280 -880 {}
N -2280 -880 -1980 -880 {}
N -1980 -880 -1980 -850 {}
N -2280 -790 -2280 -760 {}
N -2280 -760 -1980 -760 {}
N -1980 -760 -1980 -790 {}
N -2280 -820 -2250 -820 {}
N -1980 -820 -1950 -820 {}
N -2320 -820 -2360 -820 {}
N -2020 -820 -2060 -820 {}
N -3300 -880 -2880 -880 {}
N -3300 -790 -3000 -790 {}
N -3000 -790 -3000 -910 {}
N -3000 -910 -2280 -910 {}
N -2280 -910 -2280 -880 {}
N -2580 -760 -2280 -760 {}
N -1980 -760 -1420 -760 {}
N -1420 -760 -1420 -850 {}
N -1420 -850 -1320 -850 {}
N -2880 -470 -2880 -500 {}
N -2880 -500 -2580 -500 {}
N -2580 -500 -2580 -470 {}
N -2880 -410 -2880 -380 {}
N -2880 -380 -2580 -380 {}
N -2580 -380 -2580 -410 {}
N -2880 -440 -2850 -440 {}
N -2580 -440 -2550 -440 {}
N -2920 -440 -2960 -440 {}
N -2620 -440 -2660 -440 {}
N -2280 -470 -2280 -500 {}
N -2280 -500 -1980 -500 {}
N -1980 -500 -1980 -470 {}
N -2280 -410 -2280 -380 {}
N -2280 -380 -1980 -380 {}
N -1980 -380 -1980 -410 {}
N -2280 -440 -2250 -440 {}
N -1980 -440 -1950 -440 {}
N -2320 -440 -2360 -440 {}
N -2020 -440 -2060 -440 {}
N -3300 -500 -2880 -500 {}
N -3300 -390 -3000 -390 {}
N -3000 -390 -3000 -530 {}
N -3000 -530 -2280 -530 {}
N -2280 -530 -2280 -500 {}
N -2580 -380 -2280 -380 {}
N -1980 -380 -780 -380 {}
N -780 -380 -780 -850 {}
N -780 -850 -720 -850 {}
N 1370 -1170 1370 -980 {}
N 1370 -920 1370 -650 {}
N 1370 -650 1370 -530 {}
N 1370 -470 1370 -350 {}
N 1370 -350 1370 -230 {}
N 1370 -170 1370 500 {}
N 1370 -950 1340 -950 {}
N 1370 -500 1340 -500 {}
N 1370 -200 1340 -200 {}
N 1970 -1170 1970 -980 {}
N 1970 -920 1970 -750 {}
N 1970 -750 1970 -530 {}
N 1970 -470 1970 -300 {}
N 1970 -300 1970 -230 {}
N 1970 -170 1970 500 {}
N 1970 -950 2000 -950 {}
N 1970 -500 2000 -500 {}
N 1970 -200 2000 -200 {}
N -1280 -300 -480 -300 {}
N -480 -300 -80 -300 {}
N -80 -300 770 -300 {}
N 770 -300 1970 -300 {}
N -1080 -350 -680 -350 {}
N -680 -350 120 -350 {}
N 120 -350 570 -350 {}
N 570 -350 1370 -350 {}
N 1410 -950 1650 -950 {}
N 1650 -950 1930 -950 {}
N 1410 -200 1650 -200 {}
N 1650 -200 1930 -200 {}
N 1670 -1170 1670 -500 {}
N 1670 -500 1670 -450 {}
N 1410 -500 1670 -500 {}
N 1670 -500 1930 -500 {}
N 1670 -390 1670 -320 {}
N 1670 -320 1670 -280 {}
N 1630 -250 1600 -250 {}
N 1600 -250 1600 -320 {}
N 1600 -320 1670 -320 {}
N 1670 -220 1670 -100 {}
N 1650 -420 1620 -420 {}
N 1670 -250 1700 -250 {}
N 1970 -750 2200 -750 {}
N 2200 -750 2350 -750 {}
N 2350 -750 2550 -750 {}
N 2550 -750 2760 -750 {}
N 2760 -750 4200 -750 {}
N 1370 -650 2200 -650 {}
N 2200 -650 2350 -650 {}
N 2350 -650 2550 -650 {}
N 2550 -650 2760 -650 {}
N 2760 -650 4200 -650 {}
N 2200 -820 2200 -750 {}
N 2200 -880 2200 -910 {}
N 2200 -580 2200 -650 {}
N 2200 -520 2200 -490 {}
N 2350 -820 2350 -750 {}
N 2350 -880 2350 -910 {}
N 2350 -580 2350 -650 {}
N 2350 -520 2350 -490 {}
N 2550 -820 2550 -750 {}
N 2550 -880 2550 -950 {}
N 2550 -1010 2550 -1040 {}
N 2530 -980 2500 -980 {}
N 2550 -580 2550 -650 {}
N 2550 -520 2550 -450 {}
N 2550 -390 2550 -360 {}
N 2530 -420 2500 -420 {}
N 2760 -1090 2760 -1120 {}
N 2760 -1120 3060 -1120 {}
N 3060 -1120 3060 -1090 {}
N 2760 -1030 2760 -1000 {}
N 2760 -1000 3060 -1000 {}
N 3060 -1000 3060 -1030 {}
N 2760 -1060 2790 -1060 {}
N 3060 -1060 3090 -1060 {}
N 2720 -1060 2680 -1060 {}
N 3020 -1060 2980 -1060 {}
N 2760 -1000 2760 -750 {}
N 3320 -1090 3320 -1120 {}
N 3320 -1120 3470 -1120 {}
N 3470 -1120 3620 -1120 {}
N 3620 -1120 3620 -1090 {}
N 3320 -1030 3320 -1000 {}
N 3320 -1000 3470 -1000 {}
N 3470 -1000 3620 -1000 {}
N 3620 -1000 3620 -1030 {}
N 3470 -1120 3470 -1000 {}
N 3320 -1060 3350 -1060 {}
N 3620 -1060 3650 -1060 {}
N 3280 -1060 3240 -1060 {}
N 3580 -1060 3540 -1060 {}
N 3060 -1120 3320 -1120 {}
N 3620 -1120 3780 -1120 {}
N 3780 -1120 3960 -1120 {}
N 3960 -1120 4020 -1120 {}
N 3780 -1060 3780 -1030 {}
N 3960 -1060 3960 -1030 {}
N 2760 -370 2760 -400 {}
N 2760 -400 3060 -400 {}
N 3060 -400 3060 -370 {}
N 2760 -310 2760 -280 {}
N 2760 -280 3060 -280 {}
N 3060 -280 3060 -310 {}
N 2760 -340 2790 -340 {}
N 3060 -340 3090 -340 {}
N 2720 -340 2680 -340 {}
N 3020 -340 2980 -340 {}
N 2760 -400 2760 -650 {}
N 3320 -370 3320 -400 {}
N 3320 -400 3470 -400 {}
N 3470 -400 3620 -400 {}
N 3620 -400 3620 -370 {}
N 3320 -310 3320 -280 {}
N 3320 -280 3470 -280 {}
N 3470 -280 3620 -280 {}
N 3620 -280 3620 -310 {}
N 3470 -400 3470 -280 {}
N 3320 -340 3350 -340 {}
N 3620 -340 3650 -340 {}
N 3280 -340 3240 -340 {}
N 3580 -340 3540 -340 {}
N 3060 -280 3320 -280 {}
N 3620 -280 3780 -280 {}
N 3780 -280 3960 -280 {}
N 3960 -280 4020 -280 {}
N 3780 -220 3780 -190 {}
N 3960 -220 3960 -190 {}
C {devices/opin.sym} 4200 -750 0 0 {name=p1 lab=OAP}
C {devices/opin.sym} 4200 -650 0 0 {name=p2 lab=OAN}
C {devices/ipin.sym} -3300 -880 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -3300 -500 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -3300 -790 0 0 {name=p5 lab=VTP}
C {devices/ipin.sym} -3300 -390 0 0 {name=p6 lab=VTN}
C {devices/ipin.sym} -3300 200 0 0 {name=p7 lab=CMC}
C {devices/ipin.sym} -3300 0 0 0 {name=p8 lab=AZ}
C {devices/ipin.sym} -3300 40 0 0 {name=p9 lab=AZB}
C {devices/ipin.sym} -3300 100 0 0 {name=p10 lab=AZI}
C {devices/ipin.sym} -3300 140 0 0 {name=p11 lab=AZIB}
C {devices/iopin.sym} -3300 -950 0 0 {name=p12 lab=IBIAS}
C {devices/iopin.sym} -3300 -1300 0 0 {name=p13 lab=VDD}
C {devices/iopin.sym} -3300 500 0 0 {name=p14 lab=VSS}
C {devices/lab_pin.sym} -3150 0 0 1 {name=l1 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} -3150 40 0 1 {name=l2 sig_type=std_logic lab=AZB}
C {devices/lab_pin.sym} -3150 100 0 1 {name=l3 sig_type=std_logic lab=AZI}
C {devices/lab_pin.sym} -3150 140 0 1 {name=l4 sig_type=std_logic lab=AZIB}
C {devices/lab_pin.sym} -3150 200 0 1 {name=l5 sig_type=std_logic lab=CMC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1600 -1200 0 0 {name=MREF W=16 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} -1580 -1050 0 0 {name=RP W=0.35 L=125 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1640 -1050 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1200 -1200 0 0 {name=MTA W=40 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -600 -1200 0 0 {name=MTB W=40 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1200 0 0 {name=MTXP W=5 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 650 -1200 0 0 {name=MTXN W=5 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1390 -1200 0 1 {name=MUN W=130 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1650 -1200 0 0 {name=MBN W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1950 -1200 0 0 {name=MUP W=130 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1300 -850 0 0 {name=MA1 W=160 L=2.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1060 -850 0 1 {name=MA2 W=160 L=2.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -700 -850 0 0 {name=MB1 W=160 L=2.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -460 -850 0 1 {name=MB2 W=160 L=2.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -850 0 0 {name=MXP1 W=32 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 -850 0 1 {name=MXP2 W=32 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 550 -850 0 0 {name=MXN1 W=32 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 790 -850 0 1 {name=MXN2 W=32 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -1000 -850 0 1 {name=l7 sig_type=std_logic lab=VTP}
C {devices/lab_pin.sym} -400 -850 0 1 {name=l8 sig_type=std_logic lab=VTN}
C {devices/lab_pin.sym} -160 -850 0 0 {name=l9 sig_type=std_logic lab=CAZP}
C {devices/lab_pin.sym} 200 -850 0 1 {name=l10 sig_type=std_logic lab=VTP}
C {devices/lab_pin.sym} 490 -850 0 0 {name=l11 sig_type=std_logic lab=CAZN}
C {devices/lab_pin.sym} 850 -850 0 1 {name=l12 sig_type=std_logic lab=VTN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -2900 -820 0 0 {name=MNIP W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -2600 -820 0 0 {name=MPIP W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -2850 -820 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -2550 -820 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -2960 -820 0 0 {name=l15 sig_type=std_logic lab=AZIB}
C {devices/lab_pin.sym} -2660 -820 0 0 {name=l16 sig_type=std_logic lab=AZI}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -2300 -820 0 0 {name=MNRP W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -2000 -820 0 0 {name=MPRP W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -2250 -820 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1950 -820 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -2360 -820 0 0 {name=l19 sig_type=std_logic lab=AZI}
C {devices/lab_pin.sym} -2060 -820 0 0 {name=l20 sig_type=std_logic lab=AZIB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -2900 -440 0 0 {name=MNIN W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -2600 -440 0 0 {name=MPIN W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -2850 -440 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -2550 -440 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -2960 -440 0 0 {name=l23 sig_type=std_logic lab=AZIB}
C {devices/lab_pin.sym} -2660 -440 0 0 {name=l24 sig_type=std_logic lab=AZI}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -2300 -440 0 0 {name=MNRN W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -2000 -440 0 0 {name=MPRN W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -2250 -440 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1950 -440 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -2360 -440 0 0 {name=l27 sig_type=std_logic lab=AZI}
C {devices/lab_pin.sym} -2060 -440 0 0 {name=l28 sig_type=std_logic lab=AZIB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1390 -950 0 1 {name=MKN W=64 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1390 -500 0 1 {name=MCN W=100 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1390 -200 0 1 {name=MSN W=50 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1950 -950 0 0 {name=MKP W=64 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1950 -500 0 0 {name=MCP W=100 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1950 -200 0 0 {name=MSP W=50 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -950 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 -500 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 -200 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 -950 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2000 -500 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 -200 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1650 -950 0 0 {name=l35 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -3150 -950 0 0 {name=l36 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1650 -200 0 0 {name=l37 sig_type=std_logic lab=CMC}
C {sky130_fd_pr/res_high_po_0p35.sym} 1670 -420 0 0 {name=RN W=0.35 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1650 -250 0 0 {name=MRS W=1.95 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1670 -100 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -420 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 -250 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -850 2 0 {name=COP1 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -910 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -550 0 0 {name=CON1 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -490 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2350 -850 2 0 {name=COP2 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2350 -910 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2350 -550 0 0 {name=CON2 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2350 -490 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2550 -850 0 0 {name=CCP model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 2550 -980 0 0 {name=RZP W=0.35 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2550 -1040 0 0 {name=l45 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 2500 -980 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2550 -550 2 0 {name=CCN model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 2550 -420 0 0 {name=RZN W=0.35 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2550 -360 0 0 {name=l47 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 2500 -420 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2740 -1060 0 0 {name=MNZP W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3040 -1060 0 0 {name=MPZP W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2790 -1060 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3090 -1060 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2680 -1060 0 0 {name=l51 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 2980 -1060 0 0 {name=l52 sig_type=std_logic lab=AZB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 -1060 0 0 {name=MNDZP W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 -1060 0 0 {name=MPDZP W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3350 -1060 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3650 -1060 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3240 -1060 0 0 {name=l55 sig_type=std_logic lab=AZB}
C {devices/lab_pin.sym} 3540 -1060 0 0 {name=l56 sig_type=std_logic lab=AZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3780 -1090 0 0 {name=CAZP1 model=cap_mim_m3_1 W=22.36 L=22.36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3780 -1030 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3960 -1090 0 0 {name=CAZP2 model=cap_mim_m3_1 W=22.36 L=22.36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3960 -1030 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4020 -1120 0 1 {name=l59 sig_type=std_logic lab=CAZP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2740 -340 0 0 {name=MNZN W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3040 -340 0 0 {name=MPZN W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2790 -340 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3090 -340 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2680 -340 0 0 {name=l62 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 2980 -340 0 0 {name=l63 sig_type=std_logic lab=AZB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 -340 0 0 {name=MNDZN W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 -340 0 0 {name=MPDZN W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3350 -340 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3650 -340 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3240 -340 0 0 {name=l66 sig_type=std_logic lab=AZB}
C {devices/lab_pin.sym} 3540 -340 0 0 {name=l67 sig_type=std_logic lab=AZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3780 -250 0 0 {name=CAZN1 model=cap_mim_m3_1 W=22.36 L=22.36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3780 -190 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3960 -250 0 0 {name=CAZN2 model=cap_mim_m3_1 W=22.36 L=22.36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3960 -190 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4020 -280 0 1 {name=l70 sig_type=std_logic lab=CAZN}
T {5 uA diode} -1540 -1230 0 0 0.25 0.25 {}
T {0.62 V step for the
PMOS cascodes, I R} -1540 -1060 0 0 0.25 0.25 {}
T {tail A, 12.4 uA} -1130 -1230 0 0 0.25 0.25 {}
T {tail B, 12.4 uA} -530 -1230 0 0 0.25 0.25 {}
T {1.6 uA, an eighth
of a main tail} 70 -1230 0 0 0.25 0.25 {}
T {1.6 uA} 720 -1230 0 0 0.25 0.25 {}
T {18 uA, 130/8 for
matching and slew} 1460 -1230 0 0 0.25 0.25 {}
T {1.4 uA} 1720 -1230 0 0 0.25 0.25 {}
T {18 uA, 130/8 for matching and slew} 2020 -1230 0 0 0.25 0.25 {}
T {160/2.5, weak inversion,
area for matching} -1330 -800 0 0 0.25 0.25 {}
T {32/4, gm/8 of a main pair at
its density; its offset is
stored with the rest} -130 -800 0 0 0.25 0.25 {}
T {pair A, OAP against VTP} -1330 -1010 0 0 0.25 0.25 {}
T {pair B, OAN against VTN} -730 -1010 0 0 0.25 0.25 {}
T {auxiliary pair P, C_AZP against VTP} -130 -1010 0 0 0.25 0.25 {}
T {auxiliary pair N, C_AZN against VTN} 520 -1010 0 0 0.25 0.25 {}
T {feedback gate of pair A: INP, or VTP while AZI is high;
2/0.5 and 4/0.5 keep Ron x gate far above the unkeyed crossover} -2930 -1000 0 0 0.25 0.25 {}
T {the same for pair B: INN, or VTN while AZI is high} -2930 -610 0 0 0.25 0.25 {}
T {64/4 cascode} 1430 -880 0 0 0.25 0.25 {}
T {64/4 cascode} 1990 -880 0 0 0.25 0.25 {}
T {100/2 cascode,
low vdsat, L for
output resistance} 1430 -540 0 0 0.25 0.25 {}
T {100/2 cascode} 1990 -540 0 0 0.25 0.25 {}
T {50/4 sink, gm for the
CM loop, low vdsat} 1430 -170 0 0 0.25 0.25 {}
T {50/4 sink} 1990 -170 0 0 0.25 0.25 {}
T {fixed step of 0.49 V, I R} 1700 -620 0 0 0.25 0.25 {}
T {replica of the sinks at
their current density,
so the sink vds is
vdsat plus the step} 1700 -170 0 0 0.25 0.25 {}
T {3 pF fixed load,
2 x 27.24 um} 2180 -1000 0 0 0.25 0.25 {}
T {0.75 pF Miller to the sinks,
100 k lead, zero near
the keyed CM pole} 2300 -1280 0 0 0.25 0.25 {}
T {same for OAN} 2580 -300 0 0 0.25 0.25 {}
T {C_AZ, 2 x 22.36 um MIM, about 2 pF, top plate on the auxiliary gate} 2900 -1280 0 0 0.25 0.25 {}
T {1/0.5 and 2/0.5 sample gate with half-size dummies driven by the complements} 2900 -1240 0 0 0.25 0.25 {}
T {Matching: MA1, MA2, MB1 and MB2 as one common-centroid array on the axis between the P and N sides; MXP1, MXP2, MXN1 and MXN2 as common-centroid quads on the same axis;
CAZP1, CAZP2 and CAZN1, CAZN2 as MIM units mirrored about that axis, like the sample gates; MUP with MUN, MSP with MSN, MCP with MCN and MKP with MKN mirrored pairs; MRS beside the sinks, in their orientation.} -3250 280 0 0 0.3 0.3 {}
