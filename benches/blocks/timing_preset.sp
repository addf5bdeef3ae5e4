* key_timing from the preset states of the whole-IP benches, on the bias of the IP: at rest
* just after a key, and just before an auto-zero phase as the tip bench starts
* expects: rest_key_v rest_az_start_us rest_az_end_us preset_az_start_us preset_az_end_us preset_key_v
.include build/corners/tt.spice
.include build/netlist/bias_gen.spice
.include build/netlist/key_timing.spice
.options num_threads=1

vsupply supply 0 {vdd}
rsupply supply vdd 1
vsync sync 0 0
vunder under 0 0

xbiasa ib_ota_a ib_cmfb_a ib_slice_a ib_und_a ib_key_a good_a vdd 0 bias_gen
xkeya sync under good_a key_a keyb_a az_a azb_a azi_a azib_a csync_a ib_key_a vdd 0 key_timing
xbiasb ib_ota_b ib_cmfb_b ib_slice_b ib_und_b ib_key_b good_b vdd 0 bias_gen
xkeyb sync under good_b key_b keyb_b az_b azb_b azi_b azib_b csync_b ib_key_b vdd 0 key_timing
ckeya key_a 0 0.3p
ckeyba keyb_a 0 0.3p
ckeyb key_b 0 0.3p
ckeybb keyb_b 0 0.3p
caza az_a 0 50f
cazba azb_a 0 50f
cazia azi_a 0 50f
caziba azib_a 0 50f
cazb az_b 0 50f
cazbb azb_b 0 50f
cazib azi_b 0 50f
cazibb azib_b 0 50f

* the tip bench's ramp lies above the start tap, where the veto latch is forced, so that the
* phase starts through the ordinary path
.ic v(xkeya.window_rc)=0 v(xkeya.watch_rc)={vdd}
.ic v(xkeyb.window_rc)=0 v(xkeyb.watch_rc)={0.77*vdd}

.control
set num_threads=1
tran 5n 25u
let half = {vdd} / 2
meas tran rest_key_v max v(key_a)
meas tran rest_az_on when v(az_a)=half rise=1
meas tran rest_az_off when v(az_a)=half fall=1
meas tran preset_az_on when v(az_b)=half rise=1
meas tran preset_az_off when v(az_b)=half fall=1
meas tran preset_key_v max v(key_b)
let rest_az_start_us = rest_az_on * 1e6
let rest_az_end_us = rest_az_off * 1e6
let preset_az_start_us = preset_az_on * 1e6
let preset_az_end_us = preset_az_off * 1e6
echo "rest_key_v = $&rest_key_v"
echo "rest_az_start_us = $&rest_az_start_us"
echo "rest_az_end_us = $&rest_az_end_us"
echo "preset_az_start_us = $&preset_az_start_us"
echo "preset_az_end_us = $&preset_az_end_us"
echo "preset_key_v = $&preset_key_v"
.endc
.end
