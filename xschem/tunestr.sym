v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -130 60 -130 {}
L 4 60 -130 60 130 {}
L 4 60 130 -60 130 {}
L 4 -60 130 -60 -130 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=code4 dir=inout}
L 4 -80 -110 -60 -110 {}
T {code4} -55 -115 0 0 0.15 0.15 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=code3 dir=inout}
L 4 -80 -90 -60 -90 {}
T {code3} -55 -95 0 0 0.15 0.15 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=code2 dir=inout}
L 4 -80 -70 -60 -70 {}
T {code2} -55 -75 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=code1 dir=inout}
L 4 -80 -50 -60 -50 {}
T {code1} -55 -55 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=code0 dir=inout}
L 4 -80 -30 -60 -30 {}
T {code0} -55 -35 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=rng dir=inout}
L 4 -80 -10 -60 -10 {}
T {rng} -55 -15 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=istr dir=inout}
L 4 -80 10 -60 10 {}
T {istr} -55 5 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vddl dir=inout}
L 4 -80 30 -60 30 {}
T {vddl} -55 25 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vreg dir=inout}
L 4 -80 50 -60 50 {}
T {vreg} -55 45 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=vcm dir=inout}
L 4 -80 70 -60 70 {}
T {vcm} -55 65 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=vdd dir=inout}
L 4 -80 90 -60 90 {}
T {vdd} -55 85 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=vss dir=inout}
L 4 -80 110 -60 110 {}
T {vss} -55 105 0 0 0.15 0.15 {}
T {@symname} -55 -5.0 0 0 0.2 0.2 {}
T {@name} -60 -145 0 0 0.2 0.2 {}
