* clamp core auto-zero over one line: offset on D before and after AZ, nominal and over 40 mismatch seeds, OAP's settling and the OTA's current, tt
* expects: offset_no_az_mv offset_mv oap_settle_mv oan_settle_mv idd_ota_ua idd_ota_az_ua sigma_no_az_mv mean_no_az_mv sigma_mv mean_mv worst_mv

.include build/corners/tt.spice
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

* separate supply feed to take the OTA's own current
vdd_ota VDD VDDOTA 0

vtp_src vtp_src 0 0.85
rtp vtp_src VTP 1k
vtn_src vtn_src 0 1.35
rtn vtn_src VTN 1k
vcm_src vcm_src 0 1.1
rcm vcm_src VCM 1k

* the bias of the IP, its unused outputs left open
xbias IBOTA IBCMFB ib_slice ib_und ib_key bias_good VDD VSS bias_gen

* each phase and its complement through two inverters of kit devices
.subckt phase_driver in PHASE PHASEB VDD VSS
xbp PHASEB in VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbn PHASEB in VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xp PHASE PHASEB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xn PHASE PHASEB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends phase_driver

* a line: key at 1 us for 1.4 us, AZ 10 us after the key rose for 6 us inside AZI, which falls
* 20 ns after AZ, the shortest non-overlap allowed, and the next key 63.5 us after the first
vkeyin keyin 0 pwl(0 0 1u 0 1.005u {vdd} 2.4u {vdd} 2.405u 0 64.5u 0 64.505u {vdd} 65.9u {vdd} 65.905u 0)
vaziin aziin 0 pwl(0 0 10.99u 0 10.995u {vdd} 17.02u {vdd} 17.025u 0)
vazin azin 0 pwl(0 0 11u 0 11.005u {vdd} 17u {vdd} 17.005u 0)
xkey keyin KEY KEYB VDD VSS phase_driver
xaz azin AZ AZB VDD VSS phase_driver
xazi aziin AZI AZIB VDD VSS phase_driver

* CVBS held at the sync tip, so that only the clamp moves D
vcvbs cvbs_src 0 0.3
rcvbs cvbs_src CVBS 75
vgsense gsense_src 0 0.3
rgsense gsense_src GSENSE 75
cadcp OUTP 0 2p
cadcn OUTN 0 2p
xfilter OUTP OUTN FP FN VSS chroma_filter

xcap CVBS GSENSE OUTP OUTN VSS coupling_cap
xswitch OUTP OUTN OAP OAN KEY KEYB VDD VSS clamp_switch
xota OAP OAN OAP OAN VTP VTN CMC AZ AZB AZI AZIB IBOTA VDDOTA VSS clamp_ota
xcmfb OAP OAN VCM CMC IBCMFB VDD VSS clamp_cmfb

* pair on the target, and the hold capacitors on the references, so that the first key holds
* the offset without any stored correction
.ic v(OUTP)=0.85 v(OUTN)=1.35 v(xota.CAZP)=0.85 v(xota.CAZN)=1.35
.save v(OUTP) v(OUTN) v(OAP) v(OAN) i(vdd_ota)

.control
set num_threads=1

* nominal line; the offset is D against the sources' target at the end of each key, and the
* settling is OAP and OAN 8 us after AZ falls against their levels just before the next key
tran 20n 66u
let d = 1000*(v(OUTP)-v(OUTN)+0.5)
meas tran offset_no_az_mv find d at=2.35u
meas tran offset_mv find d at=65.85u
meas tran oap_late find v(OAP) at=25u
meas tran oap_final find v(OAP) at=64.4u
meas tran oan_late find v(OAN) at=25u
meas tran oan_final find v(OAN) at=64.4u
let oap_settle_mv = 1000*abs(oap_late - oap_final)
let oan_settle_mv = 1000*abs(oan_late - oan_final)
let iota = 1e6*i(vdd_ota)
meas tran idd_ota_ua avg iota from=20u to=64u
meas tran idd_ota_az_ua avg iota from=12u to=16.9u
echo "oap_settle_mv = $&oap_settle_mv"
echo "oan_settle_mv = $&oan_settle_mv"

* the same line with the kit's mismatch, seeds 1 to 40, each seed reloading the deck
setplot const
let seeds = 40
let no_az = vector(seeds)
let az = vector(seeds)
let seed = 1
alterparam MC_MM_SWITCH=1
dowhile seed <= seeds
  setseed $&seed
  mc_source
  tran 20n 66u
  let d = 1000*(v(OUTP)-v(OUTN)+0.5)
  meas tran first find d at=2.35u
  meas tran second find d at=65.85u
  let const.no_az[const.seed - 1] = first
  let const.az[const.seed - 1] = second
  echo "* seed $&const.seed: $&first mV before AZ, $&second mV after"
  setplot const
  destroy all
  let seed = seed + 1
end

let mean_no_az_mv = mean(no_az)
let sigma_no_az_mv = sqrt(mean((no_az - mean_no_az_mv)^2)*seeds/(seeds - 1))
let mean_mv = mean(az)
let sigma_mv = sqrt(mean((az - mean_mv)^2)*seeds/(seeds - 1))
let worst_mv = vecmax(abs(az))
echo "mean_no_az_mv = $&mean_no_az_mv"
echo "sigma_no_az_mv = $&sigma_no_az_mv"
echo "mean_mv = $&mean_mv"
echo "sigma_mv = $&sigma_mv"
echo "worst_mv = $&worst_mv"
.endc
.end
