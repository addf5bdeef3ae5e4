v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -400 0 0 {name=p1 lab=OUTP}
C {devices/ipin.sym} 0 -360 0 0 {name=p2 lab=OUTN}
C {devices/opin.sym} 0 -320 0 0 {name=p3 lab=FP}
C {devices/opin.sym} 0 -280 0 0 {name=p4 lab=FN}
C {devices/iopin.sym} 0 -240 0 0 {name=p5 lab=VSS}
T {1.5 MHz low-pass, 207 k and 0.51 pF per node} 140 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 400 0 0 {name=R1 L=206 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 370 0 1 {name=l1 lab=OUTP}
C {devices/lab_pin.sym} 400 430 0 1 {name=l2 lab=FP}
C {devices/lab_pin.sym} 380 400 0 1 {name=l3 lab=VSS}
T {series r, sets 1.5 MHz} 340 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 400 0 0 {name=R2 L=206 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 370 0 1 {name=l4 lab=OUTN}
C {devices/lab_pin.sym} 600 430 0 1 {name=l5 lab=FN}
C {devices/lab_pin.sym} 580 400 0 1 {name=l6 lab=VSS}
T {same as R1} 540 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 1 {name=l7 lab=FP}
C {devices/lab_pin.sym} 800 430 0 1 {name=l8 lab=VSS}
T {shunt c, swamps kickback} 740 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l9 lab=FN}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l10 lab=VSS}
T {same as C1} 940 450 0 0 0.2 0.2 {}
T {mim bottom plates on VSS, so no plate parasitic is added} 1140 400 0 0 0.3 0.3 {}
