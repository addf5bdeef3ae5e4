* OTA and CMFB through one sample phase with the key open: the steps on the hold capacitors as AZ falls, and OAP - OAN in the sample phase against after it
.include $ROOT/benches/model/parts.spice

* AZI from 1 to 7.02 us and AZ from 1.01 to 7 us, the shortest non-overlap allowed
vkeyin keyin 0 0
xkey keyin KEY KEYB VDD VSS key_driver
vaziin aziin 0 pwl(0 0 1u 0 1.005u {vdd} 7.02u {vdd} 7.025u 0)
xazi aziin AZI AZIB VDD VSS key_driver
vazin azin 0 pwl(0 0 1.01u 0 1.015u {vdd} 7u {vdd} 7.005u 0)
xaz azin AZ AZB VDD VSS key_driver

* the held nodes on the tip's levels
vnodep OUTP 0 0.85
vnoden OUTN 0 1.35

xnext OUTP OUTN VTP VTN IBSLICE IBUND VDD VSS next_stages
xswitch OUTP OUTN OAP OAN KEY KEYB VDD VSS clamp_switch
xota OAP OAN OAP OAN VTP VTN CMC AZ AZB AZI AZIB IBOTA VDD VSS clamp_ota
xcmfb OAP OAN VCM CMC IBCMFB VDD VSS clamp_cmfb

.ic v(xota.CAZP)=0.85 v(xota.CAZN)=1.35

.options reltol=1e-4 method=gear
.control
set num_threads=1
tran 5n 12u
let d = v(OAP) - v(OAN)
meas tran p_sampled find v(xota.CAZP) at=6.99u
meas tran n_sampled find v(xota.CAZN) at=6.99u
meas tran p_held find v(xota.CAZP) at=7.5u
meas tran n_held find v(xota.CAZN) at=7.5u
meas tran d_sampled find d at=6.99u
meas tran d_after find d at=11.9u
let step_p = p_held - p_sampled
let step_n = n_held - n_sampled
let shift = d_sampled - d_after
echo "step_p_v = $&step_p"
echo "step_n_v = $&step_n"
echo "shift_v = $&shift"
.endc
.end
