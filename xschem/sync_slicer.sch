v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -400 0 0 {name=p1 lab=FP}
C {devices/ipin.sym} 0 -360 0 0 {name=p2 lab=FN}
C {devices/ipin.sym} 0 -320 0 0 {name=p3 lab=VTP}
C {devices/ipin.sym} 0 -280 0 0 {name=p4 lab=VTN}
C {devices/opin.sym} 0 -240 0 0 {name=p5 lab=SYNC}
C {devices/iopin.sym} 0 -200 0 0 {name=p6 lab=IBIAS}
C {devices/iopin.sym} 0 -160 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} 0 -120 0 0 {name=p8 lab=VSS}
T {bias termination} 140 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 400 0 0 {name=MB W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} 380 400 0 1 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 420 370 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 420 400 0 1 {name=l4 lab=VDD}
T {5 uA diode, W/L 2} 340 450 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 400 0 0 {name=Cw_IBIAS m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 370 0 1 {name=l5 lab=IBIAS}
C {devices/lab_pin.sym} 600 430 0 1 {name=l6 lab=VSS}
T {degenerated input pairs} 740 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 400 0 0 {name=MT1 W=15 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l7 lab=S1A}
C {devices/lab_pin.sym} 980 400 0 1 {name=l8 lab=IBIAS}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l10 lab=VDD}
T {tail, about 2 uA, long l for match} 940 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 400 0 0 {name=MT2 W=15 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l11 lab=S1B}
C {devices/lab_pin.sym} 1180 400 0 1 {name=l12 lab=IBIAS}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 400 0 0 {name=MT3 W=15 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l15 lab=S2A}
C {devices/lab_pin.sym} 1380 400 0 1 {name=l16 lab=IBIAS}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 400 0 0 {name=MT4 W=15 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l19 lab=S2B}
C {devices/lab_pin.sym} 1580 400 0 1 {name=l20 lab=IBIAS}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 400 0 0 {name=RD1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 370 0 1 {name=l23 lab=S1A}
C {devices/lab_pin.sym} 1800 430 0 1 {name=l24 lab=S1B}
C {devices/lab_pin.sym} 1780 400 0 1 {name=l25 lab=VSS}
T {degeneration, sets gm and range} 1740 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 400 0 0 {name=RD2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 370 0 1 {name=l26 lab=S2A}
C {devices/lab_pin.sym} 2000 430 0 1 {name=l27 lab=S2B}
C {devices/lab_pin.sym} 1980 400 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 700 0 0 {name=M1 W=12 L=2.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 730 0 1 {name=l29 lab=X}
C {devices/lab_pin.sym} 180 700 0 1 {name=l30 lab=FP}
C {devices/lab_pin.sym} 220 670 0 1 {name=l31 lab=S1A}
C {devices/lab_pin.sym} 220 700 0 1 {name=l32 lab=VDD}
T {two fingers, 30 um2 for match, bodies on VDD for low kickback} 140 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 700 0 0 {name=M2 W=12 L=2.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 730 0 1 {name=l33 lab=A}
C {devices/lab_pin.sym} 380 700 0 1 {name=l34 lab=SP}
C {devices/lab_pin.sym} 420 670 0 1 {name=l35 lab=S1B}
C {devices/lab_pin.sym} 420 700 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 700 0 0 {name=M3 W=12 L=2.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 730 0 1 {name=l37 lab=A}
C {devices/lab_pin.sym} 580 700 0 1 {name=l38 lab=FN}
C {devices/lab_pin.sym} 620 670 0 1 {name=l39 lab=S2A}
C {devices/lab_pin.sym} 620 700 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 700 0 0 {name=M4 W=12 L=2.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 730 0 1 {name=l41 lab=X}
C {devices/lab_pin.sym} 780 700 0 1 {name=l42 lab=SN}
C {devices/lab_pin.sym} 820 670 0 1 {name=l43 lab=S2B}
C {devices/lab_pin.sym} 820 700 0 1 {name=l44 lab=VDD}
C {devices/capa.sym} 1000 700 0 0 {name=Cw_S1A m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 670 0 1 {name=l45 lab=S1A}
C {devices/lab_pin.sym} 1000 730 0 1 {name=l46 lab=VSS}
C {devices/capa.sym} 1200 700 0 0 {name=Cw_S1B m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 670 0 1 {name=l47 lab=S1B}
C {devices/lab_pin.sym} 1200 730 0 1 {name=l48 lab=VSS}
C {devices/capa.sym} 1400 700 0 0 {name=Cw_S2A m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 670 0 1 {name=l49 lab=S2A}
C {devices/lab_pin.sym} 1400 730 0 1 {name=l50 lab=VSS}
C {devices/capa.sym} 1600 700 0 0 {name=Cw_S2B m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 670 0 1 {name=l51 lab=S2B}
C {devices/lab_pin.sym} 1600 730 0 1 {name=l52 lab=VSS}
T {mirror load} 1740 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 700 0 0 {name=MN1 W=6 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 670 0 1 {name=l53 lab=A}
C {devices/lab_pin.sym} 1980 700 0 1 {name=l54 lab=A}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l55 lab=A2}
C {devices/lab_pin.sym} 2020 700 0 1 {name=l56 lab=VSS}
T {long l for mirror match} 1940 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1000 0 0 {name=MN2 W=6 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 1 {name=l57 lab=X}
C {devices/lab_pin.sym} 180 1000 0 1 {name=l58 lab=A}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l59 lab=X2}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l60 lab=VSS}
C {devices/capa.sym} 400 1000 0 0 {name=Cw_A m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 970 0 1 {name=l61 lab=A}
C {devices/lab_pin.sym} 400 1030 0 1 {name=l62 lab=VSS}
C {devices/capa.sym} 600 1000 0 0 {name=Cw_X m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 970 0 1 {name=l63 lab=X}
C {devices/lab_pin.sym} 600 1030 0 1 {name=l64 lab=VSS}
T {hysteresis current, switched by OUT1} 740 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1000 0 0 {name=MH1 W=0.5 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l65 lab=H}
C {devices/lab_pin.sym} 980 1000 0 1 {name=l66 lab=IBIAS}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l68 lab=VDD}
T {small source sets hysteresis} 940 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1000 0 0 {name=MH2 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l69 lab=X}
C {devices/lab_pin.sym} 1180 1000 0 1 {name=l70 lab=OUT1}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l71 lab=H}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l72 lab=VDD}
T {switch} 1140 1050 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 1000 0 0 {name=Cw_H m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 970 0 1 {name=l73 lab=H}
C {devices/lab_pin.sym} 1400 1030 0 1 {name=l74 lab=VSS}
T {second stage and output} 1540 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1000 0 0 {name=MN3 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l75 lab=OUT1}
C {devices/lab_pin.sym} 1780 1000 0 1 {name=l76 lab=X}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l78 lab=VSS}
T {sets the trip level on X} 1740 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1000 0 0 {name=MP3 W=1.2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l79 lab=OUT1}
C {devices/lab_pin.sym} 1980 1000 0 1 {name=l80 lab=IBIAS}
C {devices/lab_pin.sym} 2020 970 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=l82 lab=VDD}
T {load, half of MN3 at balance} 1940 1050 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1300 0 0 {name=Cw_OUT1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1270 0 1 {name=l83 lab=OUT1}
C {devices/lab_pin.sym} 200 1330 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1300 0 0 {name=MP4 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 1330 0 1 {name=l85 lab=SYNC}
C {devices/lab_pin.sym} 380 1300 0 1 {name=l86 lab=OUT1}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 420 1300 0 1 {name=l88 lab=VDD}
T {output inverter} 340 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1300 0 0 {name=MN4 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l89 lab=SYNC}
C {devices/lab_pin.sym} 580 1300 0 1 {name=l90 lab=OUT1}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l92 lab=VSS}
T {slice divider, 23 units of 200 k, taps at 3 and 20} 740 1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1300 0 0 {name=RS1 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1270 0 1 {name=l93 lab=VTP}
C {devices/lab_pin.sym} 1000 1330 0 1 {name=l94 lab=T1}
C {devices/lab_pin.sym} 980 1300 0 1 {name=l95 lab=VSS}
T {divider unit} 940 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1300 0 0 {name=RS2 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1270 0 1 {name=l96 lab=T1}
C {devices/lab_pin.sym} 1200 1330 0 1 {name=l97 lab=T2}
C {devices/lab_pin.sym} 1180 1300 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 1300 0 0 {name=RS3 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1270 0 1 {name=l99 lab=T2}
C {devices/lab_pin.sym} 1400 1330 0 1 {name=l100 lab=SP}
C {devices/lab_pin.sym} 1380 1300 0 1 {name=l101 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 1300 0 0 {name=RS4 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1270 0 1 {name=l102 lab=SP}
C {devices/lab_pin.sym} 1600 1330 0 1 {name=l103 lab=T4}
C {devices/lab_pin.sym} 1580 1300 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1300 0 0 {name=RS5 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1270 0 1 {name=l105 lab=T4}
C {devices/lab_pin.sym} 1800 1330 0 1 {name=l106 lab=T5}
C {devices/lab_pin.sym} 1780 1300 0 1 {name=l107 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 1300 0 0 {name=RS6 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1270 0 1 {name=l108 lab=T5}
C {devices/lab_pin.sym} 2000 1330 0 1 {name=l109 lab=T6}
C {devices/lab_pin.sym} 1980 1300 0 1 {name=l110 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1600 0 0 {name=RS7 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1570 0 1 {name=l111 lab=T6}
C {devices/lab_pin.sym} 200 1630 0 1 {name=l112 lab=T7}
C {devices/lab_pin.sym} 180 1600 0 1 {name=l113 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1600 0 0 {name=RS8 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1570 0 1 {name=l114 lab=T7}
C {devices/lab_pin.sym} 400 1630 0 1 {name=l115 lab=T8}
C {devices/lab_pin.sym} 380 1600 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1600 0 0 {name=RS9 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1570 0 1 {name=l117 lab=T8}
C {devices/lab_pin.sym} 600 1630 0 1 {name=l118 lab=T9}
C {devices/lab_pin.sym} 580 1600 0 1 {name=l119 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1600 0 0 {name=RS10 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1570 0 1 {name=l120 lab=T9}
C {devices/lab_pin.sym} 800 1630 0 1 {name=l121 lab=T10}
C {devices/lab_pin.sym} 780 1600 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1600 0 0 {name=RS11 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1570 0 1 {name=l123 lab=T10}
C {devices/lab_pin.sym} 1000 1630 0 1 {name=l124 lab=T11}
C {devices/lab_pin.sym} 980 1600 0 1 {name=l125 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1600 0 0 {name=RS12 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1570 0 1 {name=l126 lab=T11}
C {devices/lab_pin.sym} 1200 1630 0 1 {name=l127 lab=T12}
C {devices/lab_pin.sym} 1180 1600 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 1600 0 0 {name=RS13 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1570 0 1 {name=l129 lab=T12}
C {devices/lab_pin.sym} 1400 1630 0 1 {name=l130 lab=T13}
C {devices/lab_pin.sym} 1380 1600 0 1 {name=l131 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 1600 0 0 {name=RS14 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1570 0 1 {name=l132 lab=T13}
C {devices/lab_pin.sym} 1600 1630 0 1 {name=l133 lab=T14}
C {devices/lab_pin.sym} 1580 1600 0 1 {name=l134 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1600 0 0 {name=RS15 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1570 0 1 {name=l135 lab=T14}
C {devices/lab_pin.sym} 1800 1630 0 1 {name=l136 lab=T15}
C {devices/lab_pin.sym} 1780 1600 0 1 {name=l137 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 1600 0 0 {name=RS16 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1570 0 1 {name=l138 lab=T15}
C {devices/lab_pin.sym} 2000 1630 0 1 {name=l139 lab=T16}
C {devices/lab_pin.sym} 1980 1600 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1900 0 0 {name=RS17 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1870 0 1 {name=l141 lab=T16}
C {devices/lab_pin.sym} 200 1930 0 1 {name=l142 lab=T17}
C {devices/lab_pin.sym} 180 1900 0 1 {name=l143 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1900 0 0 {name=RS18 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1870 0 1 {name=l144 lab=T17}
C {devices/lab_pin.sym} 400 1930 0 1 {name=l145 lab=T18}
C {devices/lab_pin.sym} 380 1900 0 1 {name=l146 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1900 0 0 {name=RS19 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1870 0 1 {name=l147 lab=T18}
C {devices/lab_pin.sym} 600 1930 0 1 {name=l148 lab=T19}
C {devices/lab_pin.sym} 580 1900 0 1 {name=l149 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1900 0 0 {name=RS20 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1870 0 1 {name=l150 lab=T19}
C {devices/lab_pin.sym} 800 1930 0 1 {name=l151 lab=SN}
C {devices/lab_pin.sym} 780 1900 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1900 0 0 {name=RS21 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1870 0 1 {name=l153 lab=SN}
C {devices/lab_pin.sym} 1000 1930 0 1 {name=l154 lab=T21}
C {devices/lab_pin.sym} 980 1900 0 1 {name=l155 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1900 0 0 {name=RS22 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1870 0 1 {name=l156 lab=T21}
C {devices/lab_pin.sym} 1200 1930 0 1 {name=l157 lab=T22}
C {devices/lab_pin.sym} 1180 1900 0 1 {name=l158 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 1900 0 0 {name=RS23 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1870 0 1 {name=l159 lab=T22}
C {devices/lab_pin.sym} 1400 1930 0 1 {name=l160 lab=VTN}
C {devices/lab_pin.sym} 1380 1900 0 1 {name=l161 lab=VSS}
C {devices/capa.sym} 1600 1900 0 0 {name=Cw_T1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 1870 0 1 {name=l162 lab=T1}
C {devices/lab_pin.sym} 1600 1930 0 1 {name=l163 lab=VSS}
C {devices/capa.sym} 1800 1900 0 0 {name=Cw_T2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 1870 0 1 {name=l164 lab=T2}
C {devices/lab_pin.sym} 1800 1930 0 1 {name=l165 lab=VSS}
C {devices/capa.sym} 2000 1900 0 0 {name=Cw_SP m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 1870 0 1 {name=l166 lab=SP}
C {devices/lab_pin.sym} 2000 1930 0 1 {name=l167 lab=VSS}
C {devices/capa.sym} 200 2200 0 0 {name=Cw_T4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 2170 0 1 {name=l168 lab=T4}
C {devices/lab_pin.sym} 200 2230 0 1 {name=l169 lab=VSS}
C {devices/capa.sym} 400 2200 0 0 {name=Cw_T5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 2170 0 1 {name=l170 lab=T5}
C {devices/lab_pin.sym} 400 2230 0 1 {name=l171 lab=VSS}
C {devices/capa.sym} 600 2200 0 0 {name=Cw_T6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 2170 0 1 {name=l172 lab=T6}
C {devices/lab_pin.sym} 600 2230 0 1 {name=l173 lab=VSS}
C {devices/capa.sym} 800 2200 0 0 {name=Cw_T7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 2170 0 1 {name=l174 lab=T7}
C {devices/lab_pin.sym} 800 2230 0 1 {name=l175 lab=VSS}
C {devices/capa.sym} 1000 2200 0 0 {name=Cw_T8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 2170 0 1 {name=l176 lab=T8}
C {devices/lab_pin.sym} 1000 2230 0 1 {name=l177 lab=VSS}
C {devices/capa.sym} 1200 2200 0 0 {name=Cw_T9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 2170 0 1 {name=l178 lab=T9}
C {devices/lab_pin.sym} 1200 2230 0 1 {name=l179 lab=VSS}
C {devices/capa.sym} 1400 2200 0 0 {name=Cw_T10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 2170 0 1 {name=l180 lab=T10}
C {devices/lab_pin.sym} 1400 2230 0 1 {name=l181 lab=VSS}
C {devices/capa.sym} 1600 2200 0 0 {name=Cw_T11 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 2170 0 1 {name=l182 lab=T11}
C {devices/lab_pin.sym} 1600 2230 0 1 {name=l183 lab=VSS}
C {devices/capa.sym} 1800 2200 0 0 {name=Cw_T12 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 2170 0 1 {name=l184 lab=T12}
C {devices/lab_pin.sym} 1800 2230 0 1 {name=l185 lab=VSS}
C {devices/capa.sym} 2000 2200 0 0 {name=Cw_T13 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 2170 0 1 {name=l186 lab=T13}
C {devices/lab_pin.sym} 2000 2230 0 1 {name=l187 lab=VSS}
C {devices/capa.sym} 200 2500 0 0 {name=Cw_T14 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 2470 0 1 {name=l188 lab=T14}
C {devices/lab_pin.sym} 200 2530 0 1 {name=l189 lab=VSS}
C {devices/capa.sym} 400 2500 0 0 {name=Cw_T15 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 2470 0 1 {name=l190 lab=T15}
C {devices/lab_pin.sym} 400 2530 0 1 {name=l191 lab=VSS}
C {devices/capa.sym} 600 2500 0 0 {name=Cw_T16 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 2470 0 1 {name=l192 lab=T16}
C {devices/lab_pin.sym} 600 2530 0 1 {name=l193 lab=VSS}
C {devices/capa.sym} 800 2500 0 0 {name=Cw_T17 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 2470 0 1 {name=l194 lab=T17}
C {devices/lab_pin.sym} 800 2530 0 1 {name=l195 lab=VSS}
C {devices/capa.sym} 1000 2500 0 0 {name=Cw_T18 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 2470 0 1 {name=l196 lab=T18}
C {devices/lab_pin.sym} 1000 2530 0 1 {name=l197 lab=VSS}
C {devices/capa.sym} 1200 2500 0 0 {name=Cw_T19 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 2470 0 1 {name=l198 lab=T19}
C {devices/lab_pin.sym} 1200 2530 0 1 {name=l199 lab=VSS}
C {devices/capa.sym} 1400 2500 0 0 {name=Cw_SN m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 2470 0 1 {name=l200 lab=SN}
C {devices/lab_pin.sym} 1400 2530 0 1 {name=l201 lab=VSS}
C {devices/capa.sym} 1600 2500 0 0 {name=Cw_T21 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 2470 0 1 {name=l202 lab=T21}
C {devices/lab_pin.sym} 1600 2530 0 1 {name=l203 lab=VSS}
C {devices/capa.sym} 1800 2500 0 0 {name=Cw_T22 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 2470 0 1 {name=l204 lab=T22}
C {devices/lab_pin.sym} 1800 2530 0 1 {name=l205 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 2800 0 0 {name=MN1B W=6 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 2770 0 1 {name=l301 lab=A2}
C {devices/lab_pin.sym} 220 2830 0 1 {name=l302 lab=VSS}
C {devices/lab_pin.sym} 180 2800 0 1 {name=l303 lab=A}
C {devices/lab_pin.sym} 220 2800 0 1 {name=l304 lab=VSS}
T {series pair doubles l, no bin above 20} 140 2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2800 0 0 {name=MN2B W=6 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 2770 0 1 {name=l305 lab=X2}
C {devices/lab_pin.sym} 420 2830 0 1 {name=l306 lab=VSS}
C {devices/lab_pin.sym} 380 2800 0 1 {name=l307 lab=A}
C {devices/lab_pin.sym} 420 2800 0 1 {name=l308 lab=VSS}
C {devices/capa.sym} 600 2800 0 0 {name=Cw_A2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 2770 0 1 {name=l309 lab=A2}
C {devices/lab_pin.sym} 600 2830 0 1 {name=l310 lab=VSS}
C {devices/capa.sym} 800 2800 0 0 {name=Cw_X2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 2770 0 1 {name=l311 lab=X2}
C {devices/lab_pin.sym} 800 2830 0 1 {name=l312 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 2800 0 0 {name=MCL W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2770 0 1 {name=l313 lab=A}
C {devices/lab_pin.sym} 1020 2830 0 1 {name=l314 lab=X}
C {devices/lab_pin.sym} 980 2800 0 1 {name=l315 lab=A}
C {devices/lab_pin.sym} 1020 2800 0 1 {name=l316 lab=VSS}
T {low clamp on X, keeps MN2 out of triode} 940 2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2800 0 0 {name=MCH W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2770 0 1 {name=l317 lab=X}
C {devices/lab_pin.sym} 1220 2830 0 1 {name=l318 lab=VSS}
C {devices/lab_pin.sym} 1180 2800 0 1 {name=l319 lab=A2}
C {devices/lab_pin.sym} 1220 2800 0 1 {name=l320 lab=VDD}
T {clamps X below the input triode edge} 1140 2850 0 0 0.2 0.2 {}
