v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bdota: body-driven triode transconductor} 200 -1620 0 0 0.4 0.4 {}
T {positive half} 160 -1510 0 0 0.3 0.3 {}
T {negative half} 160 -790 0 0 0.3 0.3 {}
T {body feedthrough neutralization} 160 -70 0 0 0.3 0.3 {}
T {common-mode feedback} 160 170 0 0 0.3 0.3 {}
C {iopin.sym} -300 -1400 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 -1370 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 -1340 0 0 {name=p3 lab=outp}
C {iopin.sym} -300 -1310 0 0 {name=p4 lab=outn}
C {iopin.sym} -300 -1280 0 0 {name=p5 lab=vgmb}
C {iopin.sym} -300 -1250 0 0 {name=p6 lab=vreg}
C {iopin.sym} -300 -1220 0 0 {name=p7 lab=vcm}
C {iopin.sym} -300 -1190 0 0 {name=p8 lab=vgls}
C {iopin.sym} -300 -1160 0 0 {name=p9 lab=vgln}
C {iopin.sym} -300 -1130 0 0 {name=p10 lab=ibn}
C {iopin.sym} -300 -1100 0 0 {name=p11 lab=vcn}
C {iopin.sym} -300 -1070 0 0 {name=p12 lab=ibreg}
C {iopin.sym} -300 -1040 0 0 {name=p13 lab=ibcm}
C {iopin.sym} -300 -1010 0 0 {name=p14 lab=vbp}
C {iopin.sym} -300 -980 0 0 {name=p15 lab=vcp}
C {iopin.sym} -300 -950 0 0 {name=p16 lab=vddl}
C {iopin.sym} -300 -920 0 0 {name=p17 lab=vdd}
C {iopin.sym} -300 -890 0 0 {name=p18 lab=vss}
C {iopin.sym} -300 -860 0 0 {name=p19 lab=vgi}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1400 0 0 {name=M1 L=0.3 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -1430 0 1 {name=l1 lab=vddl}
C {lab_pin.sym} 180 -1400 0 0 {name=l2 lab=vgmb}
C {lab_pin.sym} 220 -1400 0 1 {name=l3 lab=wellp}
C {lab_pin.sym} 220 -1370 0 1 {name=l4 lab=xp}
T {MB, triode, own n-well, same device as the bias replica; L=0.3 for overdrive with the gate at 0.1 V, two 6 um fingers a well} 270 -1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -1400 0 0 {name=M2 L=0.55 W=84 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -1430 0 1 {name=l5 lab=xp}
C {lab_pin.sym} 700 -1400 0 0 {name=l6 lab=gcp}
C {lab_pin.sym} 740 -1400 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 740 -1370 0 1 {name=l8 lab=outp}
T {MC, lvt, W and L keep its gate inside the regamp range at both corners} 790 -1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -1400 0 0 {name=M3 L=0.6 W=96 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 -1430 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 1220 -1400 0 0 {name=l10 lab=vcn}
C {lab_pin.sym} 1260 -1400 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1260 -1370 0 1 {name=l12 lab=csp}
T {core sink cascode, matches the ibn reference} 1310 -1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -1400 0 0 {name=M4 L=3.5 W=192 nf=48 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -1430 0 1 {name=l13 lab=csp}
C {lab_pin.sym} 1740 -1400 0 0 {name=l14 lab=ibn}
C {lab_pin.sym} 1780 -1400 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1780 -1370 0 1 {name=l16 lab=vss}
T {core sink, L=3.5 for matching, same device as the ibn reference} 1830 -1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2280 -1400 0 0 {name=R1 L=77 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2280 -1430 0 1 {name=l17 lab=wellp}
C {lab_pin.sym} 2280 -1370 0 1 {name=l18 lab=inp}
C {lab_pin.sym} 2260 -1400 0 0 {name=l19 lab=vss}
T {RLS, one straight 0.69 um strip for matching, same as the level-shift replica} 2320 -1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -1400 0 0 {name=M5 L=3 W=240 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -1430 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 2780 -1400 0 0 {name=l21 lab=vgls}
C {lab_pin.sym} 2820 -1400 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 2820 -1370 0 1 {name=l23 lab=wellp}
T {level-shift source, W/L 80 keeps Vdsat near 0.1 V at the top of the well swing, L=3 for its output conductance on the node} 2870 -1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -1160 0 0 {name=M6 L=0.6 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -1190 0 1 {name=l24 lab=inp}
C {lab_pin.sym} 180 -1160 0 0 {name=l25 lab=vcn}
C {lab_pin.sym} 220 -1160 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 220 -1130 0 1 {name=l27 lab=lsp}
T {level-shift sink cascode, matches the vgln reference} 270 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -1160 0 0 {name=M7 L=3.5 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -1190 0 1 {name=l28 lab=lsp}
C {lab_pin.sym} 700 -1160 0 0 {name=l29 lab=vgln}
C {lab_pin.sym} 740 -1160 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 740 -1130 0 1 {name=l31 lab=vss}
T {level-shift sink, L=3.5 for matching, same device as the vgln reference} 790 -1180 0 0 0.2 0.2 {}
C {regamp.sym} 1240 -1160 0 0 {name=x1}
C {lab_pin.sym} 1140 -1250 0 0 {name=l32 lab=vreg}
C {lab_pin.sym} 1140 -1230 0 0 {name=l33 lab=xp}
C {lab_pin.sym} 1140 -1210 0 0 {name=l34 lab=gcp}
C {lab_pin.sym} 1140 -1190 0 0 {name=l35 lab=ibreg}
C {lab_pin.sym} 1140 -1170 0 0 {name=l36 lab=vbp}
C {lab_pin.sym} 1340 -1250 0 1 {name=l37 lab=vcp}
C {lab_pin.sym} 1340 -1230 0 1 {name=l38 lab=vcn}
C {lab_pin.sym} 1340 -1210 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1340 -1190 0 1 {name=l40 lab=vss}
T {regulate amplifier} 1180 -1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -680 0 0 {name=M21 L=0.3 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -710 0 1 {name=l49 lab=vddl}
C {lab_pin.sym} 180 -680 0 0 {name=l50 lab=vgmb}
C {lab_pin.sym} 220 -680 0 1 {name=l51 lab=welln}
C {lab_pin.sym} 220 -650 0 1 {name=l52 lab=xn}
T {MB, triode, own n-well, same device as the bias replica; L=0.3 for overdrive with the gate at 0.1 V, two 6 um fingers a well} 270 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -680 0 0 {name=M22 L=0.55 W=84 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -710 0 1 {name=l53 lab=xn}
C {lab_pin.sym} 700 -680 0 0 {name=l54 lab=gcn}
C {lab_pin.sym} 740 -680 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 740 -650 0 1 {name=l56 lab=outn}
T {MC, lvt, W and L keep its gate inside the regamp range at both corners} 790 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -680 0 0 {name=M23 L=0.6 W=96 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 -710 0 1 {name=l57 lab=outn}
C {lab_pin.sym} 1220 -680 0 0 {name=l58 lab=vcn}
C {lab_pin.sym} 1260 -680 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1260 -650 0 1 {name=l60 lab=csn}
T {core sink cascode, matches the ibn reference} 1310 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -680 0 0 {name=M24 L=3.5 W=192 nf=48 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -710 0 1 {name=l61 lab=csn}
C {lab_pin.sym} 1740 -680 0 0 {name=l62 lab=ibn}
C {lab_pin.sym} 1780 -680 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1780 -650 0 1 {name=l64 lab=vss}
T {core sink, L=3.5 for matching, same device as the ibn reference} 1830 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2280 -680 0 0 {name=R21 L=77 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2280 -710 0 1 {name=l65 lab=welln}
C {lab_pin.sym} 2280 -650 0 1 {name=l66 lab=inn}
C {lab_pin.sym} 2260 -680 0 0 {name=l67 lab=vss}
T {RLS, one straight 0.69 um strip for matching, same as the level-shift replica} 2320 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -680 0 0 {name=M25 L=3 W=240 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -710 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 2780 -680 0 0 {name=l69 lab=vgls}
C {lab_pin.sym} 2820 -680 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 2820 -650 0 1 {name=l71 lab=welln}
T {level-shift source, W/L 80 keeps Vdsat near 0.1 V at the top of the well swing, L=3 for its output conductance on the node} 2870 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -440 0 0 {name=M26 L=0.6 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -470 0 1 {name=l72 lab=inn}
C {lab_pin.sym} 180 -440 0 0 {name=l73 lab=vcn}
C {lab_pin.sym} 220 -440 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 220 -410 0 1 {name=l75 lab=lsn}
T {level-shift sink cascode, matches the vgln reference} 270 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -440 0 0 {name=M27 L=3.5 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -470 0 1 {name=l76 lab=lsn}
C {lab_pin.sym} 700 -440 0 0 {name=l77 lab=vgln}
C {lab_pin.sym} 740 -440 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 740 -410 0 1 {name=l79 lab=vss}
T {level-shift sink, L=3.5 for matching, same device as the vgln reference} 790 -460 0 0 0.2 0.2 {}
C {regamp.sym} 1240 -440 0 0 {name=x21}
C {lab_pin.sym} 1140 -530 0 0 {name=l80 lab=vreg}
C {lab_pin.sym} 1140 -510 0 0 {name=l81 lab=xn}
C {lab_pin.sym} 1140 -490 0 0 {name=l82 lab=gcn}
C {lab_pin.sym} 1140 -470 0 0 {name=l83 lab=ibreg}
C {lab_pin.sym} 1140 -450 0 0 {name=l84 lab=vbp}
C {lab_pin.sym} 1340 -530 0 1 {name=l85 lab=vcp}
C {lab_pin.sym} 1340 -510 0 1 {name=l86 lab=vcn}
C {lab_pin.sym} 1340 -490 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1340 -470 0 1 {name=l88 lab=vss}
T {regulate amplifier} 1180 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 40 0 0 {name=C41 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 10 0 1 {name=l97 lab=inn}
C {lab_pin.sym} 200 70 0 1 {name=l98 lab=outp}
T {6 x 6 um, about the MB body-to-drain capacitance, cancels it on the p half} 240 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 40 0 0 {name=C42 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 10 0 1 {name=l99 lab=inp}
C {lab_pin.sym} 720 70 0 1 {name=l100 lab=outn}
T {cancels the MB body-to-drain current on the n half} 760 20 0 0 0.2 0.2 {}
C {cmfbamp.sym} 200 280 0 0 {name=x3}
C {lab_pin.sym} 100 210 0 0 {name=l101 lab=outp}
C {lab_pin.sym} 100 230 0 0 {name=l102 lab=outn}
C {lab_pin.sym} 100 250 0 0 {name=l103 lab=vcm}
C {lab_pin.sym} 100 270 0 0 {name=l104 lab=vgmb}
C {lab_pin.sym} 100 290 0 0 {name=l109 lab=vgi}
C {lab_pin.sym} 300 210 0 1 {name=l105 lab=ibcm}
C {lab_pin.sym} 300 230 0 1 {name=l106 lab=vcn}
C {lab_pin.sym} 300 250 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 300 270 0 1 {name=l108 lab=vss}
T {drives both MB gates; vgi joins the integral node of every unit on the node} 140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 40 0 0 {name=C5 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 10 0 1 {name=l110 lab=gcp}
C {lab_pin.sym} 1240 70 0 1 {name=l111 lab=vddl}
T {MC gate to vddl: the regulate loop's dominant pole, returned to vddl so that VSD holds through vddl steps slower than the loop} 1280 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 40 0 0 {name=C25 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 10 0 1 {name=l112 lab=gcn}
C {lab_pin.sym} 1760 70 0 1 {name=l113 lab=vddl}
T {the same for the n half} 1800 20 0 0 0.2 0.2 {}
