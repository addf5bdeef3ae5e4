* composite video at the camera's output, open circuit
* the sync component alone is repeated on SYNC so that edges can be measured without the video
* t0: 50% point of the first sync leading edge
* level: flat luma of the active line (0.7 is peak white), stair: adds a five-step staircase
* bar_luma, bar_chroma: a colour bar at 3.58 MHz from 12 to 19 us after the leading edge
* (0.08 and 0.313 make a 100% blue bar)

.subckt video_source OUT SYNC t0=2u period=63.5u dc=0.6 level=0 stair=0 burst=0.15 bar_luma=0 bar_chroma=0

vdc n1 0 {dc}

vsync n2 n1 pulse(0 -0.3 {t0-100n} 200n 200n 3.8u {period})
vsyncref SYNC 0 pulse(0 -0.3 {t0-100n} 200n 200n 3.8u {period})

* burst, 10 cycles of 4.43 MHz from 5.6 us after the leading edge
vgate gate 0 pulse(0 1 {t0+5.6u} 1n 1n 2.257u {period})
bburst n3 n2 v = {burst} * v(gate) * sin(2 * 3.14159265 * 4.43e6 * (time - {t0}))

* active line from 10.5 us to 61.2 us after the leading edge
vflat n4 n3 pulse(0 {level} {t0+10.4u} 200n 200n 50.5u {period})
vstep1 n5 n4 pulse(0 {stair*0.175} {t0+20.5u} 200n 200n 40.4u {period})
vstep2 n6 n5 pulse(0 {stair*0.175} {t0+30.6u} 200n 200n 30.3u {period})
vstep3 n7 n6 pulse(0 {stair*0.175} {t0+40.7u} 200n 200n 20.2u {period})
vstep4 n8 n7 pulse(0 {stair*0.175} {t0+50.8u} 200n 200n 10.1u {period})

vbar bar 0 pulse(0 1 {t0+11.9u} 200n 200n 6.8u {period})
bbar OUT n8 v = v(bar) * ({bar_luma} + {bar_chroma} * sin(2 * 3.14159265 * 3.579545e6 * (time - {t0})))

.ends video_source
