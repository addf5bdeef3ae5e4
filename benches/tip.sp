whole IP, an auto-zero phase, then one key on a pair preset 50 mV off in D and in common mode

.include $ROOT/spice/clamp_core.spice
.include $ROOT/spice/sync_clamp.spice
.include $ROOT/benches/common/video.spice
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/save.spice
.save v(xdut.xcore.oap) v(xdut.xcore.oan)

vsupply vdd_o 0 {vdd}
xvideo cvbs_o sync video_source t0=16u level=0.5

* blanking at D = -0.19 V and common mode 1.28 V, each 50 mV above lock
.ic v(outp)=1.185 v(outn)=1.375

* the watchdog ramp 0.02 vdd above the auto-zero's start tap, so that a phase starts after
* about 1.2 us and ends 8 us or more before the key at every corner; the hold capacitors start
* on a nominal OTA's levels and the phase moves them to the sample's own
.ic v(xdut.xkey.window_rc)=0 v(xdut.xkey.watch_rc)={0.77*vdd}
.ic v(xdut.xcore.xota.cazp)=0.851 v(xdut.xcore.xota.cazn)=1.349

.options reltol=1e-4 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10n 36.5u 0 20n
wrdata tip.txt v(sync) v(cvbs_o) v(outp) v(outn) v(xdut.key) v(csync) v(vdd) i(vsupply) v(vtp_o) v(vtn_o) v(vcm_o) v(xdut.azi) v(xdut.xcore.oap) v(xdut.xcore.oan)
.endc
.end
