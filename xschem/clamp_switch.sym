v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -20 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUTP dir=inout}
T {OUTP} 75 -5 0 1 0.15 0.15 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=inout}
T {OUTN} 75 15 0 1 0.15 0.15 {}
L 7 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=OAP dir=inout}
T {OAP} 75 35 0 1 0.15 0.15 {}
L 7 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=OAN dir=inout}
T {OAN} 75 55 0 1 0.15 0.15 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=KEY dir=in}
T {KEY} -75 -5 0 0 0.15 0.15 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=KEYB dir=in}
T {KEYB} -75 15 0 0 0.15 0.15 {}
L 7 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=VDD dir=inout}
T {VDD} 75 75 0 1 0.15 0.15 {}
L 7 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=VSS dir=inout}
T {VSS} 75 95 0 1 0.15 0.15 {}
T {@symname} -60 125 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
