* OTA differential gain at DC in the keyed loop, loaded by the CM sense, from
* the change of the held error when the target widens by 100 mV about its
* common mode
.options num_threads=1 reltol=1e-6 vntol=1e-9 abstol=1e-15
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
set held = $curplot
let e0 = v(OAP) - v(OAN) - v(VTP) + v(VTN)
let t0 = v(VTP) - v(VTN)
* the stored levels move with the references, as each line's sample phase would move them,
* so that the auxiliary pairs see no input and the error moves by the main pairs' gain alone
alter vtp_src dc = 0.80
alter vtn_src dc = 1.40
let moved = $held_p - 0.05
set moved_p = "$&moved"
let moved = $held_n + 0.05
set moved_n = "$&moved"
alter vholdp dc=$moved_p
alter vholdn dc=$moved_n
op
let e1 = v(OAP) - v(OAN) - v(VTP) + v(VTN)
let t1 = v(VTP) - v(VTN)
let e_before = {$held}.e0
let ratio = ({$held}.t0 - t1) / (e1 - e_before)
echo "error moved by $&e1 from $&e_before"
let dm_gain_db = 20*log10(ratio - 1)
echo "dm_gain_db = $&dm_gain_db"
.endc
.end
