* timers of key_timing at rest in a locked line: the window capacitor discharged,
* the watchdog capacitor just recharged by the last key
.ic v(xdut.xkey.window_rc)=0 v(xdut.xkey.watch_rc)={vdd}
