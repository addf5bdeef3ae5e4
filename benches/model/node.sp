* capacitance of each held node with the key open, at the tip's levels
* 1 Gohm holds each node's DC level and is negligible against 18 pF at 100 kHz
.include $ROOT/benches/model/parts.spice

vkeyin keyin 0 0
xkey keyin KEY KEYB VDD VSS key_driver
* auto-zero phases low
vazin azin 0 0
xaz azin AZ AZB VDD VSS key_driver
vaziin aziin 0 0
xazi aziin AZI AZIB VDD VSS key_driver

vcvbs cvbs_src 0 0.3
rcvbs cvbs_src CVBS 75
vgsense gsense_src 0 0.3
rgsense gsense_src GSENSE 75

vlevelp levelp 0 0.85
rlevelp levelp OUTP 1G
vleveln leveln 0 1.35
rleveln leveln OUTN 1G
iacp 0 OUTP dc 0 ac 1
iacn 0 OUTN dc 0 ac 0

xnext OUTP OUTN VTP VTN IBSLICE IBUND VDD VSS next_stages
xcore CVBS GSENSE OUTP OUTN VTP VTN VCM KEY KEYB AZ AZB AZI AZIB IBOTA IBCMFB VDD VSS clamp_core
* the hold capacitors on the references, which the ac run needs since they float
vholdp xcore.xota.CAZP 0 0.85
vholdn xcore.xota.CAZN 0 1.35

.control
set num_threads=1
ac lin 1 100k 100k
let cap_p = -1 / (2 * pi * 1e5 * imag(v(OUTP)))
echo "cap_p_f = $&cap_p"
alter iacp acmag = 0
alter iacn acmag = 1
ac lin 1 100k 100k
let cap_n = -1 / (2 * pi * 1e5 * imag(v(OUTN)))
echo "cap_n_f = $&cap_n"
.endc
.end
