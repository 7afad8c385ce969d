v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 80 {}
T {@symname} -70 85 0 0 0.3 0.3 {}
T {@name} -70 -40 0 0 0.3 0.3 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=AVDD dir=inout}
T {AVDD} 75 -6 0 1 0.2 0.2 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=DVDD dir=inout}
T {DVDD} 75 14 0 1 0.2 0.2 {}
L 7 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
T {VSS} 75 34 0 1 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IN dir=in}
T {IN} -75 -6 0 0 0.2 0.2 {}
L 7 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=OUT dir=out}
T {OUT} 75 54 0 1 0.2 0.2 {}
