* key_timing windows, watchdog, auto-zero phases, shortest key and skews, on the bias of the IP
* expects: power_up_key_us window_us window_eq_us window_pair_us window_glitch_us window_watchdog_us watchdog_us key_pulses key_min_ns under_short_key_ns under_long_key_us key_delay_ns csync_delay_ns keyb_rise_ns keyb_fall_ns az_line_start_us az_line_end_us az_under_start_us az_under_end_us az_pulses azi_lead_ns azi_after_az_ns azib_after_azb_ns az_skew_ns azi_skew_ns az_in_key_ns azi_in_key_ns az_cut_ns az_key_gap_ns az_veto_v az_before_good_v az_power_up_v idd_ua
.include build/corners/tt.spice
.include build/netlist/bias_gen.spice
.include build/netlist/key_timing.spice
.options num_threads=1
* a tight truncation error, so that edges a nanosecond apart are resolved
.options trtol=1

vsupply supply 0 pwl(0 0 2u {vdd})
rsupply supply vdd 1
vidd vdd vdd_key 0
xbias ib_ota ib_cmfb ib_slice ib_und ib_key bias_good vdd 0 bias_gen

* sync from a comparator, 5 ns edges through 1 kohm: lines at 45 and 108.5 us after the
* power-up key, a 20 ns glitch at 146 us, an equalizing pulse at 245 us, a short pulse pair
* inside one window at 263 us, then nothing, so that the watchdog fires near 355 us, or
* 385 us with the slowest passives
vsync sync_source 0 pwl(0 0 45u 0 45.005u {vdd} 49u {vdd} 49.005u 0
+ 108.5u 0 108.505u {vdd} 112.5u {vdd} 112.505u 0
+ 146u 0 146.005u {vdd} 146.02u {vdd} 146.025u 0
+ 245u 0 245.005u {vdd} 247.3u {vdd} 247.305u 0
+ 263u 0 263.005u {vdd} 263.3u {vdd} 263.305u 0
+ 263.6u 0 263.605u {vdd} 265.6u {vdd} 265.605u 0)
rsync sync_source sync 1k

* undershoot: a 20 ns pulse at 75 us and a 0.8 us pulse at 80 us, then 0.3 us pulses 11 us
* after the second line and 16 us after the glitch, which land inside the auto-zero phase
* with low and with high passives, then keys of 10.5 and 16 us, which outlast the start of
* the phase with low and with high passives
vunder under_source 0 pwl(0 0 75u 0 75.005u {vdd} 75.02u {vdd} 75.025u 0
+ 80u 0 80.005u {vdd} 80.8u {vdd} 80.805u 0
+ 119.5u 0 119.505u {vdd} 119.8u {vdd} 119.805u 0
+ 162u 0 162.005u {vdd} 162.3u {vdd} 162.305u 0
+ 190u 0 190.005u {vdd} 200.5u {vdd} 200.505u 0
+ 215u 0 215.005u {vdd} 231u {vdd} 231.005u 0)
runder under_source under 1k

xkey sync under bias_good key keyb az azb azi azib csync ib_key vdd_key 0 key_timing
ckey key 0 0.3p
ckeyb keyb 0 0.3p
caz az 0 50f
cazb azb 0 50f
cazi azi 0 50f
cazib azib 0 50f
ccsync csync 0 100f

.control
set num_threads=1
tran 5n 395u
let half = v(vdd)[length(v(vdd)) - 1] / 2
let n = length(time)
meas tran t_good when v(bias_good)=half rise=1

* KEY pulses counted by their rises, and whole auto-zero phases by their falls, since the
* phase after the watchdog key can be cut by the end of the run
let above = v(key) gt half
let key_pulses = mean((above[1,n-1] - above[0,n-2]) gt 0) * (n - 1)
let above = v(az) gt half
let az_pulses = mean((above[0,n-2] - above[1,n-1]) gt 0) * (n - 1)

