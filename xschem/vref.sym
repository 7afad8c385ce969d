v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -240 100 -240 {}
L 4 -100 240 100 240 {}
L 4 -100 -240 -100 240 {}
L 4 100 -240 100 240 {}
L 4 -120 -220 -100 -220 {}
B 5 -122.5 -222.5 -117.5 -217.5 {name=VDD dir=inout}
T {VDD} -95 -226 0 0 0.2 0.2 {}
L 4 -120 -180 -100 -180 {}
B 5 -122.5 -182.5 -117.5 -177.5 {name=VSS dir=inout}
T {VSS} -95 -186 0 0 0.2 0.2 {}
L 4 -120 -140 -100 -140 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=VCM dir=in}
T {VCM} -95 -146 0 0 0.2 0.2 {}
L 4 -120 -100 -100 -100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=IB dir=in}
T {IB} -95 -106 0 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=OUTP dir=in}
T {OUTP} -95 -66 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=OUTN dir=in}
T {OUTN} -95 -26 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=PRST dir=in}
T {PRST} -95 14 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=PRSTB dir=in}
T {PRSTB} -95 54 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=VRX dir=out}
T {VRX} -95 94 0 0 0.2 0.2 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=VRY1 dir=out}
T {VRY1} -95 134 0 0 0.2 0.2 {}
L 4 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=VRY2 dir=out}
T {VRY2} -95 174 0 0 0.2 0.2 {}
T {@symname} -60 -270 0 0 0.3 0.3 {}
T {@name} 105 -250 0 0 0.2 0.2 {}
