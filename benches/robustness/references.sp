whole IP, pair preset 50 mV off in D and in common mode, one key, with 1 kohm and then 1 ohm reference sources

.include $ROOT/spice/clamp_core.spice
.include $ROOT/spice/sync_clamp.spice
.include $ROOT/benches/common/video.spice
.include $ROOT/benches/common/fixture.spice
.include $ROOT/benches/common/save.spice

vsupply vdd_o 0 {vdd}
xvideo cvbs_o sync video_source t0=2u level=0.5

* blanking at D = -0.19 V and common mode 1.28 V, each 50 mV above lock
.ic v(outp)=1.185 v(outn)=1.375
.include $ROOT/benches/common/rest.spice

.options reltol=1e-4 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10n 25u 0 20n
wrdata references.txt v(sync) v(cvbs_o) v(outp) v(outn) v(xdut.key) v(csync) v(vdd) i(vsupply) v(vtp_o) v(vtn_o) v(vcm_o) v(xdut.azi)

* the fixture's reference resistors, stiff for the second run
alter rtp = 1
alter rtn = 1
alter rcm = 1
tran 10n 25u 0 20n
wrdata references_stiff.txt v(sync) v(cvbs_o) v(outp) v(outn) v(xdut.key) v(csync) v(vdd) i(vsupply) v(vtp_o) v(vtn_o) v(vcm_o) v(xdut.azi)
.endc
.end
