v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -20 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=OAP dir=in}
T {OAP} -75 -5 0 0 0.15 0.15 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=OAN dir=in}
T {OAN} -75 15 0 0 0.15 0.15 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VCM dir=in}
T {VCM} -75 35 0 0 0.15 0.15 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=CMC dir=out}
T {CMC} 75 -5 0 1 0.15 0.15 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=IBIAS dir=inout}
T {IBIAS} 75 15 0 1 0.15 0.15 {}
L 7 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=VDD dir=inout}
T {VDD} 75 35 0 1 0.15 0.15 {}
L 7 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=VSS dir=inout}
T {VSS} 75 55 0 1 0.15 0.15 {}
T {@symname} -60 85 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
