* OTA and CMFB open loop at balance, inputs on the references' levels: output offset, gain, and gain from the hold capacitors
.include $ROOT/benches/model/parts.spice

vinp INP 0 0.85 ac 0.5
vinn INN 0 1.35 ac -0.5

* auto-zero phases low, the hold capacitors held on the references, so that no correction is stored
vazin azin 0 0
xaz azin AZ AZB VDD VSS key_driver
vaziin aziin 0 0
xazi aziin AZI AZIB VDD VSS key_driver
vholdp xota.CAZP 0 0.85 ac 0
vholdn xota.CAZN 0 1.35 ac 0

xota OAP OAN INP INN VTP VTN CMC AZ AZB AZI AZIB IBOTA VDD VSS clamp_ota
xcmfb OAP OAN VCM CMC IBCMFB VDD VSS clamp_cmfb

.control
set num_threads=1
op
let y_balance = v(OAP) - v(OAN)
echo "y_balance_v = $&y_balance"
ac lin 1 1 1
let gain = -real((v(OAP) - v(OAN)) / (v(INP) - v(INN)))
echo "gain_balance = $&gain"
alter vinp acmag=0
alter vinn acmag=0
alter vholdp acmag=0.5
alter vholdn acmag=0.5
alter vholdn acphase=180
ac lin 1 1 1
let gain = -real((v(OAP) - v(OAN)) / (v(xota.CAZP) - v(xota.CAZN)))
echo "gain_hold = $&gain"
.endc
.end
