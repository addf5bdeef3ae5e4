v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 100 -200 0 0 {name=p1 lab=CVBS}
C {devices/iopin.sym} 100 300 0 0 {name=p2 lab=GSENSE}
C {devices/iopin.sym} 1400 -400 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} 1400 100 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} 100 500 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -300 0 0 {name=CP1 model=cap_mim_m3_1 W=28.15 L=28.15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -300 0 0 {name=CP2 model=cap_mim_m3_1 W=28.15 L=28.15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -300 0 0 {name=CP3 model=cap_mim_m3_1 W=28.15 L=28.15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=CP4 model=cap_mim_m3_1 W=28.15 L=28.15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -300 0 0 {name=CP5 model=cap_mim_m3_1 W=28.15 L=28.15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 0 0 {name=CP6 model=cap_mim_m3_1 W=28.15 L=28.15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -300 0 0 {name=CP7 model=cap_mim_m3_1 W=28.15 L=28.15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -300 0 0 {name=CP8 model=cap_mim_m3_1 W=28.15 L=28.15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -300 0 0 {name=CP9 model=cap_mim_m3_1 W=28.15 L=28.15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -300 0 0 {name=CP10 model=cap_mim_m3_1 W=28.15 L=28.15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=CN1 model=cap_mim_m3_1 W=28.15 L=28.15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=CN2 model=cap_mim_m3_1 W=28.15 L=28.15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 200 0 0 {name=CN3 model=cap_mim_m3_1 W=28.15 L=28.15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=CN4 model=cap_mim_m3_1 W=28.15 L=28.15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=CN5 model=cap_mim_m3_1 W=28.15 L=28.15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=CN6 model=cap_mim_m3_1 W=28.15 L=28.15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=CN7 model=cap_mim_m3_1 W=28.15 L=28.15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=CN8 model=cap_mim_m3_1 W=28.15 L=28.15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 200 0 0 {name=CN9 model=cap_mim_m3_1 W=28.15 L=28.15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=CN10 model=cap_mim_m3_1 W=28.15 L=28.15 MF=1 spiceprefix=X}
T {1.60 pF unit, top plate on the held node} 300 -250 0 0 0.12 0.12 {}
T {1.60 pF unit, top plate on the held node} 300 250 0 0 0.12 0.12 {}
T {ten units a side, 16 pF; VSS is the dummy ring's, which no unit uses} 100 560 0 0 0.2 0.2 {}
N 300 -400 400 -400 {}
N 400 -400 500 -400 {}
N 500 -400 600 -400 {}
N 600 -400 700 -400 {}
N 700 -400 800 -400 {}
N 800 -400 900 -400 {}
N 900 -400 1000 -400 {}
N 1000 -400 1100 -400 {}
N 1100 -400 1200 -400 {}
N 1200 -400 1400 -400 {}
N 1100 -200 1200 -200 {}
N 1200 -400 1200 -330 {}
N 1200 -270 1200 -200 {}
N 100 -200 300 -200 {}
N 300 -200 400 -200 {}
N 400 -200 500 -200 {}
N 500 -200 600 -200 {}
N 600 -200 700 -200 {}
N 700 -200 800 -200 {}
N 800 -200 900 -200 {}
N 900 -200 1000 -200 {}
N 1000 -200 1100 -200 {}
N 300 -400 300 -330 {}
N 300 -270 300 -200 {}
N 400 -400 400 -330 {}
N 400 -270 400 -200 {}
N 500 -400 500 -330 {}
N 500 -270 500 -200 {}
N 600 -400 600 -330 {}
N 600 -270 600 -200 {}
N 700 -400 700 -330 {}
N 700 -270 700 -200 {}
N 800 -400 800 -330 {}
N 800 -270 800 -200 {}
N 900 -400 900 -330 {}
N 900 -270 900 -200 {}
N 1000 -400 1000 -330 {}
N 1000 -270 1000 -200 {}
N 1100 -400 1100 -330 {}
N 1100 -270 1100 -200 {}
N 300 100 400 100 {}
N 400 100 500 100 {}
N 500 100 600 100 {}
N 600 100 700 100 {}
N 700 100 800 100 {}
N 800 100 900 100 {}
N 900 100 1000 100 {}
N 1000 100 1100 100 {}
N 1100 100 1200 100 {}
N 1200 100 1400 100 {}
N 1100 300 1200 300 {}
N 1200 100 1200 170 {}
N 1200 230 1200 300 {}
N 100 300 300 300 {}
N 300 300 400 300 {}
N 400 300 500 300 {}
N 500 300 600 300 {}
N 600 300 700 300 {}
N 700 300 800 300 {}
N 800 300 900 300 {}
N 900 300 1000 300 {}
N 1000 300 1100 300 {}
N 300 100 300 170 {}
N 300 230 300 300 {}
N 400 100 400 170 {}
N 400 230 400 300 {}
N 500 100 500 170 {}
N 500 230 500 300 {}
N 600 100 600 170 {}
N 600 230 600 300 {}
N 700 100 700 170 {}
N 700 230 700 300 {}
N 800 100 800 170 {}
N 800 230 800 300 {}
N 900 100 900 170 {}
N 900 230 900 300 {}
N 1000 100 1000 170 {}
N 1000 230 1000 300 {}
N 1100 100 1100 170 {}
N 1100 230 1100 300 {}
