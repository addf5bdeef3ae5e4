* OTA and CMFB with the unity feedback of the keyed loop: the loop gain at the held level
* the feedback passes DC through 1 GH and the AC drive enters through 1 F, so at 1 Hz the
* loop is open for the signal and closed for the operating point
.include $ROOT/benches/model/parts.spice

lfbp OAP INP 1G
lfbn OAN INN 1G
cdrvp INP drivep 1
cdrvn INN driven 1
vdrvp drivep 0 0 ac 0.5
vdrvn driven 0 0 ac -0.5

* auto-zero phases, and the hold capacitors' levels held through 1 ohm once the sample phase
* has found them
vazin azin 0 0
xaz azin AZ AZB VDD VSS key_driver
vaziin aziin 0 0
xazi aziin AZI AZIB VDD VSS key_driver
vholdp holdp 0 0.85
rholdp holdp xota.CAZP 1e15
vholdn holdn 0 1.35
rholdn holdn xota.CAZN 1e15

xota OAP OAN INP INN VTP VTN CMC AZ AZB AZI AZIB IBOTA VDD VSS clamp_ota
xcmfb OAP OAN VCM CMC IBCMFB VDD VSS clamp_cmfb

.control
set num_threads=1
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
ac lin 1 1 1
let gain = -real((v(OAP) - v(OAN)) / (v(INP) - v(INN)))
echo "gain_loop = $&gain"
.endc
.end
