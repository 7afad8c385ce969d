v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -160 100 -160 {}
L 4 -100 80 100 80 {}
L 4 -100 -160 -100 80 {}
L 4 100 -160 100 80 {}
L 4 -120 -140 -100 -140 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=VDD dir=inout}
T {VDD} -95 -146 0 0 0.2 0.2 {}
L 4 -120 -100 -100 -100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VSS dir=inout}
T {VSS} -95 -106 0 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=IN dir=in}
T {IN} -95 -66 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=OUT dir=out}
T {OUT} -95 -26 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=IB dir=in}
T {IB} -95 14 0 0 0.2 0.2 {}
T {@symname} -60 -190 0 0 0.3 0.3 {}
T {@name} 105 -170 0 0 0.2 0.2 {}
