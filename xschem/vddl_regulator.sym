v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=fb dir=inout}
L 4 -100 -40 -80 -40 {}
T {fb} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vddl dir=inout}
L 4 -100 0 -80 0 {}
T {vddl} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ib dir=inout}
L 4 -100 40 -80 40 {}
T {ib} -75 34 0 0 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vdd dir=inout}
L 4 100 -40 80 -40 {}
T {vdd} 75 -46 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=vss dir=inout}
L 4 100 0 80 0 {}
T {vss} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=hold dir=inout}
L 4 100 40 80 40 {}
T {hold} 75 34 0 1 0.15 0.15 {}
T {@symname} -40 70 0 0 0.2 0.2 {}
T {@name} -40 -85 0 0 0.2 0.2 {}
