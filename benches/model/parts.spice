* supply, references, the IP's bias, the key driver and the held pair's next stages shared
* by the model's block decks
* the references' resistors are the bench's, so they make no noise
* the key driver is two inverters of kit devices with the drive of key_timing's output stage

vsupply vsup 0 {vdd}
rsupply vsup VDD 1
vss VSS 0 0

vtp_src vtp_src 0 0.85
rtp vtp_src VTP 1k noisy=0
vtn_src vtn_src 0 1.35
rtn vtn_src VTN 1k noisy=0
vcm_src vcm_src 0 1.1
rcm vcm_src VCM 1k noisy=0

xbias IBOTA IBCMFB IBSLICE IBUND ib_key bias_good VDD VSS bias_gen

.subckt key_driver keyin KEY KEYB VDD VSS
xkeybp KEYB keyin VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xkeybn KEYB keyin VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xkeyp KEY KEYB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xkeyn KEY KEYB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends key_driver

* the ADC driver inputs, and the chroma filter into the slicer and the detector
.subckt next_stages OUTP OUTN VTP VTN IBSLICE IBUND VDD VSS
cadcp OUTP 0 2p
cadcn OUTN 0 2p
xfilter OUTP OUTN FP FN VSS chroma_filter
xslicer FP FN VTP VTN sync IBSLICE VDD VSS sync_slicer
xunder FP FN VTP VTN under IBUND VDD VSS undershoot_detector
.ends next_stages
