PAL vertical interval from near lock, five equalizing, five broad and five equalizing pulses

.include $ROOT/spice/clamp_core.spice
.include $ROOT/spice/sync_clamp.spice
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/save.spice

vsupply vdd_o 0 {vdd}

* line syncs at t0 and t0 + 64 us, equalizing pulses from the middle of that line, broad pulses
* from t0 + 256 us, equalizing pulses from t0 + 416 us, and line syncs again from t0 + 576 us
.param t0=2u first={t0+64u}
vline line 0 pulse(0 1 {t0-100n} 200n 200n 4.5u 64u)
vequal equal 0 pulse(0 1 {first+32u-100n} 200n 200n 2.15u 32u)
vbroad broad 0 pulse(0 1 {first+192u-100n} 200n 200n 27.1u 32u)

* gates switch only where every pulse train is at blanking
vline_gate line_gate 0 pulse(1 0 {first+20u} 1n 1n {480u} 1)
vpre_gate pre_gate 0 pulse(0 1 {first+20u} 1n 1n {165u} 1)
vbroad_gate broad_gate 0 pulse(0 1 {first+185u} 1n 1n {165u} 1)
vpost_gate post_gate 0 pulse(0 1 {first+350u} 1n 1n {150u} 1)
bsync sync 0 v = -0.3 * (v(line) * v(line_gate) + v(equal) * (v(pre_gate) + v(post_gate))
+ + v(broad) * v(broad_gate))
bvideo cvbs_o 0 v = 0.6 + v(sync)

* locked blanking level, timers at rest
.ic v(outp)=1.11 v(outn)=1.35
.include $ROOT/benches/common/rest.spice

.options reltol=1e-4 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10n 735u 0 20n
wrdata vertical.txt v(sync) v(cvbs_o) v(outp) v(outn) v(xdut.key) v(csync) v(vdd) i(vsupply) v(vtp_o) v(vtn_o) v(vcm_o) v(xdut.azi)
.endc
.end
