v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=in}
C {iopin.sym} 0 -360 0 0 {name=p2 lab=out}
C {iopin.sym} 0 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} 0 -280 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -270 0 0 {name=l1 lab=out}
C {lab_pin.sym} 280 -300 0 0 {name=l2 lab=in}
C {lab_pin.sym} 320 -330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 320 -300 0 0 {name=l4 lab=vdd}
T {twice the nfet for balanced edges} 340 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l5 lab=out}
C {lab_pin.sym} 280 -100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 320 -70 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 -100 0 0 {name=l8 lab=vss}
T {drives 32 gates in a few ns} 340 -110 0 0 0.2 0.2 {}
C {capa.sym} 700 -200 0 0 {name=C1 value=10f m=1}
C {lab_pin.sym} 700 -230 0 0 {name=l9 lab=out}
C {lab_pin.sym} 700 -170 0 0 {name=l10 lab=vss}
T {wire load: line across the tree, 10 fF} 720 -210 0 0 0.2 0.2 {}
