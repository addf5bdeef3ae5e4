v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -20 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=CVBS dir=inout}
T {CVBS} 75 -5 0 1 0.15 0.15 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=GSENSE dir=inout}
T {GSENSE} 75 15 0 1 0.15 0.15 {}
L 7 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=OUTP dir=inout}
T {OUTP} 75 35 0 1 0.15 0.15 {}
L 7 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=OUTN dir=inout}
T {OUTN} 75 55 0 1 0.15 0.15 {}
L 7 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=VSS dir=inout}
T {VSS} 75 75 0 1 0.15 0.15 {}
T {@symname} -60 105 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
