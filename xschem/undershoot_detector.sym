v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
G {}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 180 60 180 {}
L 4 -60 -20 -60 180 {}
L 4 60 -20 60 180 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=FP dir=in}
T {FP} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=FN dir=in}
T {FN} -55 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VTP dir=in}
T {VTP} -55 34 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VTN dir=in}
T {VTN} -55 54 0 0 0.15 0.15 {}
L 4 60 80 80 80 {}
B 5 77.5 77.5 82.5 82.5 {name=UNDER dir=out}
T {UNDER} 55 74 0 1 0.15 0.15 {}
L 4 60 100 80 100 {}
B 5 77.5 97.5 82.5 102.5 {name=IBIAS dir=inout}
T {IBIAS} 55 94 0 1 0.15 0.15 {}
L 4 60 120 80 120 {}
B 5 77.5 117.5 82.5 122.5 {name=VDD dir=inout}
T {VDD} 55 114 0 1 0.15 0.15 {}
L 4 60 140 80 140 {}
B 5 77.5 137.5 82.5 142.5 {name=VSS dir=inout}
T {VSS} 55 134 0 1 0.15 0.15 {}
T {@symname} -50 -40 0 0 0.2 0.2 {}
T {@name} -50 185 0 0 0.2 0.2 {}
