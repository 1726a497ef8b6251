v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 80 -160 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -160 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=iref dir=inout}
L 4 -100 -140 -80 -140 {}
T {iref} -75 -146 0 0 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=rng dir=inout}
L 4 -100 -100 -80 -100 {}
T {rng} -75 -106 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vreg dir=inout}
L 4 -100 -60 -80 -60 {}
T {vreg} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vcm dir=inout}
L 4 -100 -20 -80 -20 {}
T {vcm} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ibn dir=inout}
L 4 -100 20 -80 20 {}
T {ibn} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vcn dir=inout}
L 4 -100 60 -80 60 {}
T {vcn} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=ibreg dir=inout}
L 4 -100 100 -80 100 {}
T {ibreg} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=ibcm dir=inout}
L 4 -100 140 -80 140 {}
T {ibcm} -75 134 0 0 0.15 0.15 {}
B 5 97.5 -142.5 102.5 -137.5 {name=vbp dir=inout}
L 4 100 -140 80 -140 {}
T {vbp} 75 -146 0 1 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=vcp dir=inout}
L 4 100 -100 80 -100 {}
T {vcp} 75 -106 0 1 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=vgls dir=inout}
L 4 100 -60 80 -60 {}
T {vgls} 75 -66 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vgln dir=inout}
L 4 100 -20 80 -20 {}
T {vgln} 75 -26 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=istr dir=inout}
L 4 100 20 80 20 {}
T {istr} 75 14 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=vddl dir=inout}
L 4 100 60 80 60 {}
T {vddl} 75 54 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=vdd dir=inout}
L 4 100 100 80 100 {}
T {vdd} 75 94 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=vss dir=inout}
L 4 100 140 80 140 {}
T {vss} 75 134 0 1 0.15 0.15 {}
T {@symname} -40 170 0 0 0.2 0.2 {}
T {@name} -40 -185 0 0 0.2 0.2 {}
