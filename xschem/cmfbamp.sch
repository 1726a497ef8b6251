v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfbamp: common-mode feedback amplifier for the MB gates} 200 -1620 0 0 0.4 0.4 {}
T {sense pairs} 160 -1510 0 0 0.3 0.3 {}
T {tails and loads} 160 -1270 0 0 0.3 0.3 {}
T {proportional path and output follower} 160 -1030 0 0 0.3 0.3 {}
T {sink bias} 160 -790 0 0 0.3 0.3 {}
T {integral path} 160 -550 0 0 0.3 0.3 {}
C {iopin.sym} -300 -1400 0 0 {name=p1 lab=sp}
C {iopin.sym} -300 -1370 0 0 {name=p2 lab=sn}
C {iopin.sym} -300 -1340 0 0 {name=p3 lab=vcm}
C {iopin.sym} -300 -1310 0 0 {name=p4 lab=out}
C {iopin.sym} -300 -1280 0 0 {name=p5 lab=ib}
C {iopin.sym} -300 -1250 0 0 {name=p6 lab=vcn}
C {iopin.sym} -300 -1220 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -1190 0 0 {name=p8 lab=vss}
C {iopin.sym} -300 -1160 0 0 {name=p9 lab=vg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -1400 0 0 {name=M1 L=1.2 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -1430 0 1 {name=l1 lab=p}
C {lab_pin.sym} 180 -1400 0 0 {name=l2 lab=sp}
C {lab_pin.sym} 220 -1400 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 -1370 0 1 {name=l4 lab=ta}
T {senses sp, lvt for tail headroom at 0.81 V, L=1.2 and 19 um2 for the output common-mode offset} 270 -1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -1400 0 0 {name=M2 L=1.2 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -1430 0 1 {name=l5 lab=q}
C {lab_pin.sym} 700 -1400 0 0 {name=l6 lab=vcm}
C {lab_pin.sym} 740 -1400 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 740 -1370 0 1 {name=l8 lab=ta}
T {reference side, matches M1} 790 -1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -1400 0 0 {name=M3 L=1.2 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 -1430 0 1 {name=l9 lab=p}
C {lab_pin.sym} 1220 -1400 0 0 {name=l10 lab=sn}
C {lab_pin.sym} 1260 -1400 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1260 -1370 0 1 {name=l12 lab=tb}
T {senses sn, matches M1} 1310 -1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 -1400 0 0 {name=M4 L=1.2 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 -1430 0 1 {name=l13 lab=q}
C {lab_pin.sym} 1740 -1400 0 0 {name=l14 lab=vcm}
C {lab_pin.sym} 1780 -1400 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1780 -1370 0 1 {name=l16 lab=tb}
T {reference side, matches M1} 1830 -1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1160 0 0 {name=M5 L=2.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -1190 0 1 {name=l17 lab=ta}
C {lab_pin.sym} 180 -1160 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 220 -1160 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 -1130 0 1 {name=l20 lab=vss}
T {tail 5 uA, ibcm unit} 270 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -1160 0 0 {name=M6 L=2.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -1190 0 1 {name=l21 lab=tb}
C {lab_pin.sym} 700 -1160 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 740 -1160 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 740 -1130 0 1 {name=l24 lab=vss}
T {tail 5 uA, ibcm unit} 790 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -1160 0 0 {name=M7 L=1.2 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 -1190 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1220 -1160 0 0 {name=l26 lab=p}
C {lab_pin.sym} 1260 -1160 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1260 -1130 0 1 {name=l28 lab=p}
T {diode load, lvt keeps p high at 1.62 V} 1310 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 -1160 0 0 {name=M8 L=1.2 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 -1190 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1740 -1160 0 0 {name=l30 lab=q}
C {lab_pin.sym} 1780 -1160 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1780 -1130 0 1 {name=l32 lab=q}
T {reference-side load, same drain voltage as p} 1830 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -920 0 0 {name=M9 L=1.2 W=12 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -950 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 180 -920 0 0 {name=l34 lab=p}
C {lab_pin.sym} 220 -920 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 220 -890 0 1 {name=l36 lab=out}
T {pushes 1.5 times the sensed current into the output} 270 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -920 0 0 {name=M10 L=0.6 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -950 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 700 -920 0 0 {name=l38 lab=vg}
C {lab_pin.sym} 740 -920 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 740 -890 0 1 {name=l40 lab=out}
T {follower, low output impedance for the MB gates} 790 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -920 0 0 {name=M11 L=1.2 W=50 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -950 0 1 {name=l41 lab=out}
C {lab_pin.sym} 1220 -920 0 0 {name=l42 lab=nb}
C {lab_pin.sym} 1260 -920 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1260 -890 0 1 {name=l44 lab=vss}
T {follower sink, weak inversion so it stays saturated at 0.1 V; 12.5 uA leaves the follower 5 uA, whose low gm lifts the proportional gain and lowers the loop zero} 1310 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -680 0 0 {name=M16 L=2.5 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -710 0 1 {name=l45 lab=pb}
C {lab_pin.sym} 180 -680 0 0 {name=l46 lab=ib}
C {lab_pin.sym} 220 -680 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 220 -650 0 1 {name=l48 lab=vss}
T {3 uA from the ibcm unit} 270 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -680 0 0 {name=M17 L=1.2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -710 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 700 -680 0 0 {name=l50 lab=pb}
C {lab_pin.sym} 740 -680 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 740 -650 0 1 {name=l52 lab=pb}
T {folds the bias current up} 790 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -680 0 0 {name=M18 L=1.2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 -710 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1220 -680 0 0 {name=l54 lab=pb}
C {lab_pin.sym} 1260 -680 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1260 -650 0 1 {name=l56 lab=nb}
T {mirror of M17} 1310 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -680 0 0 {name=M19 L=1.2 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -710 0 1 {name=l57 lab=nb}
C {lab_pin.sym} 1740 -680 0 0 {name=l58 lab=nb}
C {lab_pin.sym} 1780 -680 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1780 -650 0 1 {name=l60 lab=vss}
T {low-density diode, 0.25 uA/um; M11 copies it 50/12} 1830 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -440 0 0 {name=M12 L=7.5 W=0.78 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -470 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 180 -440 0 0 {name=l62 lab=p}
C {lab_pin.sym} 220 -440 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 220 -410 0 1 {name=l64 lab=vg}
T {1/64 copy of the sensed side, sets the integral gain; L below 8 um, where the lvt pfet has its last bin} 270 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -440 0 0 {name=M13 L=7.5 W=0.78 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -470 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 700 -440 0 0 {name=l66 lab=q}
C {lab_pin.sym} 740 -440 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 740 -410 0 1 {name=l68 lab=nq}
T {same copy of the reference side, matches M12} 790 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -440 0 0 {name=M14 L=6 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 -470 0 1 {name=l69 lab=nq}
C {lab_pin.sym} 1220 -440 0 0 {name=l70 lab=nq}
C {lab_pin.sym} 1260 -440 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1260 -410 0 1 {name=l72 lab=out}
T {diode on the output, so nq tracks vg; 7 um2 for matching} 1310 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 -440 0 0 {name=M15 L=6 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 -470 0 1 {name=l73 lab=vg}
C {lab_pin.sym} 1740 -440 0 0 {name=l74 lab=nq}
C {lab_pin.sym} 1780 -440 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1780 -410 0 1 {name=l76 lab=out}
T {pulls the reference-side copy, drain voltages match M14} 1830 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -230 0 1 {name=l77 lab=vg}
C {lab_pin.sym} 200 -170 0 1 {name=l78 lab=vss}
T {integral capacitor, joined between the units of a node through vgi, half of it on each rail} 240 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -200 0 0 {name=C2 model=cap_mim_m3_1 W=32 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l79 lab=vg}
C {lab_pin.sym} 720 -170 0 1 {name=l80 lab=vdd}
T {the supply ramp lifts vg to about mid-supply, near its working point, before the bias starts} 760 -220 0 0 0.2 0.2 {}
