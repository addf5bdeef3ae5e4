* OTA and CMFB open loop at balance, inputs on the references' levels: output offset and gain
.include $ROOT/benches/model/parts.spice

vinp INP 0 0.85 ac 0.5
vinn INN 0 1.35 ac -0.5

xota OAP OAN INP INN VTP VTN CMC IBOTA VDD VSS clamp_ota
xcmfb OAP OAN VCM CMC IBCMFB VDD VSS clamp_cmfb

.control
set num_threads=1
op
let y_balance = v(OAP) - v(OAN)
echo "y_balance_v = $&y_balance"
ac lin 1 1 1
let gain = -real((v(OAP) - v(OAN)) / (v(INP) - v(INN)))
echo "gain_balance = $&gain"
.endc
.end
