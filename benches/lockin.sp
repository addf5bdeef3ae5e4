whole IP from power-up into a full-white field, six lines

.include $ROOT/spice/clamp_core.spice
.include $ROOT/spice/sync_clamp.spice
.include $ROOT/benches/common/video.spice
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/save.spice

* supply ramp over 5 us, every node discharged
vsupply vdd_o 0 pwl(0 0 5u {vdd})

* white from the start until the front porch of the first line, whose sync leading edge is
* at first_sync (3u puts it inside the supply ramp)
.param first_sync=20u
xvideo cvbs_line sync video_source t0={first_sync} level=0.7
vwhite cvbs_o cvbs_line pwl(0 0.7 {max(first_sync-2.4u, 1n)} 0.7 {max(first_sync-2.2u, 2n)} 0)

.options reltol=1e-4 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10n 400.5u 0 20n uic
wrdata lockin.txt v(sync) v(cvbs_o) v(outp) v(outn) v(xdut.key) v(csync) v(vdd) i(vsupply) v(vtp_o) v(vtn_o) v(vcm_o) v(xdut.azi)
.endc
.end
