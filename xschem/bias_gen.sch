v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {start-up} -20 -790 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 -600 0 0 {name=MU1 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 -600 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 -480 0 0 {name=MU2 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 -480 0 1 {name=l4 sig_type=std_logic lab=VDD}
N 60 -570 60 -510 {lab=U1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 -360 0 0 {name=MU3 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -360 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 -360 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 60 -450 60 -390 {lab=U2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 -240 0 0 {name=MU4 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 -240 0 1 {name=l8 sig_type=std_logic lab=VDD}
N 60 -330 60 -270 {lab=U3}
N 60 -630 60 -700 {lab=VDD}
T {0.42/20 each, four in series
for 0.3 to 0.7 uA of pull-up} -230 -520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 400 0 0 {name=M9 W=40 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 60 400 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 60 430 60 520 {lab=VSS}
T {40/2, twice M1, so ST falls
once the reference runs} -230 330 0 0 0.15 0.15 {}
N 60 -210 60 -130 {lab=ST}
N 60 -130 60 0 {lab=ST}
N 60 0 60 370 {lab=ST}
C {devices/lab_wire.sym} 60 -130 0 1 {name=l10 sig_type=std_logic lab=ST}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 0 0 0 {name=M10 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 240 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {1/1 kick
from PB into NB} 265 -50 0 0 0.15 0.15 {}
N 60 0 200 0 {lab=ST}
N 240 -30 240 -660 {lab=PB}
N 240 30 240 240 {lab=NB}
N 20 400 0 400 {lab=NB}
N 0 400 0 240 {lab=NB}
N 0 240 420 240 {lab=NB}
N 420 240 1260 240 {lab=NB}
T {PTAT multiplier, n VT ln 8 / R1} 380 -790 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -600 0 0 {name=MP2 W=5 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {5/10 mirror,
long for output
resistance} 495 -602 0 0 0.2 0.2 {}
N 420 -630 420 -700 {lab=VDD}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l12 sig_type=std_logic lab=VDD}
N 380 -600 360 -600 {lab=PB}
N 360 -600 360 -660 {lab=PB}
N 420 -570 420 370 {lab=NB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 400 0 0 {name=M1 W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 400 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 420 430 420 520 {lab=VSS}
N 380 400 360 400 {lab=NB}
N 360 400 360 340 {lab=NB}
N 360 340 420 340 {lab=NB}
T {20/2, weak inversion at 1 uA} 445 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 300 0 0 {name=M2A W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 300 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 620 270 620 200 {lab=PB}
N 620 330 620 360 {lab=NS}
N 580 300 560 300 {lab=NB}
N 560 300 560 240 {lab=NB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 300 0 0 {name=M2B W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 300 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 720 270 720 200 {lab=PB}
N 720 330 720 360 {lab=NS}
N 680 300 660 300 {lab=NB}
N 660 300 660 240 {lab=NB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 300 0 0 {name=M2C W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 300 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 820 270 820 200 {lab=PB}
N 820 330 820 360 {lab=NS}
N 780 300 760 300 {lab=NB}
N 760 300 760 240 {lab=NB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 300 0 0 {name=M2D W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 300 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 920 270 920 200 {lab=PB}
N 920 330 920 360 {lab=NS}
N 880 300 860 300 {lab=NB}
N 860 300 860 240 {lab=NB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 300 0 0 {name=M2E W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 1020 270 1020 200 {lab=PB}
N 1020 330 1020 360 {lab=NS}
N 980 300 960 300 {lab=NB}
N 960 300 960 240 {lab=NB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 300 0 0 {name=M2F W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 1120 270 1120 200 {lab=PB}
N 1120 330 1120 360 {lab=NS}
N 1080 300 1060 300 {lab=NB}
N 1060 300 1060 240 {lab=NB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 300 0 0 {name=M2G W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 1220 270 1220 200 {lab=PB}
N 1220 330 1220 360 {lab=NS}
N 1180 300 1160 300 {lab=NB}
N 1160 300 1160 240 {lab=NB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 300 0 0 {name=M2H W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 1320 270 1320 200 {lab=PB}
N 1320 330 1320 360 {lab=NS}
N 1280 300 1260 300 {lab=NB}
N 1260 300 1260 240 {lab=NB}
T {eight units of 20/2 like M1, K = 8} 580 140 0 0 0.15 0.15 {}
N 620 200 1420 200 {lab=PB}
N 1420 200 1420 -570 {lab=PB}
N 620 360 1500 360 {lab=NS}
N 1500 360 1500 400 {lab=NS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 430 0 0 {name=R1 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
T {80 um, sets the PTAT
half to 1 uA} 1625 458 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1480 430 0 0 {name=l22 sig_type=std_logic lab=VSS}
N 1500 460 1500 520 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -600 0 0 {name=MP1 W=5 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 1420 -630 1420 -700 {lab=VDD}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l23 sig_type=std_logic lab=VDD}
N 1380 -600 1360 -600 {lab=PB}
N 1360 -600 1360 -540 {lab=PB}
N 1360 -540 1420 -540 {lab=PB}
N 1360 -600 1360 -660 {lab=PB}
C {devices/lab_wire.sym} 1420 100 0 1 {name=l24 sig_type=std_logic lab=PB}
C {devices/lab_wire.sym} 420 100 0 1 {name=l25 sig_type=std_logic lab=NB}
C {devices/lab_wire.sym} 1000 360 0 1 {name=l26 sig_type=std_logic lab=NS}
T {VGS / R2} 1560 -790 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -600 0 0 {name=MP3 W=5 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {PTAT copy into MA} 1645 -642 0 0 0.2 0.2 {}
N 1620 -630 1620 -700 {lab=VDD}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 1580 -600 1560 -600 {lab=PB}
N 1560 -600 1560 -660 {lab=PB}
N 1620 -570 1620 370 {lab=DA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 400 0 0 {name=MA W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 1620 430 1620 520 {lab=VSS}
T {20/2 like M1, its VGS
is held across R2} 1645 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 100 0 0 {name=MF W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {10/1 follower
driving R2} 1845 60 0 0 0.15 0.15 {}
N 1780 100 1620 100 {lab=DA}
N 1820 130 1820 300 {lab=VG}
N 1580 400 1560 400 {lab=VG}
N 1560 400 1560 300 {lab=VG}
N 1560 300 1950 300 {lab=VG}
C {sky130_fd_pr/res_high_po_0p35.sym} 1950 330 0 0 {name=R2A L=287.5 model=res_high_po_0p35 spiceprefix=X mult=1}
T {two of 287.5 um,
1.44 uA at tt} 1985 288 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1950 430 0 0 {name=R2B L=287.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1930 330 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1930 430 0 0 {name=l31 sig_type=std_logic lab=VSS}
N 1950 360 1950 400 {lab=R2M}
N 1950 460 1950 520 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -600 0 0 {name=MP4 W=5 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 1820 -630 1820 -700 {lab=VDD}
C {devices/lab_pin.sym} 1820 -600 0 1 {name=l32 sig_type=std_logic lab=VDD}
N 1820 -570 1820 70 {lab=PC}
N 1780 -600 1760 -600 {lab=PC}
N 1760 -600 1760 -540 {lab=PC}
N 1760 -540 1820 -540 {lab=PC}
N 1760 -600 1760 -680 {lab=PC}
C {devices/lab_wire.sym} 1620 -250 0 1 {name=l33 sig_type=std_logic lab=DA}
C {devices/lab_wire.sym} 1820 -250 0 1 {name=l34 sig_type=std_logic lab=PC}
C {devices/lab_wire.sym} 1700 300 0 1 {name=l35 sig_type=std_logic lab=VG}
T {sum and outputs} 2080 -790 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -600 0 0 {name=MP5 W=5 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {PTAT copy} 2145 -642 0 0 0.2 0.2 {}
N 2120 -630 2120 -700 {lab=VDD}
C {devices/lab_pin.sym} 2120 -600 0 1 {name=l36 sig_type=std_logic lab=VDD}
N 2080 -600 2060 -600 {lab=PB}
N 2060 -600 2060 -660 {lab=PB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2250 -600 0 0 {name=MP6 W=5 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {CTAT copy} 2315 -602 0 0 0.2 0.2 {}
N 2270 -630 2270 -700 {lab=VDD}
C {devices/lab_pin.sym} 2270 -600 0 1 {name=l37 sig_type=std_logic lab=VDD}
N 2230 -600 2210 -600 {lab=PC}
N 2210 -600 2210 -680 {lab=PC}
N 2120 -570 2120 -500 {lab=NO}
N 2120 -500 2270 -500 {lab=NO}
N 2270 -500 2270 -570 {lab=NO}
N 2200 -500 2200 370 {lab=NO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2180 400 0 0 {name=MO W=4 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2200 400 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 2200 430 2200 520 {lab=VSS}
N 2160 400 2140 400 {lab=NO}
N 2140 400 2140 340 {lab=NO}
N 2140 340 2200 340 {lab=NO}
N 2140 400 2140 470 {lab=NO}
T {4/4 diode, 2.5 uA} 2225 430 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 2200 -250 0 1 {name=l39 sig_type=std_logic lab=NO}
T {reference up} 2460 -790 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -600 0 0 {name=MPC W=2.5 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {half of the CTAT current} 2525 -572 0 0 0.2 0.2 {}
N 2520 -630 2520 -700 {lab=VDD}
C {devices/lab_pin.sym} 2520 -600 0 1 {name=l40 sig_type=std_logic lab=VDD}
N 2480 -600 2460 -600 {lab=PC}
N 2460 -600 2460 -680 {lab=PC}
N 2520 -570 2520 -30 {lab=LEVEL}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 0 0 0 {name=RC1 L=280 model=res_high_po_0p35 spiceprefix=X mult=1}
T {5 x 280 um, LEVEL is
1.25 x VG when up} 2675 -12 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 80 0 0 {name=RC2 L=280 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 80 0 0 {name=l42 sig_type=std_logic lab=VSS}
N 2520 30 2520 50 {lab=RC1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 160 0 0 {name=RC3 L=280 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 160 0 0 {name=l43 sig_type=std_logic lab=VSS}
N 2520 110 2520 130 {lab=RC2}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 240 0 0 {name=RC4 L=280 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 240 0 0 {name=l44 sig_type=std_logic lab=VSS}
N 2520 190 2520 210 {lab=RC3}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 320 0 0 {name=RC5 L=280 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 320 0 0 {name=l45 sig_type=std_logic lab=VSS}
N 2520 270 2520 290 {lab=RC4}
N 2520 350 2520 520 {lab=VSS}
N 2520 -100 2600 -100 {lab=LEVEL}
N 2600 -100 2600 400 {lab=LEVEL}
N 2600 400 2630 400 {lab=LEVEL}
C {devices/lab_wire.sym} 2520 -250 0 1 {name=l46 sig_type=std_logic lab=LEVEL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2650 400 0 0 {name=MC W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {20/2 like MA} 2685 358 0 0 0.2 0.2 {}
N 2670 430 2670 520 {lab=VSS}
C {devices/lab_pin.sym} 2670 400 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2650 -600 0 0 {name=MPR W=0.42 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42/10,
about 0.1 uA} 2765 -612 0 0 0.2 0.2 {}
N 2670 -630 2670 -700 {lab=VDD}
C {devices/lab_pin.sym} 2670 -600 0 1 {name=l48 sig_type=std_logic lab=VDD}
N 2630 -600 2610 -600 {lab=PB}
N 2610 -600 2610 -660 {lab=PB}
N 2670 -570 2670 370 {lab=REF_LOW}
C {devices/lab_wire.sym} 2670 -250 0 1 {name=l49 sig_type=std_logic lab=REF_LOW}
T {supply up} 2960 -790 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 -560 0 0 {name=RS1 L=260 model=res_high_po_0p35 spiceprefix=X mult=1}
T {3 x 260 um, 1.7 V below
VDD when up} 3025 -532 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2980 -560 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 -460 0 0 {name=RS2 L=260 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2980 -460 0 0 {name=l51 sig_type=std_logic lab=VSS}
N 3000 -530 3000 -490 {lab=RS1}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 -360 0 0 {name=RS3 L=260 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2980 -360 0 0 {name=l52 sig_type=std_logic lab=VSS}
N 3000 -430 3000 -390 {lab=RS2}
N 3000 -590 3000 -700 {lab=VDD}
N 3000 -330 3000 370 {lab=SUPPLY_SENSE}
C {devices/lab_wire.sym} 3000 -250 0 1 {name=l53 sig_type=std_logic lab=SUPPLY_SENSE}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2980 400 0 0 {name=MS W=4 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3000 400 0 1 {name=l54 sig_type=std_logic lab=VSS}
N 3000 430 3000 520 {lab=VSS}
N 2960 400 2940 400 {lab=NO}
N 2940 400 2940 470 {lab=NO}
T {MS 4/4 like MO, 2.5 uA} 2850 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3150 400 0 0 {name=MQ W=4 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 3170 430 3170 520 {lab=VSS}
C {devices/lab_pin.sym} 3170 400 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {MQ 4/4} 3175 460 0 0 0.15 0.15 {}
N 3130 400 3110 400 {lab=SUPPLY_SENSE}
N 3110 400 3110 0 {lab=SUPPLY_SENSE}
N 3110 0 3000 0 {lab=SUPPLY_SENSE}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3150 -600 0 0 {name=MPQ W=0.42 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42/10,
about 0.1 uA} 3265 -612 0 0 0.2 0.2 {}
N 3170 -630 3170 -700 {lab=VDD}
C {devices/lab_pin.sym} 3170 -600 0 1 {name=l56 sig_type=std_logic lab=VDD}
N 3130 -600 3110 -600 {lab=PB}
N 3110 -600 3110 -660 {lab=PB}
N 3170 -570 3170 370 {lab=SUPPLY_LOW}
C {devices/lab_wire.sym} 3170 -250 0 1 {name=l57 sig_type=std_logic lab=SUPPLY_LOW}
T {bias good} 3560 -790 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 400 0 0 {name=MG1 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 3320 430 3320 520 {lab=VSS}
C {devices/lab_pin.sym} 3320 400 0 1 {name=l58 sig_type=std_logic lab=VSS}
N 3280 400 3260 400 {lab=SUPPLY_LOW}
N 3260 400 3260 200 {lab=SUPPLY_LOW}
N 3260 200 3170 200 {lab=SUPPLY_LOW}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3450 400 0 0 {name=MG2 W=4 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 3470 430 3470 520 {lab=VSS}
C {devices/lab_pin.sym} 3470 400 0 1 {name=l59 sig_type=std_logic lab=VSS}
N 3430 400 3410 400 {lab=ST}
N 3410 400 3410 -130 {lab=ST}
N 3410 -130 60 -130 {lab=ST}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 400 0 0 {name=MG3 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 2820 430 2820 520 {lab=VSS}
C {devices/lab_pin.sym} 2820 400 0 1 {name=l60 sig_type=std_logic lab=VSS}
N 2780 400 2760 400 {lab=REF_LOW}
N 2760 400 2760 250 {lab=REF_LOW}
N 2760 250 2670 250 {lab=REF_LOW}
N 2820 370 2820 340 {lab=GOOD_RC}
N 3320 370 3320 340 {lab=GOOD_RC}
N 3470 370 3470 340 {lab=GOOD_RC}
N 2820 340 3760 340 {lab=GOOD_RC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 -600 0 0 {name=MPG W=0.42 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42/10, about 0.1 uA
into 0.2 pF, 3 us delay} 3635 -652 0 0 0.2 0.2 {}
N 3620 -630 3620 -700 {lab=VDD}
C {devices/lab_pin.sym} 3620 -600 0 1 {name=l61 sig_type=std_logic lab=VDD}
N 3580 -600 3560 -600 {lab=PB}
N 3560 -600 3560 -660 {lab=PB}
N 3620 -570 3620 340 {lab=GOOD_RC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 430 0 0 {name=CG W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3700 400 3700 340 {lab=GOOD_RC}
N 3700 460 3700 520 {lab=VSS}
C {devices/lab_wire.sym} 3620 -250 0 1 {name=l62 sig_type=std_logic lab=GOOD_RC}
T {pull-downs 1/1, 4/1 and 1/1} 2830 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3800 -600 0 0 {name=MPI1 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 3820 -630 3820 -700 {lab=VDD}
C {devices/lab_pin.sym} 3820 -600 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3800 400 0 0 {name=MNI1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 3820 430 3820 520 {lab=VSS}
C {devices/lab_pin.sym} 3820 400 0 1 {name=l64 sig_type=std_logic lab=VSS}
N 3780 -600 3760 -600 {lab=GOOD_RC}
N 3760 -600 3760 400 {lab=GOOD_RC}
N 3760 400 3780 400 {lab=GOOD_RC}
N 3820 -570 3820 370 {lab=GOOD_B}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3950 -600 0 0 {name=MPI2 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 3970 -630 3970 -700 {lab=VDD}
C {devices/lab_pin.sym} 3970 -600 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3950 400 0 0 {name=MNI2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 3970 430 3970 520 {lab=VSS}
C {devices/lab_pin.sym} 3970 400 0 1 {name=l66 sig_type=std_logic lab=VSS}
N 3930 -600 3910 -600 {lab=GOOD_B}
N 3910 -600 3910 400 {lab=GOOD_B}
N 3910 400 3930 400 {lab=GOOD_B}
N 3970 -570 3970 370 {lab=BIAS_GOOD}
N 3820 0 3910 0 {lab=GOOD_B}
N 3970 -200 4700 -200 {lab=BIAS_GOOD}
C {devices/opin.sym} 4700 -200 0 0 {name=p1 lab=BIAS_GOOD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4100 400 0 0 {name=MO1 W=8 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 4120 430 4120 520 {lab=VSS}
C {devices/lab_pin.sym} 4120 400 0 1 {name=l67 sig_type=std_logic lab=VSS}
N 4080 400 4060 400 {lab=NO}
N 4060 400 4060 470 {lab=NO}
N 4120 370 4120 100 {lab=IB_OTA}
N 4120 100 4700 100 {lab=IB_OTA}
C {devices/opin.sym} 4700 100 0 0 {name=p2 lab=IB_OTA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 400 0 0 {name=MO2 W=8 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 4220 430 4220 520 {lab=VSS}
C {devices/lab_pin.sym} 4220 400 0 1 {name=l68 sig_type=std_logic lab=VSS}
N 4180 400 4160 400 {lab=NO}
N 4160 400 4160 470 {lab=NO}
N 4220 370 4220 150 {lab=IB_CMFB}
N 4220 150 4700 150 {lab=IB_CMFB}
C {devices/opin.sym} 4700 150 0 0 {name=p3 lab=IB_CMFB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4300 400 0 0 {name=MO3 W=8 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 4320 430 4320 520 {lab=VSS}
C {devices/lab_pin.sym} 4320 400 0 1 {name=l69 sig_type=std_logic lab=VSS}
N 4280 400 4260 400 {lab=NO}
N 4260 400 4260 470 {lab=NO}
N 4320 370 4320 200 {lab=IB_SLICE}
N 4320 200 4700 200 {lab=IB_SLICE}
C {devices/opin.sym} 4700 200 0 0 {name=p4 lab=IB_SLICE}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4400 400 0 0 {name=MO4 W=4 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 4420 430 4420 520 {lab=VSS}
C {devices/lab_pin.sym} 4420 400 0 1 {name=l70 sig_type=std_logic lab=VSS}
N 4380 400 4360 400 {lab=NO}
N 4360 400 4360 470 {lab=NO}
N 4420 370 4420 250 {lab=IB_UND}
N 4420 250 4700 250 {lab=IB_UND}
C {devices/opin.sym} 4700 250 0 0 {name=p5 lab=IB_UND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 400 0 0 {name=MO5 W=8 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 4520 430 4520 520 {lab=VSS}
C {devices/lab_pin.sym} 4520 400 0 1 {name=l71 sig_type=std_logic lab=VSS}
N 4480 400 4460 400 {lab=NO}
N 4460 400 4460 470 {lab=NO}
N 4520 370 4520 300 {lab=IB_KEY}
N 4520 300 4700 300 {lab=IB_KEY}
C {devices/opin.sym} 4700 300 0 0 {name=p6 lab=IB_KEY}
T {8/4, twice MO, 5 uA, but IB_UND 4/4 for 2.5 uA,
the undershoot detector's whole reference} 4080 560 0 0 0.15 0.15 {}
N 2140 470 4460 470 {lab=NO}
N 240 -660 3560 -660 {lab=PB}
N 1760 -680 2460 -680 {lab=PC}
N -200 -700 3970 -700 {lab=VDD}
N -200 520 4520 520 {lab=VSS}
C {devices/iopin.sym} -200 -700 0 1 {name=p7 lab=VDD}
C {devices/iopin.sym} -200 520 0 1 {name=p8 lab=VSS}
N 420 -300 460 -300 {lab=NB}
C {devices/capa.sym} 460 -270 0 0 {name=Cw_NB value=5f m=1}
C {devices/lab_pin.sym} 460 -240 0 1 {name=l72 sig_type=std_logic lab=VSS}
N 1420 -300 1460 -300 {lab=PB}
C {devices/capa.sym} 1460 -270 0 0 {name=Cw_PB value=20f m=1}
C {devices/lab_pin.sym} 1460 -240 0 1 {name=l73 sig_type=std_logic lab=VSS}
N 1620 -300 1660 -300 {lab=DA}
C {devices/capa.sym} 1660 -270 0 0 {name=Cw_DA value=5f m=1}
C {devices/lab_pin.sym} 1660 -240 0 1 {name=l74 sig_type=std_logic lab=VSS}
N 1820 -300 1860 -300 {lab=PC}
C {devices/capa.sym} 1860 -270 0 0 {name=Cw_PC value=5f m=1}
C {devices/lab_pin.sym} 1860 -240 0 1 {name=l75 sig_type=std_logic lab=VSS}
N 2200 -300 2240 -300 {lab=NO}
C {devices/capa.sym} 2240 -270 0 0 {name=Cw_NO value=20f m=1}
C {devices/lab_pin.sym} 2240 -240 0 1 {name=l76 sig_type=std_logic lab=VSS}
N 2520 -300 2560 -300 {lab=LEVEL}
C {devices/capa.sym} 2560 -270 0 0 {name=Cw_LEVEL value=5f m=1}
C {devices/lab_pin.sym} 2560 -240 0 1 {name=l77 sig_type=std_logic lab=VSS}
N 2670 -300 2710 -300 {lab=REF_LOW}
C {devices/capa.sym} 2710 -270 0 0 {name=Cw_REF_LOW value=5f m=1}
C {devices/lab_pin.sym} 2710 -240 0 1 {name=l78 sig_type=std_logic lab=VSS}
N 3000 50 3040 50 {lab=SUPPLY_SENSE}
C {devices/capa.sym} 3040 80 0 0 {name=Cw_SUPPLY_SENSE value=5f m=1}
C {devices/lab_pin.sym} 3040 110 0 1 {name=l79 sig_type=std_logic lab=VSS}
N 3170 50 3210 50 {lab=SUPPLY_LOW}
C {devices/capa.sym} 3210 80 0 0 {name=Cw_SUPPLY_LOW value=5f m=1}
C {devices/lab_pin.sym} 3210 110 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1440 390 0 0 {name=Cw_NS value=5f m=1}
C {devices/lab_pin.sym} 1440 420 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1880 330 0 0 {name=Cw_VG value=5f m=1}
C {devices/lab_pin.sym} 1880 360 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 150 -100 0 0 {name=Cw_ST value=20f m=1}
C {devices/lab_pin.sym} 150 -70 0 1 {name=l83 sig_type=std_logic lab=VSS}
