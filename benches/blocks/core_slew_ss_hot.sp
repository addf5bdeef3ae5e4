* clamp core keyed slew, 0.5 V step on CVBS, ss at 3.0 V and 125 C with high passives
* expects: slew_v_per_us d_error_end_mv

.include build/corners/ss_cold.spice
.include build/netlist/coupling_cap.spice
.include build/netlist/clamp_switch.spice
.include build/netlist/clamp_ota.spice
.include build/netlist/clamp_cmfb.spice
.include build/netlist/chroma_filter.spice
.include build/netlist/bias_gen.spice
.options num_threads=1

vsupply vsup 0 {vdd}
rsupply vsup VDD 1
vss VSS 0 0

* separate supply feeds to split the current by cell
vdd_ota VDD VDDOTA 0
vdd_cmfb VDD VDDCMFB 0

vtp_src vtp_src 0 0.85
rtp vtp_src VTP 1k
vtn_src vtn_src 0 1.35
rtn vtn_src VTN 1k
vcm_src vcm_src 0 1.1
rcm vcm_src VCM 1k

* the bias of the IP, its unused outputs left open
xbias IBOTA IBCMFB ib_slice ib_und ib_key bias_good VDD VSS bias_gen

* key held closed through two inverters of kit devices
vkeyin keyin 0 {vdd}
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

* 0.5 V fall on CVBS while keyed, node load of ADC inputs and the chroma filter
vcvbs cvbs_src 0 pwl(0 0.6 1u 0.6 1.2u 0.1)
rcvbs cvbs_src CVBS 75
vgsense gsense_src 0 0
rgsense gsense_src GSENSE 75
cadcp OUTP 0 2p
cadcn OUTN 0 2p
xfilter OUTP OUTN FP FN VSS chroma_filter

xcap CVBS GSENSE OUTP OUTN VSS coupling_cap
xswitch OUTP OUTN OAP OAN KEY KEYB VDD VSS clamp_switch
xota OAP OAN OAP OAN VTP VTN CMC AZ AZB AZI AZIB IBOTA VDDOTA VSS clamp_ota
xcmfb OAP OAN VCM CMC IBCMFB VDDCMFB VSS clamp_cmfb

* the hold capacitors on the references, no correction stored
.ic v(xota.CAZP)=0.85 v(xota.CAZN)=1.35

.control
set num_threads=1
* the ss_cold models and supply at 125 C, a crossing that the sign-off corners do not reach
option temp=125
tran 5n 8u
meas tran t20 when v(OUTP)=0.67 rise=1
meas tran t80 when v(OUTP)=0.82 rise=1
let slew_v_per_us = 0.15/(t80-t20)/1e6
let d_end_mv = 1000*(v(OUTP)-v(OUTN)+0.5)
meas tran d_error_end_mv find d_end_mv at=8u
set fig_slew = "$&slew_v_per_us"
echo "slew_v_per_us = $fig_slew"
wrdata build/blocks/core/slew_ss_hot.txt v(OUTP) v(OUTN)
.endc
.end
