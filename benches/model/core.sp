* keyed core with its loads: settling from the tip run's preset, charge at the key's opening,
* and the coupling gain of the held pair at the sync and at the flat
.include $ROOT/benches/model/parts.spice

* key closed at 5 us once the bias is up, open at 12 us
vkeyin keyin 0 pwl(0 0 5u 0 5.005u {vdd} 12u {vdd} 12.005u 0)
xkey keyin KEY KEYB VDD VSS key_driver
* auto-zero phases low
vazin azin 0 0
xaz azin AZ AZB VDD VSS key_driver
vaziin aziin 0 0
xazi aziin AZI AZIB VDD VSS key_driver

* CVBS on the tip, then the porch at 14 us and a flat 0.5 V above it at 17 us, with the
* edges of the video source
vcvbs cvbs_src 0 pwl(0 0.3 14u 0.3 14.2u 0.6 17u 0.6 17.2u 1.1)
rcvbs cvbs_src CVBS 75
vgsense gsense_src 0 0.3
rgsense gsense_src GSENSE 75

xnext OUTP OUTN VTP VTN IBSLICE IBUND VDD VSS next_stages

* the switches reach the held pair through ammeters
vqp OUTP SWP 0
vqn OUTN SWN 0
xcap CVBS GSENSE OUTP OUTN VSS coupling_cap
xswitch SWP SWN OAP OAN KEY KEYB VDD VSS clamp_switch
xota OAP OAN OAP OAN VTP VTN CMC AZ AZB AZI AZIB IBOTA VDD VSS clamp_ota
xcmfb OAP OAN VCM CMC IBCMFB VDD VSS clamp_cmfb

* the tip run's preset, 50 mV off in D and in common mode
.ic v(OUTP)=0.925 v(OUTN)=1.375 v(xota.CAZP)=0.85 v(xota.CAZN)=1.35

.options reltol=1e-4 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 5n 20u 0 5n
let d = v(OUTP) - v(OUTN)
wrdata core.txt v(cvbs) d v(OUTP) v(OUTN) i(vqp) i(vqn)
.endc
.end
