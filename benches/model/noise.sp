* noise of the held pair in D while the key is closed on the tip, the estimate of what the
* switch samples as it opens; ngspice has no periodic noise analysis
.include $ROOT/benches/model/parts.spice

vkeyin keyin 0 {vdd}
xkey keyin KEY KEYB VDD VSS key_driver
* auto-zero phases low
vazin azin 0 0
xaz azin AZ AZB VDD VSS key_driver
vaziin aziin 0 0
xazi aziin AZI AZIB VDD VSS key_driver

vcvbs cvbs_src 0 0.3 ac 1
rcvbs cvbs_src CVBS 75 noisy=0
vgsense gsense_src 0 0.3
rgsense gsense_src GSENSE 75 noisy=0

xnext OUTP OUTN VTP VTN IBSLICE IBUND VDD VSS next_stages
xcore CVBS GSENSE OUTP OUTN VTP VTN VCM KEY KEYB AZ AZB AZI AZIB IBOTA IBCMFB VDD VSS clamp_core
* the hold capacitors on the references, which the noise run needs since they float; a held
* level is quiet, so its source adds no noise
vholdp xcore.xota.CAZP 0 0.85
vholdn xcore.xota.CAZN 0 1.35

.control
set num_threads=1
* from the line rate up, since what moves slower than a line does not change the held level
* from one line to the next
* one summary per point, so that each source's density is written beside the spectrum
noise v(OUTP, OUTN) vcvbs dec 20 15.7k 1G 1
set wr_singlescale
set wr_vecnames
option numdgt=7
setplot previous
wrdata noise.txt all
setplot next
let noise = onoise_total
echo "noise_v = $&noise"
.endc
.end
