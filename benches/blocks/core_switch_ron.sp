* clamp switch on-resistance over the node range, ss_cold

.include build/corners/ss_cold.spice
.include build/netlist/clamp_switch.spice
.options num_threads=1

vsupply vsup 0 {vdd}
rsupply vsup VDD 1
vss VSS 0 0
vkey KEY 0 {vdd}
vkeyb KEYB 0 0

vnode OAP 0 0
vdrop OUTP OAP 10m
vnoden OAN 0 1.35
vdropn OUTN OAN 10m

xswitch OUTP OUTN OAP OAN KEY KEYB VDD VSS clamp_switch

.control
set num_threads=1
dc vnode -0.45 2.2 0.01
let ron_kohm = 0.01/abs(i(vdrop))/1000
meas dc ron_max_kohm max ron_kohm
meas dc ron_min_kohm min ron_kohm
set fig_ron = "$&ron_max_kohm"
echo "ron_max_kohm = $fig_ron"
wrdata build/blocks/core/switch_ron_ss_cold.txt ron_kohm
.endc
.end
