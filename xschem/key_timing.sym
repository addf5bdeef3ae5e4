v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
G {}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 100 -20 100 500 {}
L 4 100 500 -100 500 {}
L 4 -100 500 -100 -20 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=SYNC dir=in}
T {SYNC} -95 -8 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=UNDER dir=in}
T {UNDER} -95 32 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=BIAS_GOOD dir=in}
T {BIAS_GOOD} -95 72 0 0 0.2 0.2 {}
L 4 100 120 120 120 {}
B 5 117.5 117.5 122.5 122.5 {name=KEY dir=out}
T {KEY} 95 112 0 1 0.2 0.2 {}
L 4 100 160 120 160 {}
B 5 117.5 157.5 122.5 162.5 {name=KEYB dir=out}
T {KEYB} 95 152 0 1 0.2 0.2 {}
L 4 100 200 120 200 {}
B 5 117.5 197.5 122.5 202.5 {name=AZ dir=out}
T {AZ} 95 192 0 1 0.2 0.2 {}
L 4 100 240 120 240 {}
B 5 117.5 237.5 122.5 242.5 {name=AZB dir=out}
T {AZB} 95 232 0 1 0.2 0.2 {}
L 4 100 280 120 280 {}
B 5 117.5 277.5 122.5 282.5 {name=AZI dir=out}
T {AZI} 95 272 0 1 0.2 0.2 {}
L 4 100 320 120 320 {}
B 5 117.5 317.5 122.5 322.5 {name=AZIB dir=out}
T {AZIB} 95 312 0 1 0.2 0.2 {}
L 4 100 360 120 360 {}
B 5 117.5 357.5 122.5 362.5 {name=CSYNC dir=out}
T {CSYNC} 95 352 0 1 0.2 0.2 {}
L 4 100 400 120 400 {}
B 5 117.5 397.5 122.5 402.5 {name=IBIAS dir=inout}
T {IBIAS} 95 392 0 1 0.2 0.2 {}
L 4 100 440 120 440 {}
B 5 117.5 437.5 122.5 442.5 {name=VDD dir=inout}
T {VDD} 95 432 0 1 0.2 0.2 {}
L 4 100 480 120 480 {}
B 5 117.5 477.5 122.5 482.5 {name=VSS dir=inout}
T {VSS} 95 472 0 1 0.2 0.2 {}
T {@name} -100 -40 0 0 0.2 0.2 {}
T {@symname} -100 505 0 0 0.2 0.2 {}
