v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {regamp: folded-cascode regulate amplifier} 200 -1620 0 0 0.4 0.4 {}
T {input pair and tail} 160 -1510 0 0 0.3 0.3 {}
T {fold sources and cascodes} 160 -1270 0 0 0.3 0.3 {}
T {cascoded mirror load} 160 -1030 0 0 0.3 0.3 {}
T {tail bypass} 160 -790 0 0 0.3 0.3 {}
C {iopin.sym} -300 -1400 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 -1370 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 -1340 0 0 {name=p3 lab=out}
C {iopin.sym} -300 -1310 0 0 {name=p4 lab=ib}
C {iopin.sym} -300 -1280 0 0 {name=p5 lab=vbp}
C {iopin.sym} -300 -1250 0 0 {name=p6 lab=vcp}
C {iopin.sym} -300 -1220 0 0 {name=p7 lab=vcn}
C {iopin.sym} -300 -1190 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 -1160 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1400 0 0 {name=M1 L=1.2 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -1430 0 1 {name=l1 lab=f1}
C {lab_pin.sym} 180 -1400 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 220 -1400 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 -1370 0 1 {name=l4 lab=tail}
T {input, nf=4 of 4 um for the drawn islands; 19 um2 and weak inversion for gm over the fold and mirror} 270 -1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -1400 0 0 {name=M2 L=1.2 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -1430 0 1 {name=l5 lab=f2}
C {lab_pin.sym} 640 -1400 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 680 -1400 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 680 -1370 0 1 {name=l8 lab=tail}
T {input, matches M1} 730 -1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -1400 0 0 {name=M0 L=2.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -1430 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 1100 -1400 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 1140 -1400 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1140 -1370 0 1 {name=l12 lab=vss}
T {tail, 1.6 times the ibreg diode (W=2.5 L=2.5): 8 uA, 16 uA on the 500 kHz range} 1190 -1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1160 0 0 {name=M3 L=5 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -1190 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 180 -1160 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 220 -1160 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 220 -1130 0 1 {name=l16 lab=f1}
T {fold source on vbp, long so its gm stays a third of the pair's; 1.33 times the vbp diode} 270 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 -1160 0 0 {name=M4 L=5 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -1190 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 640 -1160 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 680 -1160 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 680 -1130 0 1 {name=l20 lab=f2}
T {fold source, matches M3} 730 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -1160 0 0 {name=M5 L=0.6 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -1190 0 1 {name=l21 lab=f1}
C {lab_pin.sym} 1100 -1160 0 0 {name=l22 lab=vcp}
C {lab_pin.sym} 1140 -1160 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1140 -1130 0 1 {name=l24 lab=c1}
T {cascode at the vcp unit density} 1190 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -1160 0 0 {name=M6 L=0.6 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 -1190 0 1 {name=l25 lab=f2}
C {lab_pin.sym} 1560 -1160 0 0 {name=l26 lab=vcp}
C {lab_pin.sym} 1600 -1160 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1600 -1130 0 1 {name=l28 lab=out}
T {output cascode, matches M5} 1650 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -920 0 0 {name=M7 L=0.6 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -950 0 1 {name=l29 lab=c1}
C {lab_pin.sym} 180 -920 0 0 {name=l30 lab=vcn}
C {lab_pin.sym} 220 -920 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 220 -890 0 1 {name=l32 lab=m1}
T {lvt cascode on vcn, 2.5 uA/um} 270 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 -920 0 0 {name=M8 L=0.6 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -950 0 1 {name=l33 lab=out}
C {lab_pin.sym} 640 -920 0 0 {name=l34 lab=vcn}
C {lab_pin.sym} 680 -920 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 680 -890 0 1 {name=l36 lab=m2}
T {output cascode, matches M7} 730 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -920 0 0 {name=M9 L=6 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -950 0 1 {name=l37 lab=m1}
C {lab_pin.sym} 1100 -920 0 0 {name=l38 lab=c1}
C {lab_pin.sym} 1140 -920 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1140 -890 0 1 {name=l40 lab=vss}
T {mirror, long so its gm is an eighth of the pair's and its offset small} 1190 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -920 0 0 {name=M10 L=6 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 -950 0 1 {name=l41 lab=m2}
C {lab_pin.sym} 1560 -920 0 0 {name=l42 lab=c1}
C {lab_pin.sym} 1600 -920 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1600 -890 0 1 {name=l44 lab=vss}
T {mirror output, matches M9} 1650 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -680 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -710 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 200 -650 0 1 {name=l46 lab=vss}
T {16 x 16 um holds the tail near the loop's crossing, so inn drives only the output side and the mirror pole leaves the loop} 240 -700 0 0 0.2 0.2 {}
