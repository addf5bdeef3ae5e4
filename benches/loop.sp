* clamp core loop gain, differential and common-mode loops broken
* expects: dm_gain_db dm_ugf_mhz dm_pm_deg cm_gain_db cm_ugf_mhz cm_pm_deg dm_pm_open_deg cm_ugf_open_mhz cm_pm_open_deg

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

* the bias of the IP, its unused outputs left open
xbias IBOTA IBCMFB ib_slice ib_und ib_key bias_good VDD VSS bias_gen

* key drive, two inverters of kit devices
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

* node load: coupling capacitors on 75 ohm, ADC inputs, wiring and the chroma filter
vcvbs cvbs_src 0 0.6
rcvbs cvbs_src CVBS 75
vgsense gsense_src 0 0
rgsense gsense_src GSENSE 75
xcap CVBS GSENSE OUTP OUTN VSS coupling_cap
cadcp OUTP 0 2p
cadcn OUTN 0 2p
cwirep OUTP 0 0.5p
cwiren OUTN 0 0.5p
xfilter OUTP OUTN FP FN VSS chroma_filter
xswitch OUTP OUTN OAP OAN KEY KEYB VDD VSS clamp_switch

* differential break, a series voltage and a shunt current injected at the input gates
vdmp OAP INP dc 0 ac 0
vdmn OAN INN dc 0 ac 0
idmp 0 INP dc 0 ac 0
idmn 0 INN dc 0 ac 0
xota OAP OAN INP INN VTP VTN CMCO AZ AZB AZI AZIB IBOTA VDD VSS clamp_ota

* the hold capacitors keep what the sample phase stored: a first operating point with the
* phases high finds it, and these sources then hold it through 1 ohm
vholdp holdp 0 0.85
rholdp holdp xota.CAZP 1e15
vholdn holdn 0 1.35
rholdn holdn xota.CAZN 1e15

* common-mode break, the same two injections where the cmfb drives the ota sink gates
xcmfb OAP OAN VCM CMCF IBCMFB VDD VSS clamp_cmfb
vcmp CMCF CMCO dc 0 ac 0
icmp 0 CMCO dc 0 ac 0

.control
set num_threads=1

* the sample phase with the key open, then its levels held
alter vkeyin dc=0
op
set supply = "$&v(vsup)"
alter vazin dc=$supply
alter vaziin dc=$supply
op
set held_p = "$&v(xota.CAZP)"
set held_n = "$&v(xota.CAZN)"
alter vholdp dc=$held_p
alter vholdn dc=$held_n
alter rholdp = 1
alter rholdn = 1
alter vazin dc=0
alter vaziin dc=0
alter vkeyin dc=$supply

* each loop is broken by two runs, a series voltage and a shunt current at the same cut,
* so that the loading on both sides of the cut is kept
* the return ratio is 1/(x + z*y/x) - 1, from x = vb/vz and y = iz/vz of the voltage run
* and z = vb/iz of the current run
* the common-mode loop stays closed during the differential runs, which do not excite it

* keyed differential
alter vdmp acmag=0.5
alter vdmn acmag=0.5
alter vdmn acphase=180
ac dec 40 0.01 1g
set dm_keyed = $curplot
let x = (v(inp)-v(inn))/(v(inp)-v(inn)-v(oap)+v(oan))
let y = (i(vdmp)-i(vdmn))/(v(inp)-v(inn)-v(oap)+v(oan))
alter vdmp acmag=0
alter vdmn acmag=0
alter idmp acmag=1
alter idmn acmag=1
alter idmn acphase=180
ac dec 40 0.01 1g
set dm_result = $curplot
let z = (v(inp)-v(inn))/2
let lg = 1/({$dm_keyed}.x + z*{$dm_keyed}.y/{$dm_keyed}.x) - 1
let lg_db = db(lg)
let lg_ph = 180 + 180/pi*cph(lg)
meas ac dm_gain_db find lg_db at=1
meas ac dm_ugf_hz when lg_db=0 fall=1
meas ac dm_pm_deg find lg_ph when lg_db=0 fall=1
let dm_ugf_mhz = dm_ugf_hz/1e6
set fig_dm_gain = "$&dm_gain_db"
set fig_dm_ugf = "$&dm_ugf_mhz"
set fig_dm_pm = "$&dm_pm_deg"

