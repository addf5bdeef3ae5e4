v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -80 70 -80 100 {lab=VDD}
N -80 0 -80 70 {lab=VDD}
N -80 130 -80 160 {lab=IBIAS}
N -80 160 -140 160 {lab=IBIAS}
N -140 160 -140 100 {lab=IBIAS}
N -140 100 -120 100 {lab=IBIAS}
N -1350 160 -140 160 {lab=IBIAS}
N -140 100 -140 40 {lab=IBIAS}
N -80 160 0 160 {lab=IBIAS}
N 0 160 0 190 {lab=IBIAS}
N -440 980 -720 980 {lab=T8}
N -720 500 -1000 500 {lab=T16}
N -1350 440 -440 440 {lab=VTP}
N -440 440 -440 500 {lab=VTP}
N -1000 920 -1000 960 {lab=VTN}
N -1000 960 -1350 960 {lab=VTN}
N -1000 960 -1000 1040 {lab=VTN}
N -1000 1040 1360 1040 {lab=VTN}
N 1360 1040 1360 300 {lab=VTN}
N 1360 300 1400 300 {lab=VTN}
N -1350 360 1000 360 {lab=FN}
N 1000 360 1000 300 {lab=FN}
N 1000 300 1040 300 {lab=FN}
N 600 860 600 300 {lab=SP}
N 600 300 640 300 {lab=SP}
N -300 860 -300 890 {lab=SP}
N 320 70 320 100 {lab=VDD}
N 320 0 320 70 {lab=VDD}
N 280 100 260 100 {lab=IBIAS}
N 260 100 260 40 {lab=IBIAS}
N 680 70 680 100 {lab=VDD}
N 680 0 680 70 {lab=VDD}
N 640 100 620 100 {lab=IBIAS}
N 620 100 620 40 {lab=IBIAS}
N 1080 70 1080 100 {lab=VDD}
N 1080 0 1080 70 {lab=VDD}
N 1040 100 1020 100 {lab=IBIAS}
N 1020 100 1020 40 {lab=IBIAS}
N 1440 70 1440 100 {lab=VDD}
N 1440 0 1440 70 {lab=VDD}
N 1400 100 1380 100 {lab=IBIAS}
N 1380 100 1380 40 {lab=IBIAS}
N 520 230 680 230 {lab=S1B}
N 1280 230 1440 230 {lab=S2B}
N 680 170 740 170 {lab=S1B}
N 1440 170 1500 170 {lab=S2B}
N -1350 300 280 300 {lab=FP}
N 320 330 320 460 {lab=X}
N 1440 460 1440 330 {lab=X}
N 1440 460 1440 620 {lab=X}
N 2060 620 2060 500 {lab=X}
N 2060 500 2080 500 {lab=X}
N 680 330 680 400 {lab=A}
N 1080 400 1080 330 {lab=A}
N 2560 400 2560 500 {lab=A}
N 2560 500 2520 500 {lab=A}
N 1600 400 1600 430 {lab=A}
N 1760 400 1760 430 {lab=A}
N 1700 620 1700 650 {lab=X}
N 1700 770 1700 1100 {lab=VSS}
N 1520 620 1520 650 {lab=X}
N 1860 70 1860 100 {lab=VDD}
N 1860 0 1860 70 {lab=VDD}
N 1820 100 1800 100 {lab=IBIAS}
N 1800 100 1800 40 {lab=IBIAS}
N 1860 220 1860 620 {lab=X}
N 3060 250 1800 250 {lab=OUT1}
N 1800 250 1800 190 {lab=OUT1}
N 1800 190 1820 190 {lab=OUT1}
N 1860 145 1740 145 {lab=H}
N 1740 145 1740 160 {lab=H}
N 2300 70 2300 100 {lab=VDD}
N 2300 0 2300 70 {lab=VDD}
N 2260 100 2240 100 {lab=IBIAS}
N 2240 100 2240 40 {lab=IBIAS}
N 2120 440 2120 470 {lab=S3}
N 2480 440 2480 470 {lab=S3}
N 2300 300 2360 300 {lab=S3}
N 2080 700 2080 650 {lab=C}
N 2080 650 2120 650 {lab=C}
N 2520 700 2520 650 {lab=B}
N 2520 650 2480 650 {lab=B}
N 2700 600 2700 700 {lab=C}
N 2700 700 2720 700 {lab=C}
N 2600 600 2600 630 {lab=C}
N 3000 560 3000 700 {lab=B}
N 3000 700 3020 700 {lab=B}
N 2900 560 2900 590 {lab=B}
N 2120 730 2120 760 {lab=RN5}
N 2120 820 2120 1100 {lab=VSS}
N 2480 730 2480 760 {lab=RN6}
N 2480 820 2480 1100 {lab=VSS}
N 2760 730 2760 760 {lab=RN7}
N 2760 820 2760 1100 {lab=VSS}
N 3060 730 3060 760 {lab=RN8}
N 3060 820 3060 1100 {lab=VSS}
N 2760 0 2760 30 {lab=VDD}
N 3060 0 3060 30 {lab=VDD}
N 2720 120 2700 120 {lab=E}
N 2700 120 2700 180 {lab=E}
N 2700 180 2760 180 {lab=E}
N 3020 120 3000 120 {lab=E}
N 3000 120 3000 180 {lab=E}
N 3000 180 2760 180 {lab=E}
N 2760 300 2820 300 {lab=E}
N 3320 450 3320 480 {lab=VDD}
N 3320 0 3320 450 {lab=VDD}
N 3320 670 3320 1100 {lab=VSS}
N 3280 480 3260 480 {lab=OUT1}
N 3260 640 3280 640 {lab=OUT1}
N 3320 560 3540 560 {lab=SYNC}
N 3160 560 3160 590 {lab=OUT1}
N -1350 0 -80 0 {lab=VDD}
N -1350 1100 1700 1100 {lab=VSS}
N -140 40 260 40 {lab=IBIAS}
N -440 860 -300 860 {lab=SP}
N 320 130 320 170 {lab=S1A}
N 320 170 320 270 {lab=S1A}
N 680 130 680 170 {lab=S1B}
N 1080 130 1080 170 {lab=S2A}
N 1080 170 1080 270 {lab=S2A}
N 1440 130 1440 170 {lab=S2B}
N 320 170 380 170 {lab=S1A}
N 380 170 520 170 {lab=S1A}
N 1080 170 1140 170 {lab=S2A}
N 1140 170 1280 170 {lab=S2A}
N 320 460 900 460 {lab=X}
N 900 460 1440 460 {lab=X}
N 680 400 900 400 {lab=A}
N 900 400 1080 400 {lab=A}
N 1080 400 1600 400 {lab=A}
N 1860 145 1860 160 {lab=H}
N 2300 300 2300 440 {lab=S3}
N 2120 440 2300 440 {lab=S3}
N 2300 440 2480 440 {lab=S3}
N 2120 530 2120 600 {lab=C}
N 2480 530 2480 560 {lab=B}
N 2600 600 2700 600 {lab=C}
N 2900 560 3000 560 {lab=B}
N 3060 150 3060 250 {lab=OUT1}
N 3260 480 3260 560 {lab=OUT1}
N 3260 560 3260 640 {lab=OUT1}
N 3060 560 3160 560 {lab=OUT1}
N 3160 560 3260 560 {lab=OUT1}
N 3320 510 3320 560 {lab=SYNC}
N 3320 560 3320 610 {lab=SYNC}
N -80 0 320 0 {lab=VDD}
N 1700 1100 2120 1100 {lab=VSS}
N 260 40 620 40 {lab=IBIAS}
N -300 860 -100 860 {lab=SP}
N -100 860 600 860 {lab=SP}
N 680 170 680 230 {lab=S1B}
N 680 230 680 270 {lab=S1B}
N 1440 170 1440 230 {lab=S2B}
N 1440 230 1440 270 {lab=S2B}
N 1440 620 1520 620 {lab=X}
N 1520 620 1700 620 {lab=X}
N 1700 620 1860 620 {lab=X}
N 1860 620 2060 620 {lab=X}
N 1600 400 1760 400 {lab=A}
N 1760 400 2560 400 {lab=A}
N 1860 130 1860 137 {lab=H}
N 1860 137 1860 145 {lab=H}
N 2300 130 2300 200 {lab=S3}
N 2300 200 2300 300 {lab=S3}
N 2120 600 2120 650 {lab=C}
N 2120 650 2120 670 {lab=C}
N 2480 560 2480 650 {lab=B}
N 2480 650 2480 670 {lab=B}
N 2120 600 2300 600 {lab=C}
N 2300 600 2600 600 {lab=C}
N 2480 560 2620 560 {lab=B}
N 2620 560 2900 560 {lab=B}
N 2760 150 2760 180 {lab=E}
N 2760 180 2760 300 {lab=E}
N 2760 300 2760 450 {lab=E}
N 2760 450 2760 670 {lab=E}
N 3060 560 3060 670 {lab=OUT1}
N 320 0 680 0 {lab=VDD}
N 2120 1100 2480 1100 {lab=VSS}
N 620 40 1020 40 {lab=IBIAS}
N 3060 250 3060 420 {lab=OUT1}
N 3060 420 3060 560 {lab=OUT1}
N 680 0 1080 0 {lab=VDD}
N 2480 1100 2760 1100 {lab=VSS}
N 1020 40 1380 40 {lab=IBIAS}
N 1080 0 1440 0 {lab=VDD}
N 2760 1100 3060 1100 {lab=VSS}
N 3060 1100 3320 1100 {lab=VSS}
N 1380 40 1800 40 {lab=IBIAS}
N 1800 40 2240 40 {lab=IBIAS}
N 1440 0 1860 0 {lab=VDD}
N 1860 0 2300 0 {lab=VDD}
N 2300 0 2760 0 {lab=VDD}
N 2760 0 3060 0 {lab=VDD}
N 3060 0 3320 0 {lab=VDD}
C {devices/iopin.sym} -1350 0 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -1350 1100 0 0 {name=p8 lab=VSS}
C {devices/iopin.sym} -1350 160 0 0 {name=p6 lab=IBIAS}
C {devices/ipin.sym} -1350 300 0 0 {name=p1 lab=FP}
C {devices/ipin.sym} -1350 360 0 0 {name=p2 lab=FN}
C {devices/ipin.sym} -1350 440 0 0 {name=p3 lab=VTP}
C {devices/ipin.sym} -1350 960 0 0 {name=p4 lab=VTN}
C {devices/opin.sym} 3540 560 0 1 {name=p5 lab=SYNC}
T {bias termination} -230 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 100 0 0 {name=MB W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {5 uA diode, W/L 2} -55 128 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 220 0 0 {name=Cw_IBIAS m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 250 0 1 {name=l1 sig_type=std_logic lab=VSS}
T {slice divider, 23 units of 200 k, SP six units from VTP} -1000 1010 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -440 530 0 0 {name=RS1 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -460 530 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -440 590 0 0 {name=RS2 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -460 590 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -440 650 0 0 {name=RS3 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -460 650 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -440 710 0 0 {name=RS4 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -460 710 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -440 770 0 0 {name=RS5 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -460 770 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -440 830 0 0 {name=RS6 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -460 830 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -440 890 0 0 {name=RS7 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -460 890 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -440 950 0 0 {name=RS8 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -460 950 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -720 950 0 0 {name=RS9 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -740 950 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -720 890 0 0 {name=RS10 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -740 890 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -720 830 0 0 {name=RS11 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -740 830 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -720 770 0 0 {name=RS12 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -740 770 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -720 710 0 0 {name=RS13 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -740 710 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -720 650 0 0 {name=RS14 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -740 650 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -720 590 0 0 {name=RS15 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -740 590 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -720 530 0 0 {name=RS16 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -740 530 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -1000 530 0 0 {name=RS17 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1020 530 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -1000 590 0 0 {name=RS18 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1020 590 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -1000 650 0 0 {name=RS19 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1020 650 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -1000 710 0 0 {name=RS20 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1020 710 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -1000 770 0 0 {name=RS21 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1020 770 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -1000 830 0 0 {name=RS22 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1020 830 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -1000 890 0 0 {name=RS23 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1020 890 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/capa.sym} -300 920 0 0 {name=Cw_SP m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -300 950 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -100 860 0 0 {name=l26 sig_type=std_logic lab=SP}
T {degenerated input pairs} 500 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 100 0 0 {name=MT1 W=10 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 300 0 0 {name=M1 W=16 L=2.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 300 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 100 0 0 {name=MT2 W=10 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 300 0 0 {name=M2 W=16 L=2.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 300 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1060 100 0 0 {name=MT3 W=10 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1060 300 0 0 {name=M3 W=16 L=2.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1080 300 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1420 100 0 0 {name=MT4 W=10 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1420 300 0 0 {name=M4 W=16 L=2.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1440 300 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {tails 10/20, 1 uA each,
long for match} 1600 75 0 0 0.15 0.15 {}
T {inputs 16/2.5 in two fingers,
40 um2 each for match,
bodies on VDD for low kickback} 1600 265 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 200 0 0 {name=RD1 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 200 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 200 0 0 {name=RD2 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {RD 200 um, range for 0.4 V of common mode} 1080 245 0 0 0.15 0.15 {}
C {devices/capa.sym} 380 200 0 0 {name=Cw_S1A m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 380 230 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 740 200 0 0 {name=Cw_S1B m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 740 230 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1140 200 0 0 {name=Cw_S2A m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1140 230 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1500 200 0 0 {name=Cw_S2B m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 900 460 0 0 {name=l39 sig_type=std_logic lab=X}
C {devices/lab_wire.sym} 900 400 0 0 {name=l40 sig_type=std_logic lab=A}
T {loads} 1640 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 460 0 0 {name=RLA1 L=280 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1580 460 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 520 0 0 {name=RLA2 L=280 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1600 550 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {2 x 280 um, X and A
near 1.1 V, gain 3.5} 1615 565 0 0 0.15 0.15 {}
C {devices/capa.sym} 1760 460 0 0 {name=Cw_A m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 490 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 680 0 0 {name=RLX1 L=280 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 680 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 740 0 0 {name=RLX2 L=280 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 740 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1520 680 0 0 {name=Cw_X m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1520 710 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {hysteresis} 1740 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1840 100 0 0 {name=MH1 W=0.5 L=13 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.5/13, 0.1 uA,
sets hysteresis} 1990 75 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1840 190 0 0 {name=MH2 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1860 190 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {switch} 1885 215 0 0 0.15 0.15 {}
C {devices/capa.sym} 1740 190 0 0 {name=Cw_H m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1740 220 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1860 137 0 0 {name=l50 sig_type=std_logic lab=H}
T {second stage} 2200 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2280 100 0 0 {name=MT5 W=5 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {tail 5/5, 2 uA} 2325 125 0 0 0.15 0.15 {}
C {devices/capa.sym} 2360 330 0 0 {name=Cw_S3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2360 360 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2300 200 0 0 {name=l52 sig_type=std_logic lab=S3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 500 0 0 {name=M5 W=6 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 500 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 500 0 1 {name=M6 W=6 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2480 500 0 0 {name=l54 sig_type=std_logic lab=VDD}
T {pair 6/1.5,
weak inversion} 2145 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 700 0 0 {name=MN5 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 700 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 700 0 1 {name=MN6 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2480 700 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2600 660 0 0 {name=Cw_C m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2600 690 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2300 600 0 0 {name=l58 sig_type=std_logic lab=C}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2740 700 0 0 {name=MN7 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2760 700 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2900 620 0 0 {name=Cw_B m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2900 650 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2620 560 0 0 {name=l61 sig_type=std_logic lab=B}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3040 700 0 0 {name=MN8 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3060 700 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {mirrors 1/1, small for speed,
150 um below each for match} 2540 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2120 790 0 0 {name=RM5 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 790 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2480 790 0 0 {name=RM6 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2460 790 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2760 790 0 0 {name=RM7 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2740 790 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3060 790 0 0 {name=RM8 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3040 790 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2760 60 0 0 {name=RP7 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2740 60 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3060 60 0 0 {name=RP8 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3040 60 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2740 120 0 0 {name=MP7 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2760 120 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3040 120 0 0 {name=MP8 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3060 120 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/capa.sym} 2820 330 0 0 {name=Cw_E m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2820 360 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2760 450 0 0 {name=l72 sig_type=std_logic lab=E}
C {devices/lab_wire.sym} 3060 420 0 0 {name=l73 sig_type=std_logic lab=OUT1}
T {output} 3240 330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 480 0 0 {name=MP4 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 640 0 0 {name=MN4 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3320 640 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {drives key_timing} 3345 680 0 0 0.15 0.15 {}
C {devices/capa.sym} 3160 620 0 0 {name=Cw_OUT1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3160 650 0 1 {name=l75 sig_type=std_logic lab=VSS}
