whole IP from near lock, step of vstep on CVBS, five lines

.include $ROOT/spice/clamp_core.spice
.include $ROOT/spice/sync_clamp.spice
.include $ROOT/benches/common/video.spice
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/save.spice

vsupply vdd_o 0 {vdd}

* step 40 us after the first leading edge, in the active line
xvideo cvbs_line sync video_source t0=2u level=0.5
vstep cvbs_o cvbs_line pwl(0 0 42u 0 42.2u {vstep})

.ic v(outp)=1.11 v(outn)=1.35
.include $ROOT/benches/common/rest.spice

.options reltol=1e-4 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10n 319u 0 20n
wrdata recovery.txt v(sync) v(cvbs_o) v(outp) v(outn) v(xdut.key) v(csync) v(vdd) i(vsupply) v(vtp_o) v(vtn_o) v(vcm_o) v(xdut.azi)
.endc
.end
