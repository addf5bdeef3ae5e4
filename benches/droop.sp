whole IP, one sync then flat white, droop of the held level

.include $ROOT/spice/clamp_core.spice
.include $ROOT/spice/sync_clamp.spice
.include $ROOT/benches/common/video.spice
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/save.spice

vsupply vdd_o 0 {vdd}
* white from 0.5 us after the trailing edge, so the hold ends well before the watchdog
xvideo cvbs_line sync video_source t0=2u period=1 burst=0
vwhite cvbs_o cvbs_line pwl(0 0 6.4u 0 6.6u 0.7)

.ic v(outp)=1.11 v(outn)=1.35
.include $ROOT/benches/common/rest.spice

.options reltol=1e-4 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10n 70u 0 20n
wrdata droop.txt v(sync) v(cvbs_o) v(outp) v(outn) v(xdut.key) v(csync) v(vdd) i(vsupply) v(vtp_o) v(vtn_o) v(vcm_o) v(xdut.azi)
.endc
.end
