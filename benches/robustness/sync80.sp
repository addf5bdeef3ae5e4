sync at 80% amplitude from near lock, four lines of a staircase in the sign-off benches' line timing

.include $ROOT/spice/clamp_core.spice
.include $ROOT/spice/sync_clamp.spice
.include $ROOT/benches/robustness/video_standard.spice
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/save.spice

vsupply vdd_o 0 {vdd}
xvideo cvbs_o sync video_standard t0=2u line=63.5u sync_width=4u sync_amplitude=0.24 front_porch=2.3u
+ subcarrier=4.43e6 stair=1

* locked blanking level, timers at rest
.ic v(outp)=1.056 v(outn)=1.35
.include $ROOT/benches/common/rest.spice

.options reltol=1e-4 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10n 255.5u 0 20n
wrdata sync80.txt v(sync) v(cvbs_o) v(outp) v(outn) v(xdut.key) v(csync) v(vdd) i(vsupply) v(vtp_o) v(vtn_o) v(vcm_o) v(xdut.azi)
.endc
.end
