* pins, references and loads around the IP
* the supply source vsupply, the video source on CVBS_O and the sync reference SYNC come from each deck

rsupply vdd_o vdd 1

vtp vtp_o 0 0.85
rtp vtp_o vtp 1k
vtn vtn_o 0 1.35
rtn vtn_o vtn 1k
vcm vcm_o 0 1.1
rcm vcm_o vcm 1k

rcvbs cvbs_o cvbs 75
vgsense gsense_o 0 0.3
rgsense gsense_o gsense 75

* ADC driver inputs and the CSYNC load
cadcp outp 0 2p
cadcn outn 0 2p
ccsync csync 0 100f

xdut vdd 0 cvbs gsense outp outn vtp vtn vcm csync sync_clamp
