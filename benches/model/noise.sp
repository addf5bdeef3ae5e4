* noise of the held pair in D while the key is closed on the tip, the estimate of what the
* switch samples as it opens; ngspice has no periodic noise analysis
.include $ROOT/benches/model/parts.spice

vkeyin keyin 0 {vdd}
xkey keyin KEY KEYB VDD VSS key_driver

vcvbs cvbs_src 0 0.3 ac 1
rcvbs cvbs_src CVBS 75 noisy=0
vgsense gsense_src 0 0.3
rgsense gsense_src GSENSE 75 noisy=0

xnext OUTP OUTN VTP VTN IBSLICE IBUND VDD VSS next_stages
xcore CVBS GSENSE OUTP OUTN VTP VTN VCM KEY KEYB IBOTA IBCMFB VDD VSS clamp_core

.control
set num_threads=1
* from the line rate up, since what moves slower than a line does not change the held level
* from one line to the next
noise v(OUTP, OUTN) vcvbs dec 20 15.7k 1G
setplot noise2
let noise = onoise_total
echo "noise_v = $&noise"
.endc
.end
