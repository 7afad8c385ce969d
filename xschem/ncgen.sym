v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 220 {}
T {@symname} -70 225 0 0 0.3 0.3 {}
T {@name} -70 -40 0 0 0.3 0.3 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VDD dir=inout}
T {VDD} 75 -6 0 1 0.2 0.2 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
T {VSS} 75 14 0 1 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CK dir=in}
T {CK} -75 -6 0 0 0.2 0.2 {}
L 7 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=P1 dir=out}
T {P1} 75 34 0 1 0.2 0.2 {}
L 7 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=P1B dir=out}
T {P1B} 75 54 0 1 0.2 0.2 {}
L 7 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=P1A dir=out}
T {P1A} 75 74 0 1 0.2 0.2 {}
L 7 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=P1AB dir=out}
T {P1AB} 75 94 0 1 0.2 0.2 {}
L 7 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=P2 dir=out}
T {P2} 75 114 0 1 0.2 0.2 {}
L 7 80 140 100 140 {}
B 5 97.5 137.5 102.5 142.5 {name=P2B dir=out}
T {P2B} 75 134 0 1 0.2 0.2 {}
L 7 80 160 100 160 {}
B 5 97.5 157.5 102.5 162.5 {name=P2A dir=out}
T {P2A} 75 154 0 1 0.2 0.2 {}
L 7 80 180 100 180 {}
B 5 97.5 177.5 102.5 182.5 {name=P2AB dir=out}
T {P2AB} 75 174 0 1 0.2 0.2 {}
L 7 80 200 100 200 {}
B 5 97.5 197.5 102.5 202.5 {name=P1D dir=out}
T {P1D} 75 194 0 1 0.2 0.2 {}
