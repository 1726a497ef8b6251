v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=a}
C {iopin.sym} 0 -360 0 0 {name=p2 lab=b}
C {iopin.sym} 0 -320 0 0 {name=p3 lab=on}
C {iopin.sym} 0 -280 0 0 {name=p4 lab=onb}
C {iopin.sym} 0 -240 0 0 {name=p5 lab=well}
C {iopin.sym} 0 -200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -270 0 0 {name=l1 lab=b}
C {lab_pin.sym} 280 -300 0 0 {name=l2 lab=onb}
C {lab_pin.sym} 320 -330 0 0 {name=l3 lab=a}
C {lab_pin.sym} 320 -300 0 0 {name=l4 lab=well}
T {passes taps 0.03 to 0.19 V below vddl, under 6 kohm at ss_cold} 340 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l5 lab=a}
C {lab_pin.sym} 280 -100 0 0 {name=l6 lab=on}
C {lab_pin.sym} 320 -70 0 0 {name=l7 lab=b}
C {lab_pin.sym} 320 -100 0 0 {name=l8 lab=vss}
T {minimum, nearly off at these levels} 340 -110 0 0 0.2 0.2 {}
C {capa.sym} 700 -300 0 0 {name=C1 value=1f m=1}
C {lab_pin.sym} 700 -330 0 0 {name=l9 lab=a}
C {lab_pin.sym} 700 -270 0 0 {name=l10 lab=vss}
T {wire load: 1 fF of tree routing per terminal} 720 -310 0 0 0.2 0.2 {}
C {capa.sym} 700 -150 0 0 {name=C2 value=1f m=1}
C {lab_pin.sym} 700 -180 0 0 {name=l11 lab=b}
C {lab_pin.sym} 700 -120 0 0 {name=l12 lab=vss}
T {wire load: 1 fF of tree routing per terminal} 720 -160 0 0 0.2 0.2 {}
