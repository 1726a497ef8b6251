v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=iref dir=inout}
L 4 -100 -80 -80 -80 {}
T {iref} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ibreg dir=inout}
L 4 -100 -40 -80 -40 {}
T {ibreg} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ibcm dir=inout}
L 4 -100 0 -80 0 {}
T {ibcm} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vbp dir=inout}
L 4 -100 40 -80 40 {}
T {vbp} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vcp dir=inout}
L 4 -100 80 -80 80 {}
T {vcp} -75 74 0 0 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=vcn dir=inout}
L 4 100 -80 80 -80 {}
T {vcn} 75 -86 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=istr dir=inout}
L 4 100 -40 80 -40 {}
T {istr} 75 -46 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
L 4 100 0 80 0 {}
T {vdd} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
L 4 100 40 80 40 {}
B 5 97.5 77.5 102.5 82.5 {name=rng dir=inout}
L 4 100 80 80 80 {}
T {rng} 75 74 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=ibias dir=inout}
L 4 100 120 80 120 {}
T {ibias} 75 114 0 1 0.15 0.15 {}
T {vss} 75 34 0 1 0.15 0.15 {}
T {@symname} -40 150 0 0 0.2 0.2 {}
T {@name} -40 -125 0 0 0.2 0.2 {}
