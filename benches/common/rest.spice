* key_timing at rest in a locked line: the window capacitor discharged and the watchdog
* capacitor just recharged by the last key; the auto-zero's hold capacitors on the levels that
* a nominal OTA stores
.ic v(xdut.xkey.window_rc)=0 v(xdut.xkey.watch_rc)={vdd}
.ic v(xdut.xcore.xota.cazp)=0.851 v(xdut.xcore.xota.cazn)=1.349
