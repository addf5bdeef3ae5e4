v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=OUTP}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=OUTN}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=OAP}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=OAN}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=KEY}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=KEYB}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MNP W=5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=OUTP}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=KEY}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=OAP}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
T {ron at low levels} 160 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MPP W=10 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=OAP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=KEYB}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=OUTP}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
T {ron at high levels} 360 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MNDP W=2.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=OUTP}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=KEYB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=OUTP}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {half-size dummy} 560 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MPDP W=5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l13 lab=OUTP}
C {devices/lab_pin.sym} 780 0 0 0 {name=l14 lab=KEY}
C {devices/lab_pin.sym} 820 30 0 0 {name=l15 lab=OUTP}
C {devices/lab_pin.sym} 820 0 0 0 {name=l16 lab=VDD}
T {half-size dummy} 760 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=MNN W=5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l17 lab=OUTN}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=KEY}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l19 lab=OAN}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l20 lab=VSS}
T {ron at low levels} 960 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MPN W=10 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 lab=OAN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=KEYB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 lab=OUTN}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 lab=VDD}
T {ron at high levels} 1160 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 0 0 0 {name=MNDN W=2.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l25 lab=OUTN}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l26 lab=KEYB}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l27 lab=OUTN}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l28 lab=VSS}
T {half-size dummy} 1360 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=MPDN W=5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l29 lab=OUTN}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l30 lab=KEY}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l31 lab=OUTN}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l32 lab=VDD}
T {half-size dummy} 1560 45 0 0 0.12 0.12 {}
T {dummies sit on the held node, driven by the complements} 200 300 0 0 0.2 0.2 {}
