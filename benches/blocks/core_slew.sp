* clamp core keyed slew, 0.5 V step on CVBS

.include build/corners/tt.spice
.include build/netlist/coupling_cap.spice
.include build/netlist/clamp_switch.spice
.include build/netlist/clamp_ota.spice
.include build/netlist/clamp_cmfb.spice
.options num_threads=1

vsupply vsup 0 {vdd}
rsupply vsup VDD 1
vss VSS 0 0

* separate supply feeds to split the current by cell
vdd_ota VDD VDDOTA 0
vdd_cmfb VDD VDDCMFB 0

vcvbs cvbs_src 0 pwl(0 0.6 1u 0.6 1.2u 0.1)
rcvbs cvbs_src CVBS 75
vgsense gsense_src 0 0
rgsense gsense_src GSENSE 75
coutp OUTP 0 2.5p
coutn OUTN 0 2.5p

vtp_src vtp_src 0 0.85
rtp vtp_src VTP 1k
vtn_src vtn_src 0 1.35
rtn vtn_src VTN 1k
vcm_src vcm_src 0 1.1
rcm vcm_src VCM 1k

vkey KEY 0 {vdd}
vkeyb KEYB 0 0
ib_ota IBOTA 0 5u
ib_cmfb IBCMFB 0 5u

xcap CVBS GSENSE OUTP OUTN VSS coupling_cap
xswitch OUTP OUTN OAP OAN KEY KEYB VDD VSS clamp_switch
xota OAP OAN OAP OAN VTP VTN CMC IBOTA VDDOTA VSS clamp_ota
xcmfb OAP OAN VCM CMC IBCMFB VDDCMFB VSS clamp_cmfb


.control
set num_threads=1
tran 5n 8u
meas tran outp_low find v(OUTP) at=1.25u
meas tran t20 when v(OUTP)=0.67 rise=1
meas tran t80 when v(OUTP)=0.82 rise=1
let slew_v_per_us = 0.15/(t80-t20)/1e6
let d_end_mv = 1000*(v(OUTP)-v(OUTN)+0.5)
meas tran d_error_end_mv find d_end_mv at=8u
set fig_slew = "$&slew_v_per_us"
echo "slew_v_per_us = $fig_slew"
wrdata build/blocks/core/slew_tt.txt v(OUTP) v(OUTN)
.endc
.end
