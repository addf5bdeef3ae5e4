* common mode of the OTA outputs against VCM in the keyed loop
.options num_threads=1
.include benches/drawn/core_dc.spice

.control
* the sample phase, then its levels held with the phases low
op
set supply = "$&v(vsup)"
alter vazin dc=$supply
alter vaziin dc=$supply
op
set held_p = "$&v(xota.CAZP)"
set held_n = "$&v(xota.CAZN)"
alter vholdp dc=$held_p
alter vholdn dc=$held_n
alter rholdp = 1
alter rholdn = 1
alter vazin dc=0
alter vaziin dc=0
op
let cm_error_mv = 1000*((v(OAP) + v(OAN))/2 - 1.1)
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
