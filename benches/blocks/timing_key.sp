* key_timing window, retrigger, watchdog and skew
.include build/corners/tt.spice
.include build/netlist/key_timing.spice
.options num_threads=1

vsupply supply 0 {vdd}
rsupply supply vdd 1
vidd vdd vdd_key 0
ibias ibias 0 5u

* sync from a comparator, 5 ns edges through 1 kohm
* lines at 5 and 68.5 us, an equalizing pulse at 132 us, a short pulse pair inside one window at 150 us
vsync sync_source 0 pwl(0 0 5u 0 5.005u {vdd} 9u {vdd} 9.005u 0
+ 68.5u 0 68.505u {vdd} 72.5u {vdd} 72.505u 0
+ 132u 0 132.005u {vdd} 134.3u {vdd} 134.305u 0
+ 150u 0 150.005u {vdd} 150.3u {vdd} 150.305u 0
+ 150.6u 0 150.605u {vdd} 152.6u {vdd} 152.605u 0)
rsync sync_source sync 1k
vunder under 0 0

xkey sync under key keyb csync ibias vdd_key 0 key_timing
ckey key 0 0.3p
ckeyb keyb 0 0.3p
ccsync csync 0 100f

.ic v(xkey.window_rc)=0 v(xkey.watch_rc)={vdd}
.tran 5n 260u

.meas tran window1 trig v(key) val={vdd/2} rise=1 targ v(key) val={vdd/2} fall=1
.meas tran window2 trig v(key) val={vdd/2} rise=2 targ v(key) val={vdd/2} fall=2
.meas tran window_eq trig v(key) val={vdd/2} rise=3 targ v(key) val={vdd/2} fall=3
.meas tran window_pair trig v(key) val={vdd/2} rise=4 targ v(key) val={vdd/2} fall=4
.meas tran watchdog_us_s trig v(key) val={vdd/2} rise=4 targ v(key) val={vdd/2} rise=5
.meas tran key_delay trig v(sync) val={vdd/2} rise=1 targ v(key) val={vdd/2} rise=1
.meas tran csync_delay trig v(sync) val={vdd/2} rise=1 targ v(csync) val={vdd/2} fall=1
.meas tran keyb_rise trig v(key) val={vdd/2} fall=1 targ v(keyb) val={vdd/2} rise=1
.meas tran keyb_fall trig v(key) val={vdd/2} rise=1 targ v(keyb) val={vdd/2} fall=1
.meas tran idd_avg avg i(vidd) from=10u to=60u

.control
run
let t = time
wrdata build/blocks/timing/key.txt v(key) v(sync) v(xkey.window_rc) v(xkey.watch_rc)
.endc
.end
