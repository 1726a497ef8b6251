v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
T {sp} -75 -76 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=sp dir=inout}
L 4 -100 -50 -80 -50 {}
T {sn} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=sn dir=inout}
L 4 -100 -30 -80 -30 {}
T {vcm} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vcm dir=inout}
L 4 -100 -10 -80 -10 {}
T {out} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=out dir=inout}
L 4 -100 10 -80 10 {}
T {vg} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vg dir=inout}
L 4 80 -70 100 -70 {}
T {ib} 75 -76 0 1 0.15 0.15 {}
B 5 97.5 -72.5 102.5 -67.5 {name=ib dir=inout}
L 4 80 -50 100 -50 {}
T {vcn} 75 -56 0 1 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=vcn dir=inout}
L 4 80 -30 100 -30 {}
T {vdd} 75 -36 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vdd dir=inout}
L 4 80 -10 100 -10 {}
T {vss} 75 -16 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vss dir=inout}
T {@symname} -30 70 0 0 0.2 0.2 {}
T {@name} -30 -115 0 0 0.2 0.2 {}
