* key_timing from power-up, watchdog fired
.include build/corners/tt.spice
.include build/netlist/key_timing.spice
.options num_threads=1

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
ibias ibias 0 5u
vsync sync 0 0
vunder under 0 0

xkey sync under key keyb csync ibias vdd 0 key_timing
ckey key 0 0.3p
ckeyb keyb 0 0.3p
ccsync csync 0 100f

.tran 5n 30u uic

.meas tran first_key when v(key)={vdd/2} rise=1
.meas tran first_window trig v(key) val={vdd/2} rise=1 targ v(key) val={vdd/2} fall=1
.meas tran second_key when v(key)={vdd/2} rise=2

.end
