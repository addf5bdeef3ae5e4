v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -20 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=OAP dir=out}
T {OAP} 75 -5 0 1 0.15 0.15 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=OAN dir=out}
T {OAN} 75 15 0 1 0.15 0.15 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INP dir=in}
T {INP} -75 -5 0 0 0.15 0.15 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=INN dir=in}
T {INN} -75 15 0 0 0.15 0.15 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VTP dir=in}
T {VTP} -75 35 0 0 0.15 0.15 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VTN dir=in}
T {VTN} -75 55 0 0 0.15 0.15 {}
L 7 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=CMC dir=in}
T {CMC} -75 75 0 0 0.15 0.15 {}
L 7 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=AZ dir=in}
T {AZ} -75 95 0 0 0.15 0.15 {}
L 7 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=AZB dir=in}
T {AZB} -75 115 0 0 0.15 0.15 {}
L 7 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=AZI dir=in}
T {AZI} -75 135 0 0 0.15 0.15 {}
L 7 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=AZIB dir=in}
T {AZIB} -75 155 0 0 0.15 0.15 {}
L 7 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=IBIAS dir=inout}
T {IBIAS} 75 35 0 1 0.15 0.15 {}
L 7 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=VDD dir=inout}
T {VDD} 75 55 0 1 0.15 0.15 {}
L 7 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=VSS dir=inout}
T {VSS} 75 75 0 1 0.15 0.15 {}
T {@symname} -60 185 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
