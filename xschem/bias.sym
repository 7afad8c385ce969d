v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -260 100 -260 {}
L 4 -100 260 100 260 {}
L 4 -100 -260 -100 260 {}
L 4 100 -260 100 260 {}
L 4 -120 -240 -100 -240 {}
B 5 -122.5 -242.5 -117.5 -237.5 {name=VDD dir=inout}
T {VDD} -95 -246 0 0 0.2 0.2 {}
L 4 -120 -200 -100 -200 {}
B 5 -122.5 -202.5 -117.5 -197.5 {name=VSS dir=inout}
T {VSS} -95 -206 0 0 0.2 0.2 {}
L 4 -120 -160 -100 -160 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=IREF dir=in}
T {IREF} -95 -166 0 0 0.2 0.2 {}
L 4 -120 -120 -100 -120 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=SPDQ dir=in}
T {SPDQ} -95 -126 0 0 0.2 0.2 {}
L 4 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=SPDQB dir=in}
T {SPDQB} -95 -86 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=IB1 dir=out}
T {IB1} -95 -46 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=IB2 dir=out}
T {IB2} -95 -6 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=IB3 dir=out}
T {IB3} -95 34 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=IB4 dir=out}
T {IB4} -95 74 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=IB5 dir=out}
T {IB5} -95 114 0 0 0.2 0.2 {}
L 4 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=IB6 dir=out}
T {IB6} -95 154 0 0 0.2 0.2 {}
L 4 -120 200 -100 200 {}
B 5 -122.5 197.5 -117.5 202.5 {name=IB7 dir=out}
T {IB7} -95 194 0 0 0.2 0.2 {}
T {@symname} -60 -290 0 0 0.3 0.3 {}
T {@name} 105 -270 0 0 0.2 0.2 {}
