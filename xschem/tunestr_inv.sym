v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=inout}
L 4 -60 0 -40 0 {}
T {in} -35 -5 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=inout}
L 4 40 0 60 0 {}
T {out} 35 -5 0 1 0.15 0.15 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 -60 0 -40 {}
T {vdd} -5 -35 0 0 0.15 0.15 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 40 0 60 {}
T {vss} -5 25 0 0 0.15 0.15 {}
T {@symname} -35 -5.0 0 0 0.2 0.2 {}
T {@name} -40 -75 0 0 0.2 0.2 {}
