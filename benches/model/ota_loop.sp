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

xota OAP OAN INP INN VTP VTN CMC IBOTA VDD VSS clamp_ota
xcmfb OAP OAN VCM CMC IBCMFB VDD VSS clamp_cmfb

.control
set num_threads=1
ac lin 1 1 1
let gain = -real((v(OAP) - v(OAN)) / (v(INP) - v(INN)))
echo "gain_loop = $&gain"
.endc
.end
