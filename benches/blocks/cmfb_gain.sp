* clamp_cmfb error amplifier gain from the sensed common mode to CMC, on the bias of the IP
* expects: cmfb_gain cmc_v idd_cmfb_ua
.include build/corners/tt.spice
.include build/netlist/bias_gen.spice
.include build/netlist/clamp_cmfb.spice
.include build/netlist/clamp_ota.spice
.options num_threads=1

vsupply vsup 0 {vdd}
rsupply vsup VDD 1
vss VSS 0 0
vdd_cmfb VDD VDDCMFB 0
xbias IBOTA IBCMFB ib_slice ib_und ib_key bias_good VDD VSS bias_gen

* both outputs driven together through 1 kohm, the OTA's sinks on CMC as the load, its
* auto-zero phases held low
vcm_src vcm_src 0 1.1
rcm vcm_src VCM 1k
vout out_src 0 1.1
rop out_src OAP 1k
ron out_src OAN 1k
xcmfb OAP OAN VCM CMC IBCMFB VDDCMFB VSS clamp_cmfb
vtp VTP 0 0.85
vtn VTN 0 1.35
xota OAPX OANX OAPX OANX VTP VTN CMC VSS VDD VSS VDD IBOTA VDD VSS clamp_ota

.control
set num_threads=1
dc vout 1.09 1.11 0.0005
let gain = deriv(v(CMC))
let icmfb = 1e6*i(vdd_cmfb)
meas dc cmfb_gain find gain at=1.1
meas dc cmc_v find v(CMC) at=1.1
meas dc idd_cmfb_ua find icmfb at=1.1
.endc
.end
