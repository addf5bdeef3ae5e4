v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1600 -900 1800 -900 {}
N -1600 300 1800 300 {}
N -1300 -840 -1300 -900 {}
N -1300 -810 -1270 -810 {}
N -1270 -810 -1270 -840 {}
N -1270 -840 -1300 -840 {}
N -880 -840 -880 -900 {}
N -880 -810 -850 -810 {}
N -850 -810 -850 -840 {}
N -850 -840 -880 -840 {}
N -400 -840 -400 -900 {}
N -400 -810 -370 -810 {}
N -370 -810 -370 -840 {}
N -370 -840 -400 -840 {}
N -1600 -480 -1040 -480 {}
N -1600 -380 -680 -380 {}
N -680 -380 -680 -480 {}
N -680 -480 -720 -480 {}
N -1600 -340 -600 -340 {}
N -600 -340 -600 -480 {}
N -600 -480 -560 -480 {}
N -1600 -300 -200 -300 {}
N -200 -300 -200 -480 {}
N -200 -480 -240 -480 {}
N 100 -840 100 -900 {}
N 100 -810 70 -810 {}
N 70 -810 70 -840 {}
N 70 -840 100 -840 {}
N 100 -650 70 -650 {}
N 100 -300 70 -300 {}
N 100 0 70 0 {}
N 70 0 70 30 {}
N 70 30 100 30 {}
N 100 30 100 300 {}
N 700 -840 700 -900 {}
N 700 -810 730 -810 {}
N 730 -810 730 -840 {}
N 730 -840 700 -840 {}
N 700 -650 730 -650 {}
N 700 -300 730 -300 {}
N 700 0 730 0 {}
N 730 0 730 30 {}
N 730 30 700 30 {}
N 700 30 700 300 {}
N 100 -620 100 -380 {}
N 100 -380 100 -330 {}
N 700 -620 700 -600 {}
N 700 -600 700 -330 {}
N 400 -840 400 -900 {}
N 400 -810 430 -810 {}
N 430 -810 430 -840 {}
N 430 -840 400 -840 {}
N 400 -280 430 -280 {}
N -1600 -690 -1300 -690 {}
N -1300 -690 140 -690 {}
N 140 -690 660 -690 {}
N 140 -650 140 -690 {}
N 660 -650 660 -690 {}
N -1600 140 140 140 {}
N 140 140 660 140 {}
N 660 140 1750 140 {}
N 140 0 140 140 {}
N 660 0 660 140 {}
N 700 -600 1900 -600 {}
N 100 -380 1900 -380 {}
N 1750 140 1750 -260 {}
N 1750 -260 1750 -720 {}
N 1400 -260 1750 -260 {}
N 1400 -720 1750 -720 {}
N -1340 -810 -1340 -870 {}
N -1340 -810 -1340 -760 {}
N -1340 -760 -1300 -760 {}
N -1300 -780 -1300 -750 {}
N -920 -810 -920 -870 {}
N -440 -810 -440 -870 {}
N 140 -810 140 -870 {}
N 660 -810 660 -870 {}
N 360 -810 360 -870 {}
N -1340 -870 -920 -870 {}
N -920 -870 -440 -870 {}
N -440 -870 140 -870 {}
N 140 -870 360 -870 {}
N 360 -870 660 -870 {}
N -880 -780 -880 -560 {}
N -1000 -560 -880 -560 {}
N -880 -560 -760 -560 {}
N -1000 -510 -1000 -560 {}
N -760 -510 -760 -560 {}
N -1000 -480 -970 -480 {}
N -970 -480 -970 -510 {}
N -970 -510 -1000 -510 {}
N -760 -480 -790 -480 {}
N -790 -480 -790 -510 {}
N -790 -510 -760 -510 {}
N -400 -780 -400 -560 {}
N -520 -560 -400 -560 {}
N -400 -560 -280 -560 {}
N -520 -510 -520 -560 {}
N -280 -510 -280 -560 {}
N -520 -480 -490 -480 {}
N -490 -480 -490 -510 {}
N -490 -510 -520 -510 {}
N -280 -480 -310 -480 {}
N -310 -480 -310 -510 {}
N -310 -510 -280 -510 {}
N 100 -780 100 -680 {}
N 700 -780 700 -680 {}
N 100 -270 100 -160 {}
N 100 -160 100 -30 {}
N -1000 -450 -1000 -160 {}
N -1000 -160 -520 -160 {}
N -520 -450 -520 -160 {}
N -520 -160 100 -160 {}
N 700 -270 700 -60 {}
N 700 -60 700 -30 {}
N -760 -450 -760 -60 {}
N -760 -60 -280 -60 {}
N -280 -450 -280 -60 {}
N -280 -60 700 -60 {}
N 400 -780 400 -360 {}
N 400 -360 400 -310 {}
N 360 -280 360 -340 {}
N 360 -340 400 -340 {}
N 140 -360 400 -360 {}
N 400 -360 660 -360 {}
N 140 -300 140 -360 {}
N 660 -300 660 -360 {}
N 400 -250 400 -220 {}
C {devices/opin.sym} 1900 -600 0 0 {name=p1 lab=OAP}
C {devices/opin.sym} 1900 -380 0 0 {name=p2 lab=OAN}
C {devices/ipin.sym} -1600 -380 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -1600 -340 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -1600 -480 0 0 {name=p5 lab=VTP}
C {devices/ipin.sym} -1600 -300 0 0 {name=p6 lab=VTN}
C {devices/ipin.sym} -1600 140 0 0 {name=p7 lab=CMC}
C {devices/iopin.sym} -1600 -690 0 0 {name=p8 lab=IBIAS}
C {devices/iopin.sym} -1600 -900 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -1600 300 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1320 -810 0 0 {name=MREF W=16 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} -1300 -720 0 0 {name=RP W=0.35 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 -810 0 0 {name=MBN W=8 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 -810 0 1 {name=MUN W=130 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -900 -810 0 0 {name=MTA W=44.8 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -420 -810 0 0 {name=MTB W=44.8 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 -810 0 0 {name=MUP W=130 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1020 -480 0 0 {name=MA2 W=160 L=2.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -740 -480 0 1 {name=MA1 W=160 L=2.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -540 -480 0 0 {name=MB1 W=160 L=2.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -260 -480 0 1 {name=MB2 W=160 L=2.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 -650 0 1 {name=MKN W=64 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 -300 0 1 {name=MCN W=50 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 0 0 1 {name=MSN W=50 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 -650 0 0 {name=MKP W=64 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 -300 0 0 {name=MCP W=50 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 0 0 0 {name=MSP W=50 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 -280 0 0 {name=MDN W=8.8 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -190 0 0 {name=RN W=0.35 L=125 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 -570 0 0 {name=COP1 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 -570 0 0 {name=COP2 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -630 0 0 {name=CCP model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -690 0 0 {name=RZP W=0.35 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 -350 0 0 {name=CON1 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 -350 0 0 {name=CON2 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -350 2 0 {name=CCN model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -290 2 0 {name=RZN W=0.35 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1320 -720 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 70 -650 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 70 -300 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 730 -650 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 730 -300 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 430 -280 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -190 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -160 3 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 950 -540 3 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1150 -540 3 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 950 -320 3 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1150 -320 3 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 -690 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -290 2 0 {name=l14 sig_type=std_logic lab=VSS}
T {5 uA diode} -1190 -820 0 0 0.25 0.25 {}
T {0.5 V cascode shift} -1190 -730 0 0 0.25 0.25 {}
T {tail A, 14 uA} -770 -820 0 0 0.25 0.25 {}
T {tail B, 14 uA} -290 -820 0 0 0.25 0.25 {}
T {160/2.5, weak inversion,
area for matching} -1060 -440 0 1 0.25 0.25 {}
T {19 uA, 130/8 for
matching and slew} -40 -820 0 1 0.25 0.25 {}
T {19 uA, 130/8 for matching and slew} 810 -820 0 0 0.25 0.25 {}
T {64/4 cascode} -40 -660 0 1 0.25 0.25 {}
T {64/4 cascode} 810 -660 0 0 0.25 0.25 {}
T {50/2 cascode, L for
output resistance} -40 -310 0 1 0.25 0.25 {}
T {50/2 cascode} 810 -310 0 0 0.25 0.25 {}
T {50/4 sink, gm for the
CM loop, low vdsat} -40 -10 0 1 0.25 0.25 {}
T {50/4 sink} 810 -10 0 0 0.25 0.25 {}
T {2.5 uA} 510 -820 0 0 0.25 0.25 {}
T {density of
the cascodes} 510 -290 0 0 0.25 0.25 {}
T {I R sets
the sink vds} 510 -200 0 0 0.25 0.25 {}
T {3 pF fixed load, 2 x 27.24 um} 930 -650 0 0 0.25 0.25 {}
T {0.75 pF Miller
to the sinks} 1530 -645 0 0 0.25 0.25 {}
T {100 k lead, zero near
the keyed CM pole} 1530 -710 0 0 0.25 0.25 {}
T {same for OAN} 1530 -310 0 0 0.25 0.25 {}
