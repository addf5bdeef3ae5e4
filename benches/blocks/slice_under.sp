* undershoot detector threshold, hysteresis and delay
.include build/corners/tt.spice
.include build/netlist/chroma_filter.spice
.include build/netlist/undershoot_detector.spice
.options num_threads=1

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vtp vtp_src 0 0.85
rtp vtp_src vtp 1k
vtn vtn_src 0 1.35
rtn vtn_src vtn 1k

* slow ramp of OUTP through the filter, FN held
vp outp_src 0 pwl(0 0.90 2u 0.90 22u 0.70 42u 0.90)
rp outp_src outp 75
vn outn_src 0 1.35
rn outn_src outn 75
xf outp outn fp fn 0 chroma_filter
ib1 ibias1 0 5u
xu1 fp fn vtp vtn under1 ibias1 vdd 0 undershoot_detector
cl1 under1 0 20f

* step from the target to 50 mV beyond the threshold
vd fd_src 0 pwl(0 0.85 50u 0.85 50.001u 0.75 52u 0.75 52.001u 0.85)
rd fd_src fd 1k
ib2 ibias2 0 5u
xu2 fd fn vtp vtn under2 ibias2 vdd 0 undershoot_detector
cl2 under2 0 20f

.control
tran 5n 54u
let d = v(fp) - v(fn)
let d_target = v(vtp) - v(vtn)
meas tran t_fall when v(under1)=1.65 rise=1
meas tran t_rise when v(under1)=1.65 fall=1
meas tran d_on find d at=t_fall
meas tran d_off find d at=t_rise
meas tran target find d_target at=t_fall
let threshold_mv = (d_on - target) * 1000
let hysteresis_mv = (d_off - d_on) * 1000
print threshold_mv hysteresis_mv
meas tran t_on when v(under2)=1.65 rise=1 from=50u
let delay_ns = (t_on - 50.0005u) * 1e9
print delay_ns
meas tran idd avg i(vsup) from=20u to=30u
let idd_ua = -idd * 1e6 / 2
print idd_ua
.endc
.end