* KEY pulses in order: power-up, line 1, short undershoot, long undershoot, line 2, undershoot
* in the auto-zero phase, glitch, undershoot in the phase, two long undershoots, equalizing,
* pair, watchdog
let widths = vector(13)
let skew_fall = vector(13)
let skew_rise = vector(13)
let i = 1
while i <= 13
    meas tran key_on when v(key)=half rise=$&i
    meas tran key_off when v(key)=half fall=$&i
    let widths[i - 1] = key_off - key_on
    let from = key_on - 20n
    meas tran keyb_off when v(keyb)=half fall=1 td=$&from
    let from = key_off - 20n
    meas tran keyb_on when v(keyb)=half rise=1 td=$&from
    let skew_fall[i - 1] = keyb_off - key_on
    let skew_rise[i - 1] = keyb_on - key_off
    if i = 2
        let line_key = key_on
    end
    if i = 4
        let under_key = key_on
    end
    if i = 12
        let pair_key = key_on
    end
    if i = 13
        let watchdog_key = key_on
    end
    let i = i + 1
end
let shortest = vecmin(widths)
let keyb_fall = vecmax(skew_fall)
if abs(vecmin(skew_fall)) > abs(keyb_fall)
    let keyb_fall = vecmin(skew_fall)
end
let keyb_rise = vecmax(skew_rise)
if abs(vecmin(skew_rise)) > abs(keyb_rise)
    let keyb_rise = vecmin(skew_rise)
end

meas tran sync_rise when v(sync)=half rise=1
meas tran csync_fall when v(csync)=half fall=1
meas tran idd avg i(vidd) from=55u to=73u

* auto-zero after a slicer key and after an undershoot key
meas tran az_on when v(az)=half rise=1 td=$&line_key
meas tran az_off when v(az)=half fall=1 td=$&az_on
let az_line_start_us = (az_on - line_key) * 1e6
let az_line_end_us = (az_off - line_key) * 1e6
meas tran az_on when v(az)=half rise=1 td=$&under_key
meas tran az_off when v(az)=half fall=1 td=$&az_on
let az_under_start_us = (az_on - under_key) * 1e6
let az_under_end_us = (az_off - under_key) * 1e6

* every phase: AZI around AZ, AZIB around AZB, and the skew of each pair
let lead = vector(az_pulses)
let after = vector(az_pulses)
let after_b = vector(az_pulses)
let skew = vector(az_pulses)
let skew_i = vector(az_pulses)
let j = 1
while j <= az_pulses
    meas tran az_on when v(az)=half rise=$&j
    meas tran az_off when v(az)=half fall=$&j
    let from = az_on - 1u
    meas tran azi_on when v(azi)=half rise=1 td=$&from
    meas tran azib_off when v(azib)=half fall=1 td=$&from
    meas tran azb_off when v(azb)=half fall=1 td=$&from
    let from = az_off - 1u
    meas tran azi_off when v(azi)=half fall=1 td=$&from
    meas tran azib_on when v(azib)=half rise=1 td=$&from
    meas tran azb_on when v(azb)=half rise=1 td=$&from
    let lead[j - 1] = az_on - azi_on
    let after[j - 1] = azi_off - az_off
    let after_b[j - 1] = azib_on - azb_on
    let skew[j - 1] = max(abs(azb_off - az_on), abs(azb_on - az_off))
    let skew_i[j - 1] = max(abs(azib_off - azi_on), abs(azib_on - azi_off))
    let j = j + 1
end

* time with a phase and KEY both high
let dt = time[1,n-1] - time[0,n-2]
let both = (v(az) gt half) * (v(key) gt half)
let az_in_key = mean(both[1,n-1] * dt) * (n - 1)
let both = (v(azi) gt half) * (v(key) gt half)
let azi_in_key = mean(both[1,n-1] * dt) * (n - 1)

* undershoot keys that land inside a phase: from UNDER to the end of AZ, and from there to KEY
let cut = vector(2)
let gap = vector(2)
let cuts = 0
foreach start 119.4u 161.9u
    meas tran under_on when v(under)=half rise=1 td=$start
    meas tran az_then find v(az) at=under_on
    if az_then > half
        meas tran az_off when v(az)=half fall=1 td=$&under_on
        meas tran key_on when v(key)=half rise=1 td=$&under_on
        let cut[cuts] = az_off - under_on
        let gap[cuts] = key_on - az_off
        let cuts = cuts + 1
    end
end

* no phase after a key that outlasted the start of the phase, up to the next key
let veto = vector(2)
let vetoes = 0
foreach start 200.4u 230.9u
    meas tran under_off when v(under)=half fall=1 td=$start
    meas tran started find v(xkey.az_start) at=under_off
    if started > half
        let until = under_off + 10u
        meas tran az_late max v(az) from=$&under_off to=$&until
        meas tran azi_late max v(azi) from=$&under_off to=$&until
        let veto[vetoes] = max(az_late, azi_late)
        let vetoes = vetoes + 1
    end