* keyed common mode
alter idmp acmag=0
alter idmn acmag=0
alter vcmp acmag=1
ac dec 40 0.01 1g
set cm_keyed = $curplot
let x = v(cmco)/(v(cmco)-v(cmcf))
let y = i(vcmp)/(v(cmco)-v(cmcf))
alter vcmp acmag=0
alter icmp acmag=1
ac dec 40 0.01 1g
set cm_result = $curplot
let z = v(cmco)
let lg = 1/({$cm_keyed}.x + z*{$cm_keyed}.y/{$cm_keyed}.x) - 1
let lg_db = db(lg)
let lg_ph = 180 + 180/pi*cph(lg)
meas ac cm_gain_db find lg_db at=1
meas ac cm_ugf_hz when lg_db=0 fall=1
meas ac cm_pm_deg find lg_ph when lg_db=0 fall=1
let cm_ugf_mhz = cm_ugf_hz/1e6
set fig_cm_gain = "$&cm_gain_db"
set fig_cm_ugf = "$&cm_ugf_mhz"
set fig_cm_pm = "$&cm_pm_deg"

* open switches
alter icmp acmag=0
alter vkeyin dc=0
alter vdmp acmag=0.5
alter vdmn acmag=0.5
ac dec 40 0.01 1g
set dm_open = $curplot
let x = (v(inp)-v(inn))/(v(inp)-v(inn)-v(oap)+v(oan))
let y = (i(vdmp)-i(vdmn))/(v(inp)-v(inn)-v(oap)+v(oan))
alter vdmp acmag=0
alter vdmn acmag=0
alter idmp acmag=1
alter idmn acmag=1
ac dec 40 0.01 1g
let z = (v(inp)-v(inn))/2
let lg = 1/({$dm_open}.x + z*{$dm_open}.y/{$dm_open}.x) - 1
let lg_db = db(lg)
let lg_ph = 180 + 180/pi*cph(lg)
meas ac dm_ugf_open_hz when lg_db=0 fall=1
meas ac dm_pm_open_deg find lg_ph when lg_db=0 fall=1
set fig_dm_pm_open = "$&dm_pm_open_deg"

alter idmp acmag=0
alter idmn acmag=0
alter vcmp acmag=1
ac dec 40 0.01 1g
set cm_open = $curplot
let x = v(cmco)/(v(cmco)-v(cmcf))
let y = i(vcmp)/(v(cmco)-v(cmcf))
alter vcmp acmag=0
alter icmp acmag=1
ac dec 40 0.01 1g
let z = v(cmco)
let lg = 1/({$cm_open}.x + z*{$cm_open}.y/{$cm_open}.x) - 1
let lg_db = db(lg)
let lg_ph = 180 + 180/pi*cph(lg)
meas ac cm_ugf_open_hz when lg_db=0 fall=1
meas ac cm_pm_open_deg find lg_ph when lg_db=0 fall=1
let cm_ugf_open_mhz = cm_ugf_open_hz/1e6
set fig_cm_ugf_open = "$&cm_ugf_open_mhz"
set fig_cm_pm_open = "$&cm_pm_open_deg"

echo "dm_gain_db = $fig_dm_gain"
echo "dm_ugf_mhz = $fig_dm_ugf"
echo "dm_pm_deg = $fig_dm_pm"
echo "cm_gain_db = $fig_cm_gain"
echo "cm_ugf_mhz = $fig_cm_ugf"
echo "cm_pm_deg = $fig_cm_pm"
echo "dm_pm_open_deg = $fig_dm_pm_open"
echo "cm_ugf_open_mhz = $fig_cm_ugf_open"
echo "cm_pm_open_deg = $fig_cm_pm_open"

* broken-loop gain of the keyed loops, for the datasheet's plots
set wr_singlescale
set wr_vecnames
option numdgt=7
let dm_db = {$dm_result}.lg_db
let dm_phase_deg = {$dm_result}.lg_ph - 180
let cm_db = {$cm_result}.lg_db
let cm_phase_deg = {$cm_result}.lg_ph - 180
wrdata loop.txt dm_db dm_phase_deg cm_db cm_phase_deg

.endc
.end
