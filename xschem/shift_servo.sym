v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vcm dir=inout}
L 4 -100 -100 -80 -100 {}
T {vcm} -75 -106 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=lsin dir=inout}
L 4 -100 -60 -80 -60 {}
T {lsin} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=lsin_fb dir=inout}
L 4 -100 -20 -80 -20 {}
T {lsin_fb} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=well dir=inout}
L 4 -100 20 -80 20 {}
T {well} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=well_fb dir=inout}
L 4 -100 60 -80 60 {}
T {well_fb} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=ib dir=inout}
L 4 -100 100 -80 100 {}
T {ib} -75 94 0 0 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=vcn dir=inout}
L 4 100 -100 80 -100 {}
T {vcn} 75 -106 0 1 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=vgls dir=inout}
L 4 100 -60 80 -60 {}
T {vgls} 75 -66 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vgln dir=inout}
L 4 100 -20 80 -20 {}
T {vgln} 75 -26 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=vddl dir=inout}
L 4 100 20 80 20 {}
T {vddl} 75 14 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=vdd dir=inout}
L 4 100 60 80 60 {}
T {vdd} 75 54 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=vss dir=inout}
L 4 100 100 80 100 {}
T {vss} 75 94 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=hold dir=inout}
L 4 100 140 80 140 {}
T {hold} 75 134 0 1 0.15 0.15 {}
T {@symname} -40 170 0 0 0.2 0.2 {}
T {@name} -40 -145 0 0 0.2 0.2 {}
