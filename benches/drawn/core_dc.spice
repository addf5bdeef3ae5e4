* OTA and CMFB held in the keyed state, each on its own supply feed, both
* biased by the IP's bias_gen; included by the OTA and CMFB benches, which first
* find the levels that the sample phase stores on the hold capacitors and then
* hold them there with the auto-zero phases low

vsupply vsup 0 {vdd}
rsupply vsup VDD 1
vss VSS 0 0
vdd_ota VDD VDDOTA 0
vdd_cmfb VDD VDDCMFB 0

vtp_src vtp_src 0 0.85
rtp vtp_src VTP 1k
vtn_src vtn_src 0 1.35
rtn vtn_src VTN 1k
vcm_src vcm_src 0 1.1
rcm vcm_src VCM 1k

xbias IBOTA IBCMFB ib_slice ib_und ib_key bias_good VDD VSS bias_gen

* the clamped pair's load while keyed
coutp OAP 0 18p
coutn OAN 0 18p

* auto-zero phases, each through two inverters of kit devices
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

xota OAP OAN OAP OAN VTP VTN CMC AZ AZB AZI AZIB IBOTA VDDOTA VSS clamp_ota

* the hold capacitors' levels, held through 1 ohm once the benches have found them
vholdp holdp 0 0.85
rholdp holdp xota.CAZP 1e15
vholdn holdn 0 1.35
rholdn holdn xota.CAZN 1e15
xcmfb OAP OAN VCM CMC IBCMFB VDDCMFB VSS clamp_cmfb
