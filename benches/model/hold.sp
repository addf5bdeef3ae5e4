* held pair with the key open: leakage of each node against its level, over the levels of a
* held line, and the current that the slicer and the detector draw from the target pins
.include $ROOT/benches/model/parts.spice

vkeyin keyin 0 0
xkey keyin KEY KEYB VDD VSS key_driver
* auto-zero phases low
vazin azin 0 0
xaz azin AZ AZB VDD VSS key_driver
vaziin aziin 0 0
xazi aziin AZI AZIB VDD VSS key_driver

* OUTN stays on the tip's level, since GSENSE carries no video
vnodep OUTP 0 0.85
vnoden OUTN 0 1.35

xnext OUTP OUTN VTP VTN IBSLICE IBUND VDD VSS next_stages
xswitch OUTP OUTN OAP OAN KEY KEYB VDD VSS clamp_switch
xota OAP OAN OAP OAN VTP VTN CMC AZ AZB AZI AZIB IBOTA VDD VSS clamp_ota
* the hold capacitors on the references, which the dc runs need since they float
vholdp xota.CAZP 0 0.85
vholdn xota.CAZN 0 1.35
xcmfb OAP OAN VCM CMC IBCMFB VDD VSS clamp_cmfb

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let ref_p = i(vtp_src)
let ref_n = i(vtn_src)
echo "ref_p_a = $&ref_p"
echo "ref_n_a = $&ref_n"
dc vnodep 0.85 1.75 0.05
let into_p = -i(vnodep)
let into_n = -i(vnoden)
wrdata hold.txt into_p into_n
.endc
.end
