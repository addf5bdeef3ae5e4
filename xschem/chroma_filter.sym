v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
G {}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 120 60 120 {}
L 4 -60 -20 -60 120 {}
L 4 60 -20 60 120 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=OUTP dir=in}
T {OUTP} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=OUTN dir=in}
T {OUTN} -55 14 0 0 0.15 0.15 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=FP dir=out}
T {FP} 55 34 0 1 0.15 0.15 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=FN dir=out}
T {FN} 55 54 0 1 0.15 0.15 {}
L 4 60 80 80 80 {}
B 5 77.5 77.5 82.5 82.5 {name=VSS dir=inout}
T {VSS} 55 74 0 1 0.15 0.15 {}
T {@symname} -50 -40 0 0 0.2 0.2 {}
T {@name} -50 125 0 0 0.2 0.2 {}
