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
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=inout}
L 4 -60 0 -40 0 {}
T {a} -35 -5 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=b dir=inout}
L 4 40 0 60 0 {}
T {b} 35 -5 0 1 0.15 0.15 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=on dir=inout}
L 4 -20 -60 -20 -40 {}
T {on} -25 -35 0 0 0.15 0.15 {}
B 5 17.5 -62.5 22.5 -57.5 {name=onb dir=inout}
L 4 20 -60 20 -40 {}
T {onb} 15 -35 0 0 0.15 0.15 {}
B 5 -22.5 57.5 -17.5 62.5 {name=well dir=inout}
L 4 -20 40 -20 60 {}
T {well} -25 25 0 0 0.15 0.15 {}
B 5 17.5 57.5 22.5 62.5 {name=vss dir=inout}
L 4 20 40 20 60 {}
T {vss} 15 25 0 0 0.15 0.15 {}
T {@symname} -35 -5.0 0 0 0.2 0.2 {}
T {@name} -40 -55 0 0 0.2 0.2 {}
