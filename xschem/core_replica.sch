v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 100 0 0 {name=p1 lab=vreg}
C {iopin.sym} -300 140 0 0 {name=p2 lab=drain}
C {iopin.sym} -300 180 0 0 {name=p3 lab=drain_fb}
C {iopin.sym} -300 220 0 0 {name=p4 lab=well}
C {iopin.sym} -300 260 0 0 {name=p5 lab=ibreg}
C {iopin.sym} -300 300 0 0 {name=p6 lab=ib}
C {iopin.sym} -300 340 0 0 {name=p7 lab=vcn}
C {iopin.sym} -300 380 0 0 {name=p8 lab=ibn}
C {iopin.sym} -300 420 0 0 {name=p9 lab=vddl}
C {iopin.sym} -300 460 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 500 0 0 {name=p11 lab=vss}
C {iopin.sym} -300 540 0 0 {name=p12 lab=vbp}
C {iopin.sym} -300 580 0 0 {name=p13 lab=vcp}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MB L=0.3 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=gmb}
C {lab_pin.sym} 220 100 0 1 {name=l3 sig_type=std_logic lab=well}
C {lab_pin.sym} 220 130 0 1 {name=l4 sig_type=std_logic lab=drain}
T {MB: replica of the unit MB as drawn, well on the servo replica well} 290 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 100 0 0 {name=MC L=0.5 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 70 0 1 {name=l5 sig_type=std_logic lab=drain}
C {lab_pin.sym} 700 100 0 0 {name=l6 sig_type=std_logic lab=gc}
C {lab_pin.sym} 740 100 0 1 {name=l7 sig_type=std_logic lab=drain}
C {lab_pin.sym} 740 130 0 1 {name=l8 sig_type=std_logic lab=ibn}
T {MC: cascode, lvt so its gate stays above 0.4 V} 810 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 100 0 0 {name=MK L=0.6 W=96 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 70 0 1 {name=l9 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1220 100 0 0 {name=l10 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1260 100 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 130 0 1 {name=l12 sig_type=std_logic lab=ks}
T {MK: core sink cascode, same device as in bdota} 1330 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 100 0 0 {name=MS L=3.5 W=192 nf=48 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 70 0 1 {name=l13 sig_type=std_logic lab=ks}
C {lab_pin.sym} 1740 100 0 0 {name=l14 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1780 100 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 130 0 1 {name=l16 sig_type=std_logic lab=vss}
T {MS: core sink, same device as in bdota} 1850 80 0 0 0.2 0.2 {}
T {holds the replica drain at vreg; the units' regamp, so that VSD carries the same systematic offset} 310 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 360 0 0 {name=CC W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 720 330 0 1 {name=l23 sig_type=std_logic lab=gc}
C {lab_pin.sym} 720 390 0 1 {name=l24 sig_type=std_logic lab=vss}
T {CC: dominant pole of the drain loop, 1.6 pF for 45 degrees at ff_hot} 810 340 0 0 0.2 0.2 {}
C {capa.sym} 1240 620 0 0 {name=CWW value=12f m=1}
C {lab_pin.sym} 1240 590 0 1 {name=l41 sig_type=std_logic lab=well}
C {lab_pin.sym} 1240 650 0 1 {name=l42 sig_type=std_logic lab=vss}
T {wire load: replica MB n-well, 60 um2 x 120 aF/um2, plus 5 fF of wiring} 1330 600 0 0 0.2 0.2 {}
C {regamp.sym} 200 360 0 0 {name=XA}
C {lab_pin.sym} 100 270 0 0 {name=l43 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 100 290 0 0 {name=l44 sig_type=std_logic lab=drain_fb}
C {lab_pin.sym} 100 310 0 0 {name=l45 sig_type=std_logic lab=gc}
C {lab_pin.sym} 100 330 0 0 {name=l46 sig_type=std_logic lab=ibreg}
C {lab_pin.sym} 100 350 0 0 {name=l47 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 300 270 0 1 {name=l48 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 300 290 0 1 {name=l49 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 300 310 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 330 0 1 {name=l51 sig_type=std_logic lab=vss}
T {margin generator: MB's gate one MD diode below the drain, at the same margin on both ranges} 160 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=MD1 L=0.62 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l52 lab=drain}
C {lab_pin.sym} 180 900 0 0 {name=l53 lab=gmb}
C {lab_pin.sym} 220 900 0 1 {name=l54 lab=drain}
C {lab_pin.sym} 220 930 0 1 {name=l55 lab=gmb}
T {MD: four of W=2 L=0.62 at 0.48 uA each; this L tracks MB's threshold over the corners} 290 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 900 0 0 {name=MD2 L=0.62 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 870 0 1 {name=l56 lab=drain}
C {lab_pin.sym} 700 900 0 0 {name=l57 lab=gmb}
C {lab_pin.sym} 740 900 0 1 {name=l58 lab=drain}
C {lab_pin.sym} 740 930 0 1 {name=l59 lab=gmb}
T {MD, matches MD1} 810 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 900 0 0 {name=MD3 L=0.62 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 870 0 1 {name=l60 lab=drain}
C {lab_pin.sym} 1220 900 0 0 {name=l61 lab=gmb}
C {lab_pin.sym} 1260 900 0 1 {name=l62 lab=drain}
C {lab_pin.sym} 1260 930 0 1 {name=l63 lab=gmb}
T {MD, matches MD1} 1330 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 900 0 0 {name=MD4 L=0.62 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 870 0 1 {name=l64 lab=drain}
C {lab_pin.sym} 1740 900 0 0 {name=l65 lab=gmb}
C {lab_pin.sym} 1780 900 0 1 {name=l66 lab=drain}
C {lab_pin.sym} 1780 930 0 1 {name=l67 lab=gmb}
T {MD, matches MD1} 1850 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1160 0 0 {name=MGS0 L=12 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1130 0 1 {name=l68 lab=gdp}
C {lab_pin.sym} 180 1160 0 0 {name=l69 lab=ib}
C {lab_pin.sym} 220 1160 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 220 1190 0 1 {name=l71 lab=vss}
T {1.9 uA from the ibias unit, flat over the corners} 290 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1160 0 0 {name=MPD L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1130 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 700 1160 0 0 {name=l73 lab=gdp}
C {lab_pin.sym} 740 1160 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 740 1190 0 1 {name=l75 lab=gdp}
T {folds it up} 810 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1160 0 0 {name=MPF L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1130 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 1220 1160 0 0 {name=l77 lab=gdp}
C {lab_pin.sym} 1260 1160 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1260 1190 0 1 {name=l79 lab=gdn}
T {copy into the low-density diode} 1330 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1160 0 0 {name=MPX L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1130 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 1740 1160 0 0 {name=l81 lab=gdp}
C {lab_pin.sym} 1780 1160 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1780 1190 0 1 {name=l83 lab=ibn}
T {returns the MD current to ibn, which MC does not carry} 1850 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1420 0 0 {name=MND L=3.5 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1390 0 1 {name=l84 lab=gdn}
C {lab_pin.sym} 180 1420 0 0 {name=l85 lab=gdn}
C {lab_pin.sym} 220 1420 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 220 1450 0 1 {name=l87 lab=vss}
T {weak-inversion diode} 290 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1420 0 0 {name=MGS L=3.5 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1390 0 1 {name=l88 lab=gmb}
C {lab_pin.sym} 700 1420 0 0 {name=l89 lab=gdn}
C {lab_pin.sym} 740 1420 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 740 1450 0 1 {name=l91 lab=vss}
T {MD current sink, saturated down to 0.1 V at ss_cold, code 31} 810 1400 0 0 0.2 0.2 {}
