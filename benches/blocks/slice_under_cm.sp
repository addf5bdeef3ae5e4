* undershoot detector threshold against the pair's common mode, by a slow ramp of D
.include build/corners/tt.spice
.include build/netlist/undershoot_detector.spice
.options num_threads=1
.param cm=1.1

vsup vdd 0 {vdd}
vtp vtp 0 0.85
vtn vtn 0 1.35
vd d 0 pwl(0 0.05 2u 0.05 22u -0.15)
bfp fp 0 v = {cm} - 0.25 + v(d) / 2
bfn fn 0 v = {cm} + 0.25 - v(d) / 2
ib ibias 0 5u
xu fp fn vtp vtn under ibias vdd 0 undershoot_detector

.control
foreach cm_value 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7
    alterparam cm = $cm_value
    reset
    tran 10n 22u
    meas tran d_on find v(d) when v(under)=1.65 rise=1
    let threshold_mv = d_on * 1000
    echo cm=$cm_value threshold_mv=$&threshold_mv
    destroy all
end
.endc
.end
