* key window of key_timing on the bias of the IP, one sync at 2 us with its timers at rest
.include $ROOT/benches/model/parts.spice

* sync from the slicer's output, 5 ns edges through 1 kohm, the detector's output low
vsync sync_source 0 pwl(0 0 2u 0 2.005u {vdd} 6.7u {vdd} 6.705u 0)
rsync sync_source sync 1k
vunder under 0 0

xkey sync under bias_good key keyb az azb azi azib csync ib_key VDD VSS key_timing
ckey key 0 0.3p
ckeyb keyb 0 0.3p
caz az 0 50f
cazb azb 0 50f
cazi azi 0 50f
cazib azib 0 50f
ccsync csync 0 100f

.ic v(xkey.window_rc)=0 v(xkey.watch_rc)={vdd}

.control
set num_threads=1
tran 2n 8u
let half = {vdd} / 2
meas tran key_start when v(key)=half rise=1
meas tran key_end when v(key)=half fall=1
let window = key_end - key_start
echo "window_s = $&window"
.endc
.end
