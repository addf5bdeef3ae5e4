* clamp core operating point and supply current, keyed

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

vcvbs cvbs_src 0 0.6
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
op
let d_error_mv = 1000*(v(OUTP)-v(OUTN)+0.5)
let cm_error_mv = 1000*((v(OUTP)+v(OUTN))/2-1.1)
let idd_ota_ua = 1e6*i(vdd_ota)
let idd_cmfb_ua = 1e6*i(vdd_cmfb)
print d_error_mv cm_error_mv idd_ota_ua idd_cmfb_ua
print v(xota.fp) v(xota.fn) v(xota.ta) v(xota.tb) v(xota.vbn) v(cmc) v(xota.pg) v(IBOTA) v(xcmfb.ct)
.endc
.end
