v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 0 0 0 {name=p1 lab=OAP}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=OAN}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=VTP}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=VTN}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=CMC}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=IBIAS}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MREF W=16 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=PG}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=PG}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {5 uA reference diode} 160 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=RP W=0.35 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=PG}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=VSS}
T {0.5 V cascode shift, top headroom at ff} 360 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MTA W=51.2 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l9 lab=PG}
C {devices/lab_pin.sym} 620 30 0 0 {name=l10 lab=TA}
C {devices/lab_pin.sym} 620 0 0 0 {name=l11 lab=VDD}
T {pair A tail, 16 uA} 560 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MTB W=51.2 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l13 lab=PG}
C {devices/lab_pin.sym} 820 30 0 0 {name=l14 lab=TB}
C {devices/lab_pin.sym} 820 0 0 0 {name=l15 lab=VDD}
T {pair B tail, 16 uA} 760 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=MA1 W=160 L=2.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l16 lab=TA}
C {devices/lab_pin.sym} 980 0 0 0 {name=l17 lab=INP}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l18 lab=FP}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l19 lab=TA}
T {weak inversion, area for matching} 960 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MA2 W=160 L=2.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l20 lab=TA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l21 lab=VTP}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l22 lab=FN}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l23 lab=TA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=MB1 W=160 L=2.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l24 lab=TB}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l25 lab=INN}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l26 lab=FN}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l27 lab=TB}
T {weak inversion, area for matching} 1360 45 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=MB2 W=160 L=2.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l28 lab=TB}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l29 lab=VTN}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l30 lab=FP}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l31 lab=TB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=MSP W=25 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l32 lab=FP}
C {devices/lab_pin.sym} 180 200 0 0 {name=l33 lab=CMC}
C {devices/lab_pin.sym} 220 230 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 0 {name=l35 lab=VSS}
T {sink, 32 uA, matching} 160 245 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=MSN W=25 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l36 lab=FN}
C {devices/lab_pin.sym} 380 200 0 0 {name=l37 lab=CMC}
C {devices/lab_pin.sym} 420 230 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 200 0 0 {name=MCP W=25 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l40 lab=OAP}
C {devices/lab_pin.sym} 580 200 0 0 {name=l41 lab=VBN}
C {devices/lab_pin.sym} 620 230 0 0 {name=l42 lab=FP}
C {devices/lab_pin.sym} 620 200 0 0 {name=l43 lab=VSS}
T {nmos cascode} 560 245 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 200 0 0 {name=MCN W=25 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l44 lab=OAN}
C {devices/lab_pin.sym} 780 200 0 0 {name=l45 lab=VBN}
C {devices/lab_pin.sym} 820 230 0 0 {name=l46 lab=FN}
C {devices/lab_pin.sym} 820 200 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 200 0 0 {name=MUP W=102.4 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 980 200 0 0 {name=l49 lab=PG}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l50 lab=XP}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l51 lab=VDD}
T {top source, 15 uA, long for matching} 960 245 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 200 0 0 {name=MUN W=102.4 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l53 lab=PG}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l54 lab=XN}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l55 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 200 0 0 {name=MKP W=64 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l56 lab=XP}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l57 lab=IBIAS}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l58 lab=OAP}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l59 lab=VDD}
T {pmos cascode} 1360 245 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 200 0 0 {name=MKN W=64 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l60 lab=XN}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l61 lab=IBIAS}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l62 lab=OAN}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l63 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 400 0 0 {name=MBN W=8 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 180 400 0 0 {name=l65 lab=PG}
C {devices/lab_pin.sym} 220 430 0 0 {name=l66 lab=VBN}
C {devices/lab_pin.sym} 220 400 0 0 {name=l67 lab=VDD}
T {2.5 uA cascode bias} 160 445 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 400 0 0 {name=MDN W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l68 lab=VBN}
C {devices/lab_pin.sym} 380 400 0 0 {name=l69 lab=VBN}
C {devices/lab_pin.sym} 420 430 0 0 {name=l70 lab=NS}
C {devices/lab_pin.sym} 420 400 0 0 {name=l71 lab=VSS}
T {cascode density} 360 445 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 400 0 0 {name=RN W=0.35 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l72 lab=NS}
C {devices/lab_pin.sym} 600 430 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 580 400 0 0 {name=l74 lab=VSS}
T {0.4 V fold headroom} 560 445 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=COP1 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 0 {name=l75 lab=OAP}
C {devices/lab_pin.sym} 800 430 0 0 {name=l76 lab=VSS}
T {1.5 pF} 760 445 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=COP2 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l77 lab=OAP}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=CON1 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l79 lab=OAN}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l80 lab=VSS}
T {1.5 pF} 1160 445 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=CON2 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 370 0 0 {name=l81 lab=OAN}
C {devices/lab_pin.sym} 1400 430 0 0 {name=l82 lab=VSS}
C {devices/capa.sym} 1600 400 0 0 {name=Cw_PG m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 370 0 0 {name=l83 lab=PG}
C {devices/lab_pin.sym} 1600 430 0 0 {name=l84 lab=VSS}
C {devices/capa.sym} 200 600 0 0 {name=Cw_TA m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 570 0 0 {name=l85 lab=TA}
C {devices/lab_pin.sym} 200 630 0 0 {name=l86 lab=VSS}
C {devices/capa.sym} 400 600 0 0 {name=Cw_TB m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 570 0 0 {name=l87 lab=TB}
C {devices/lab_pin.sym} 400 630 0 0 {name=l88 lab=VSS}
C {devices/capa.sym} 600 600 0 0 {name=Cw_FP m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 570 0 0 {name=l89 lab=FP}
C {devices/lab_pin.sym} 600 630 0 0 {name=l90 lab=VSS}
C {devices/capa.sym} 800 600 0 0 {name=Cw_FN m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 570 0 0 {name=l91 lab=FN}
C {devices/lab_pin.sym} 800 630 0 0 {name=l92 lab=VSS}
C {devices/capa.sym} 1000 600 0 0 {name=Cw_XP m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l93 lab=XP}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l94 lab=VSS}
C {devices/capa.sym} 1200 600 0 0 {name=Cw_XN m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l95 lab=XN}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l96 lab=VSS}
C {devices/capa.sym} 1400 600 0 0 {name=Cw_VBN m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l97 lab=VBN}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l98 lab=VSS}
C {devices/capa.sym} 1600 600 0 0 {name=Cw_NS m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l99 lab=NS}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l100 lab=VSS}
T {input drains cross-joined at the fold nodes} 200 900 0 0 0.2 0.2 {}
T {pair bodies tied to their tails for headroom} 200 930 0 0 0.2 0.2 {}
T {pmos lengths stay clear of 2 um, where the kit model gives strong impact ionization} 200 960 0 0 0.2 0.2 {}