end

* no phase before BIAS_GOOD, nor in the power-up key and the rest of the span to line 1
meas tran az_before max v(az) from=0 to=$&t_good
meas tran azi_before max v(azi) from=0 to=$&t_good
meas tran az_power_up max v(az) from=$&t_good to=44.9u
meas tran azi_power_up max v(azi) from=$&t_good to=44.9u

let power_up_key_us = widths[0] * 1e6
let window_us = widths[1] * 1e6
let window_glitch_us = widths[6] * 1e6
let window_eq_us = widths[10] * 1e6
let window_pair_us = widths[11] * 1e6
let window_watchdog_us = widths[12] * 1e6
let watchdog_us = (watchdog_key - pair_key) * 1e6
let key_min_ns = shortest * 1e9
let under_short_key_ns = widths[2] * 1e9
let under_long_key_us = widths[3] * 1e6
let key_delay_ns = (line_key - sync_rise) * 1e9
let csync_delay_ns = (csync_fall - sync_rise) * 1e9
let keyb_fall_ns = keyb_fall * 1e9
let keyb_rise_ns = keyb_rise * 1e9
let azi_lead_ns = vecmin(lead) * 1e9
let azi_after_az_ns = vecmin(after) * 1e9
let azib_after_azb_ns = vecmin(after_b) * 1e9
let az_skew_ns = vecmax(skew) * 1e9
let azi_skew_ns = vecmax(skew_i) * 1e9
let az_in_key_ns = az_in_key * 1e9
let azi_in_key_ns = azi_in_key * 1e9
let az_before_good_v = max(az_before, azi_before)
let az_power_up_v = max(az_power_up, azi_power_up)
let idd_ua = idd * 1e6
let good_us = t_good * 1e6
echo "bias_good_us = $&good_us"
echo "power_up_key_us = $&power_up_key_us"
echo "window_us = $&window_us"
echo "window_eq_us = $&window_eq_us"
echo "window_pair_us = $&window_pair_us"
echo "window_glitch_us = $&window_glitch_us"
echo "window_watchdog_us = $&window_watchdog_us"
echo "watchdog_us = $&watchdog_us"
echo "key_pulses = $&key_pulses"
echo "key_min_ns = $&key_min_ns"
echo "under_short_key_ns = $&under_short_key_ns"
echo "under_long_key_us = $&under_long_key_us"
echo "key_delay_ns = $&key_delay_ns"
echo "csync_delay_ns = $&csync_delay_ns"
echo "keyb_rise_ns = $&keyb_rise_ns"
echo "keyb_fall_ns = $&keyb_fall_ns"
echo "az_line_start_us = $&az_line_start_us"
echo "az_line_end_us = $&az_line_end_us"
echo "az_under_start_us = $&az_under_start_us"
echo "az_under_end_us = $&az_under_end_us"
echo "az_pulses = $&az_pulses"
echo "azi_lead_ns = $&azi_lead_ns"
echo "azi_after_az_ns = $&azi_after_az_ns"
echo "azib_after_azb_ns = $&azib_after_azb_ns"
echo "az_skew_ns = $&az_skew_ns"
echo "azi_skew_ns = $&azi_skew_ns"
echo "az_in_key_ns = $&az_in_key_ns"
echo "azi_in_key_ns = $&azi_in_key_ns"
* a missing cut figure means that no undershoot key landed inside a phase
if cuts > 0
    let az_cut_ns = vecmax(cut[0,cuts - 1]) * 1e9
    let az_key_gap_ns = vecmin(gap[0,cuts - 1]) * 1e9
    echo "az_cut_ns = $&az_cut_ns"
    echo "az_key_gap_ns = $&az_key_gap_ns"
end
if vetoes > 0
    let az_veto_v = vecmax(veto[0,vetoes - 1])
    echo "az_veto_v = $&az_veto_v"
end
echo "az_before_good_v = $&az_before_good_v"
echo "az_power_up_v = $&az_power_up_v"
echo "idd_ua = $&idd_ua"
wrdata build/blocks/timing/key.txt v(key) v(keyb) v(az) v(azi) v(sync) v(under) v(bias_good) v(xkey.window_rc) v(xkey.watch_rc)
.endc
.end
