* keyed settling of the clamped pair from a preset 50 mV off in D and in
* common mode, the key closed at 8 us once the bias is up
.options num_threads=1

vsupply vsup 0 {vdd}
rsupply vsup VDD 1
vss VSS 0 0

vtp_src vtp_src 0 0.85
rtp vtp_src VTP 1k
vtn_src vtn_src 0 1.35
rtn vtn_src VTN 1k
vcm_src vcm_src 0 1.1
rcm vcm_src VCM 1k

* sync tip on both pins
vcvbs cvbs_src 0 0.3
rcvbs cvbs_src CVBS 75
vgsense gsense_src 0 0.3
rgsense gsense_src GSENSE 75
cadcp OUTP 0 2p
cadcn OUTN 0 2p

xbias IBOTA IBCMFB ib_slice ib_und ib_key bias_good VDD VSS bias_gen

* key through two kit inverters
vkeyin keyin 0 pwl(0 0 8u 0 8.005u {vdd})
xkeybp KEYB keyin VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xkeybn KEYB keyin VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xkeyp KEY KEYB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xkeyn KEY KEYB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* auto-zero phases held low, each through two inverters of kit devices
vazin azin 0 0
xazbp AZB azin VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xazbn AZB azin VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xazp AZ AZB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xazn AZ AZB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vaziin aziin 0 0
xazibp AZIB aziin VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xazibn AZIB aziin VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xazip AZI AZIB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xazin AZI AZIB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

xcore CVBS GSENSE OUTP OUTN VTP VTN VCM KEY KEYB AZ AZB AZI AZIB IBOTA IBCMFB VDD VSS clamp_core

.ic v(OUTP)=0.925 v(OUTN)=1.375 v(xcore.xota.CAZP)=0.85 v(xcore.xota.CAZN)=1.35
.save v(OUTP) v(OUTN)

.control
tran 10n 20u
let d = v(OUTP) - v(OUTN)
meas tran d_window find d at=9.4u
meas tran d_final find d at=19.9u
let settle_mv = 1000*abs(d_window - d_final)
echo "settle_mv = $&settle_mv"
.endc
.end
