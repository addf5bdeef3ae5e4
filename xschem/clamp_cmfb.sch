v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -800 -760 400 -760 {}
N -800 760 400 760 {}
N -280 -650 -280 -760 {}
N -320 -620 -340 -620 {}
N -340 -620 -340 -590 {}
N -340 -590 -280 -590 {}
N -800 -590 -340 -590 {}
N -280 -620 -250 -620 {}
N 0 -650 0 -760 {}
N -280 -590 -60 -590 {}
N -60 -590 -60 -620 {}
N -60 -620 -40 -620 {}
N 0 -620 30 -620 {}
N 0 -590 0 -480 {}
N -120 -430 -120 -480 {}
N -120 -480 0 -480 {}
N 0 -480 120 -480 {}
N 120 -480 120 -430 {}
N -120 -400 -90 -400 {}
N -90 -400 -90 -430 {}
N -90 -430 -120 -430 {}
N 120 -400 90 -400 {}
N 90 -400 90 -430 {}
N 90 -430 120 -430 {}
N 160 -400 220 -400 {}
N 220 -400 220 -700 {}
N -800 -700 220 -700 {}
N -120 -370 -120 100 {}
N -120 100 -120 300 {}
N -120 300 -120 440 {}
N -120 440 -120 470 {}
N -120 440 -60 440 {}
N -60 440 -60 500 {}
N -80 500 -60 500 {}
N -60 500 80 500 {}
N 120 -370 120 0 {}
N 120 0 120 300 {}
N 120 300 120 470 {}
N -120 530 -120 760 {}
N 120 530 120 760 {}
N -120 500 -150 500 {}
N -150 500 -150 530 {}
N -150 530 -120 530 {}
N 120 500 150 500 {}
N 150 500 150 530 {}
N 150 530 120 530 {}
N -120 300 -30 300 {}
N 120 300 30 300 {}
N 120 0 800 0 {}
N -800 -480 -600 -480 {}
N -600 -480 -500 -480 {}
N -500 -480 -420 -480 {}
N -800 480 -600 480 {}
N -600 480 -500 480 {}
N -500 480 -420 480 {}
N -600 -420 -600 -390 {}
N -600 -390 -600 -360 {}
N -600 -300 -600 -270 {}
N -600 -270 -600 -240 {}
N -600 -180 -600 -150 {}
N -600 -150 -600 -120 {}
N -600 360 -600 390 {}
N -600 390 -600 420 {}
N -600 240 -600 270 {}
N -600 270 -600 300 {}
N -600 120 -600 150 {}
N -600 150 -600 180 {}
N -600 -60 -600 0 {}
N -600 0 -600 60 {}
N -420 -270 -420 -480 {}
N -420 -210 -420 0 {}
N -420 270 -420 480 {}
N -420 210 -420 0 {}
N -600 0 -500 0 {}
N -500 0 -420 0 {}
N -420 0 -200 0 {}
N -200 0 -200 -400 {}
N -200 -400 -160 -400 {}
C {devices/ipin.sym} -800 -480 0 0 {name=p1 lab=OAP}
C {devices/ipin.sym} -800 480 0 0 {name=p2 lab=OAN}
C {devices/ipin.sym} -800 -700 0 0 {name=p3 lab=VCM}
C {devices/opin.sym} 800 0 0 0 {name=p4 lab=CMC}
C {devices/iopin.sym} -800 -590 0 0 {name=p5 lab=IBIAS}
C {devices/iopin.sym} -800 -760 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -800 760 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 -620 0 0 {name=MREF W=16 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -250 -620 0 1 {name=l1 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -20 -620 0 0 {name=MT W=9.6 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 30 -620 0 1 {name=l2 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -140 -400 0 0 {name=M1 W=12 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 -400 0 1 {name=M2 W=12 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 500 0 1 {name=MD1 W=6 L=10.2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 500 0 0 {name=MD2 W=6 L=10.2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 300 1 0 {name=RF W=0.35 L=4700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 280 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -600 -450 0 0 {name=RSP1 W=0.35 L=4700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -620 -450 0 0 {name=l5 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -600 -330 0 0 {name=RSP2 W=0.35 L=4700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -620 -330 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -600 -210 0 0 {name=RSP3 W=0.35 L=4700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -620 -210 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -600 -90 0 0 {name=RSP4 W=0.35 L=4700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -620 -90 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -600 90 0 0 {name=RSN4 W=0.35 L=4700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -620 90 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -600 210 0 0 {name=RSN3 W=0.35 L=4700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -620 210 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -600 330 0 0 {name=RSN2 W=0.35 L=4700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -620 330 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -600 450 0 0 {name=RSN1 W=0.35 L=4700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -620 450 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -420 -240 2 0 {name=CBP model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -420 240 0 0 {name=CBN model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
T {5 uA diode, unit of the tail} -430 -680 0 0 0.25 0.25 {}
T {tail, 3 uA} 50 -680 0 0 0.25 0.25 {}
T {12/16, low gm for the Miller loop,} -400 -370 0 0 0.25 0.25 {}
T {area for offset} -400 -350 0 0 0.25 0.25 {}
T {6/10.2, current density of the OTA sinks} 180 560 0 0 0.25 0.25 {}
T {so that DA tracks CMC, area for offset} 180 580 0 0 0.25 0.25 {}
T {4.7 MOhm, sets the error gain to 16 to 21} 180 270 0 0 0.25 0.25 {}
T {and lowers the impedance at CMC} 180 290 0 0 0.25 0.25 {}
T {4.7 MOhm segments, DM gain} -760 -520 0 0 0.25 0.25 {}
T {1 pF bypass} -390 -190 0 0 0.25 0.25 {}
T {1 pF bypass} -390 290 0 0 0.25 0.25 {}
T {wire to the OTA sinks} 420 -40 0 0 0.25 0.25 {}
