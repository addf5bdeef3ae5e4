* held sync tip of the clamp core: an auto-zero phase, then one key on the tip from a pair
* preset 50 mV off in D and in common mode, then the held level after the key opens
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

* the input phase from 4 to 10.05 us and the sample phase from 4 to 10 us once the bias is up,
* then the key from 18 to 19.4 us, each through two kit inverters
vazin azin 0 pwl(0 0 4u 0 4.005u {vdd} 10u {vdd} 10.005u 0)
vaziin aziin 0 pwl(0 0 4u 0 4.005u {vdd} 10.05u {vdd} 10.055u 0)
vkeyin keyin 0 pwl(0 0 18u 0 18.005u {vdd} 19.4u {vdd} 19.405u 0)
xazbp AZB azin VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xazbn AZB azin VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xazp AZ AZB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xazn AZ AZB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xazibp AZIB aziin VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xazibn AZIB aziin VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xazip AZI AZIB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xazin AZI AZIB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xkeybp KEYB keyin VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xkeybn KEYB keyin VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xkeyp KEY KEYB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xkeyn KEY KEYB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

xcore CVBS GSENSE OUTP OUTN VTP VTN VCM KEY KEYB AZ AZB AZI AZIB IBOTA IBCMFB VDD VSS clamp_core

.ic v(OUTP)=0.925 v(OUTN)=1.375
.save v(OUTP) v(OUTN) v(vtp_src) v(vtn_src)

.control
tran 10n 22u
let d = v(OUTP) - v(OUTN)
let target = v(vtp_src) - v(vtn_src)
meas tran d_held avg d from=20u to=22u
meas tran d_target avg target from=20u to=22u
let held_mv = 1000*(d_held - d_target)
echo "held_mv = $&held_mv"
.endc
.end
