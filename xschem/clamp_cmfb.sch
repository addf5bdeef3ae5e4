v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=OAP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=OAN}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=VCM}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=CMC}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=IBIAS}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MREF W=16 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=IBIAS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {5 uA reference diode} 160 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MT W=32 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=CT}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
T {tail, 10 uA} 360 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=RSP1 W=0.35 L=3750 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 lab=OAP}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 lab=SP1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=VSS}
T {3.75 MOhm segment} 560 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 0 0 0 {name=RSP2 W=0.35 L=3750 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l12 lab=SP1}
C {devices/lab_pin.sym} 800 30 0 0 {name=l13 lab=SP2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 0 0 {name=RSP3 W=0.35 L=3750 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l15 lab=SP2}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l16 lab=SP3}
C {devices/lab_pin.sym} 980 0 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=RSP4 W=0.35 L=3750 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l18 lab=SP3}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l19 lab=VM}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CBP model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l21 lab=VM}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l22 lab=OAP}
T {1 pF bypass} 1360 45 0 0 0.12 0.12 {}
C {devices/capa.sym} 1600 0 0 0 {name=Cbp_P m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l23 lab=OAP}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l24 lab=VSS}
T {bottom plate, 2%} 1560 45 0 0 0.12 0.12 {}
C {devices/capa.sym} 200 200 0 0 {name=Cw_SP1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 170 0 0 {name=l25 lab=SP1}
C {devices/lab_pin.sym} 200 230 0 0 {name=l26 lab=VSS}
C {devices/capa.sym} 400 200 0 0 {name=Cw_SP2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 170 0 0 {name=l27 lab=SP2}
C {devices/lab_pin.sym} 400 230 0 0 {name=l28 lab=VSS}
C {devices/capa.sym} 600 200 0 0 {name=Cw_SP3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 170 0 0 {name=l29 lab=SP3}
C {devices/lab_pin.sym} 600 230 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 200 0 0 {name=RSN1 W=0.35 L=3750 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 170 0 0 {name=l31 lab=OAN}
C {devices/lab_pin.sym} 800 230 0 0 {name=l32 lab=SN1}
C {devices/lab_pin.sym} 780 200 0 0 {name=l33 lab=VSS}
T {3.75 MOhm segment} 760 245 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 200 0 0 {name=RSN2 W=0.35 L=3750 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l34 lab=SN1}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l35 lab=SN2}
C {devices/lab_pin.sym} 980 200 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 200 0 0 {name=RSN3 W=0.35 L=3750 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l37 lab=SN2}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l38 lab=SN3}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 200 0 0 {name=RSN4 W=0.35 L=3750 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l40 lab=SN3}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l41 lab=VM}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 200 0 0 {name=CBN model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l43 lab=VM}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l44 lab=OAN}
T {1 pF bypass} 1560 245 0 0 0.12 0.12 {}
C {devices/capa.sym} 200 400 0 0 {name=Cbp_N m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 370 0 0 {name=l45 lab=OAN}
C {devices/lab_pin.sym} 200 430 0 0 {name=l46 lab=VSS}
T {bottom plate, 2%} 160 445 0 0 0.12 0.12 {}
C {devices/capa.sym} 400 400 0 0 {name=Cw_SN1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 370 0 0 {name=l47 lab=SN1}
C {devices/lab_pin.sym} 400 430 0 0 {name=l48 lab=VSS}
C {devices/capa.sym} 600 400 0 0 {name=Cw_SN2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 370 0 0 {name=l49 lab=SN2}
C {devices/lab_pin.sym} 600 430 0 0 {name=l50 lab=VSS}
C {devices/capa.sym} 800 400 0 0 {name=Cw_SN3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 370 0 0 {name=l51 lab=SN3}
C {devices/lab_pin.sym} 800 430 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 400 0 0 {name=M1 W=16 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l53 lab=CT}
C {devices/lab_pin.sym} 980 400 0 0 {name=l54 lab=VM}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l55 lab=DA}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l56 lab=CT}
T {moderate inversion, gm/id sets the offset} 960 445 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 400 0 0 {name=M2 W=16 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l57 lab=CT}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l58 lab=VCM}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l59 lab=CMC}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l60 lab=CT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 400 0 0 {name=MD1 W=4.18 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l61 lab=DA}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l62 lab=DA}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l64 lab=VSS}
T {dump diode} 1360 445 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 400 0 0 {name=MD2 W=4.18 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l65 lab=CMC}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l66 lab=CMC}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l68 lab=VSS}
T {sink mirror diode, 1:6} 1560 445 0 0 0.12 0.12 {}
C {devices/capa.sym} 200 600 0 0 {name=Cw_CT m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 570 0 0 {name=l69 lab=CT}
C {devices/lab_pin.sym} 200 630 0 0 {name=l70 lab=VSS}
C {devices/capa.sym} 400 600 0 0 {name=Cw_VM m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 570 0 0 {name=l71 lab=VM}
C {devices/lab_pin.sym} 400 630 0 0 {name=l72 lab=VSS}
C {devices/capa.sym} 600 600 0 0 {name=Cw_DA m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 570 0 0 {name=l73 lab=DA}
C {devices/lab_pin.sym} 600 630 0 0 {name=l74 lab=VSS}
T {midpoint high raises CMC} 200 900 0 0 0.2 0.2 {}
