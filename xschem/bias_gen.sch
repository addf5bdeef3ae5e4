v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 0 0 0 {name=p1 lab=IB_OTA}
C {devices/opin.sym} -400 100 0 0 {name=p2 lab=IB_CMFB}
C {devices/opin.sym} -400 200 0 0 {name=p3 lab=IB_SLICE}
C {devices/opin.sym} -400 300 0 0 {name=p4 lab=IB_UND}
C {devices/opin.sym} -400 400 0 0 {name=p5 lab=IB_KEY}
C {devices/iopin.sym} -400 500 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 600 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=2 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=NB}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 lab=NB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {reference diode, unit 2/2} -60 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M2 W=2 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=PB}
C {devices/lab_pin.sym} 180 0 0 1 {name=l6 lab=NB}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=NS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
T {k = 4 units} 140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=M3 W=2 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=PB}
C {devices/lab_pin.sym} 380 0 0 1 {name=l10 lab=NB}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=NS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M4 W=2 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=PB}
C {devices/lab_pin.sym} 580 0 0 1 {name=l14 lab=NB}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=NS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=M5 W=2 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=PB}
C {devices/lab_pin.sym} 780 0 0 1 {name=l18 lab=NB}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=NS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 0 0 {name=R1 L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l21 lab=NS}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 980 0 0 1 {name=l23 lab=VSS}
T {sets 5 uA} 940 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M6 W=4 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l24 lab=PB}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l25 lab=PB}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l27 lab=VDD}
T {mirror, long for vds} 1140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=M7 W=4 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l28 lab=NB}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l29 lab=PB}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l31 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=M8 W=0.5 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l32 lab=ST}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l35 lab=VDD}
T {start-up pull-up, weak} 1540 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 0 0 0 {name=M9 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l36 lab=ST}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l37 lab=NB}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l39 lab=VSS}
T {start-up sense} 1740 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=M10 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l40 lab=PB}
C {devices/lab_pin.sym} -20 300 0 1 {name=l41 lab=ST}
C {devices/lab_pin.sym} 20 330 0 1 {name=l42 lab=NB}
C {devices/lab_pin.sym} 20 300 0 1 {name=l43 lab=VSS}
T {start-up kick} -60 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 300 0 0 {name=M11 W=2 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l44 lab=IB_OTA}
C {devices/lab_pin.sym} 180 300 0 1 {name=l45 lab=NB}
C {devices/lab_pin.sym} 220 330 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 220 300 0 1 {name=l47 lab=VSS}
T {output, copy of diode} 140 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 300 0 0 {name=M12 W=2 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l48 lab=IB_CMFB}
C {devices/lab_pin.sym} 380 300 0 1 {name=l49 lab=NB}
C {devices/lab_pin.sym} 420 330 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 420 300 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 300 0 0 {name=M13 W=2 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l52 lab=IB_SLICE}
C {devices/lab_pin.sym} 580 300 0 1 {name=l53 lab=NB}
C {devices/lab_pin.sym} 620 330 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 620 300 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 300 0 0 {name=M14 W=2 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l56 lab=IB_UND}
C {devices/lab_pin.sym} 780 300 0 1 {name=l57 lab=NB}
C {devices/lab_pin.sym} 820 330 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 820 300 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 300 0 0 {name=M15 W=2 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l60 lab=IB_KEY}
C {devices/lab_pin.sym} 980 300 0 1 {name=l61 lab=NB}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l63 lab=VSS}
C {devices/capa.sym} 1200 300 0 0 {name=Cw_NB value=5f m=1}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l64 lab=NB}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l65 lab=VSS}
C {devices/capa.sym} 1400 300 0 0 {name=Cw_PB value=5f m=1}
C {devices/lab_pin.sym} 1400 270 0 1 {name=l66 lab=PB}
C {devices/lab_pin.sym} 1400 330 0 1 {name=l67 lab=VSS}
C {devices/capa.sym} 1600 300 0 0 {name=Cw_NS value=5f m=1}
C {devices/lab_pin.sym} 1600 270 0 1 {name=l68 lab=NS}
C {devices/lab_pin.sym} 1600 330 0 1 {name=l69 lab=VSS}
C {devices/capa.sym} 1800 300 0 0 {name=Cw_ST value=5f m=1}
C {devices/lab_pin.sym} 1800 270 0 1 {name=l70 lab=ST}
C {devices/lab_pin.sym} 1800 330 0 1 {name=l71 lab=VSS}
