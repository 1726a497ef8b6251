v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -190 80 -190 {}
L 4 80 -190 80 190 {}
L 4 80 190 -80 190 {}
L 4 -80 190 -80 -190 {}
L 4 -100 -170 -80 -170 {}
T {inp} -75 -176 0 0 0.15 0.15 {}
B 5 -102.5 -172.5 -97.5 -167.5 {name=inp dir=inout}
L 4 -100 -150 -80 -150 {}
T {inn} -75 -156 0 0 0.15 0.15 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=inn dir=inout}
L 4 -100 -130 -80 -130 {}
T {outp} -75 -136 0 0 0.15 0.15 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=outp dir=inout}
L 4 -100 -110 -80 -110 {}
T {outn} -75 -116 0 0 0.15 0.15 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=outn dir=inout}
L 4 -100 -90 -80 -90 {}
T {vgmb} -75 -96 0 0 0.15 0.15 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=vgmb dir=inout}
L 4 -100 -70 -80 -70 {}
T {vgi} -75 -76 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vgi dir=inout}
L 4 -100 -50 -80 -50 {}
T {vreg} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vreg dir=inout}
L 4 -100 -30 -80 -30 {}
T {vcm} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vcm dir=inout}
L 4 -100 -10 -80 -10 {}
T {vgls} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vgls dir=inout}
L 4 -100 10 -80 10 {}
T {vgln} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vgln dir=inout}
L 4 80 -170 100 -170 {}
T {ibn} 75 -176 0 1 0.15 0.15 {}
B 5 97.5 -172.5 102.5 -167.5 {name=ibn dir=inout}
L 4 80 -150 100 -150 {}
T {vcn} 75 -156 0 1 0.15 0.15 {}
B 5 97.5 -152.5 102.5 -147.5 {name=vcn dir=inout}
L 4 80 -130 100 -130 {}
T {ibreg} 75 -136 0 1 0.15 0.15 {}
B 5 97.5 -132.5 102.5 -127.5 {name=ibreg dir=inout}
L 4 80 -110 100 -110 {}
T {ibcm} 75 -116 0 1 0.15 0.15 {}
B 5 97.5 -112.5 102.5 -107.5 {name=ibcm dir=inout}
L 4 80 -90 100 -90 {}
T {vbp} 75 -96 0 1 0.15 0.15 {}
B 5 97.5 -92.5 102.5 -87.5 {name=vbp dir=inout}
L 4 80 -70 100 -70 {}
T {vcp} 75 -76 0 1 0.15 0.15 {}
B 5 97.5 -72.5 102.5 -67.5 {name=vcp dir=inout}
L 4 80 -50 100 -50 {}
T {vddl} 75 -56 0 1 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=vddl dir=inout}
L 4 80 -30 100 -30 {}
T {vdd} 75 -36 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vdd dir=inout}
L 4 80 -10 100 -10 {}
T {vss} 75 -16 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vss dir=inout}
T {@symname} -30 170 0 0 0.2 0.2 {}
T {@name} -30 -215 0 0 0.2 0.2 {}
