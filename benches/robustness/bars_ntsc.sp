NTSC line timing from near lock, four lines of 100% colour bars at 3.58 MHz

.include $ROOT/spice/clamp_core.spice
.include $ROOT/spice/sync_clamp.spice
.include $ROOT/benches/robustness/video_standard.spice
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/save.spice

vsupply vdd_o 0 {vdd}
xvideo cvbs_o sync video_standard t0=2u line=63.556u front_porch=1.5u burst_delay=5.3u burst_cycles=9
+ subcarrier=3.579545e6 active_start=9.4u bars=1

* locked blanking level, timers at rest
.ic v(outp)=1.11 v(outn)=1.35
.include $ROOT/benches/common/rest.spice

.options reltol=1e-4 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10n 255.7u 0 20n
wrdata bars_ntsc.txt v(sync) v(cvbs_o) v(outp) v(outn) v(xdut.key) v(csync) v(vdd) i(vsupply) v(vtp_o) v(vtn_o) v(vcm_o) v(xdut.azi)
.endc
.end
