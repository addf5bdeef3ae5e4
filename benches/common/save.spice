* nets that the figures need
.save v(sync) v(cvbs_o) v(outp) v(outn) v(xdut.key) v(csync) v(vdd) i(vsupply) v(vtp_o) v(vtn_o) v(vcm_o) v(xdut.azi)
