* noise of the held pair in D while the key is closed on the tip, the estimate of what the
* switch samples as it opens; ngspice has no periodic noise analysis
.include $ROOT/benches/model/parts.spice

vkeyin keyin 0 {vdd}
xkey keyin KEY KEYB VDD VSS key_driver

vcvbs cvbs_src 0 0.3 ac 1
rcvbs cvbs_src CVBS 75 noisy=0
vgsense gsense_src 0 0.3
rgsense gsense_src GSENSE 75 noisy=0

cadcp OUTP 0 2p
cadcn OUTN 0 2p
xfilter OUTP OUTN FP FN VSS chroma_filter
xslicer FP FN VTP VTN sync IBSLICE VDD VSS sync_slicer
xunder FP FN VTP VTN under IBUND VDD VSS undershoot_detector
xcap CVBS GSENSE OUTP OUTN VSS coupling_cap
xswitch OUTP OUTN OAP OAN KEY KEYB VDD VSS clamp_switch
xota OAP OAN OAP OAN VTP VTN CMC IBOTA VDD VSS clamp_ota
xcmfb OAP OAN VCM CMC IBCMFB VDD VSS clamp_cmfb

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
