* key_timing from power-up on the bias of the IP, the power-up key after BIAS_GOOD, and no
* auto-zero phase before or in it
* expects: bias_good_us bias_good_vdd key_after_good_ns power_up_key_us first_key_vdd az_power_up_v
.include build/corners/tt.spice
.include build/netlist/bias_gen.spice
.include build/netlist/key_timing.spice
.options num_threads=1

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
xbias ib_ota ib_cmfb ib_slice ib_und ib_key bias_good vdd 0 bias_gen
vsync sync 0 0
vunder under 0 0

xkey sync under bias_good key keyb az azb azi azib csync ib_key vdd 0 key_timing
ckey key 0 0.3p
ckeyb keyb 0 0.3p
caz az 0 50f
cazb azb 0 50f
cazi azi 0 50f
cazib azib 0 50f
ccsync csync 0 100f

.control
set num_threads=1
tran 5n 60u uic
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran t_good when v(bias_good)=half rise=1
meas tran good_vdd find v(vdd) at=t_good
let tenth = half / 5
meas tran t_start when v(bias_good)=tenth rise=1
meas tran key_on when v(key)=half rise=1
meas tran key_off when v(key)=half fall=1
meas tran key_vdd find v(vdd) at=key_on
meas tran az_max max v(az)
meas tran azi_max max v(azi)
let az_power_up_v = max(az_max, azi_max)
let bias_good_us = t_good * 1e6
let key_after_good_ns = (key_on - t_start) * 1e9
let power_up_key_us = (key_off - key_on) * 1e6
echo "bias_good_us = $&bias_good_us"
echo "bias_good_vdd = $&good_vdd"
echo "key_after_good_ns = $&key_after_good_ns"
echo "power_up_key_us = $&power_up_key_us"
echo "first_key_vdd = $&key_vdd"
echo "az_power_up_v = $&az_power_up_v"
.endc
.end
