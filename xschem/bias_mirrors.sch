v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 100 0 0 {name=p1 lab=iref}
C {iopin.sym} -300 140 0 0 {name=p2 lab=ibreg}
C {iopin.sym} -300 180 0 0 {name=p3 lab=ibcm}
C {iopin.sym} -300 220 0 0 {name=p4 lab=vbp}
C {iopin.sym} -300 260 0 0 {name=p5 lab=vcp}
C {iopin.sym} -300 300 0 0 {name=p6 lab=vcn}
C {iopin.sym} -300 340 0 0 {name=p7 lab=istr}
C {iopin.sym} -300 380 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 420 0 0 {name=p9 lab=vss}
C {iopin.sym} -300 460 0 0 {name=p10 lab=rng}
C {iopin.sym} -300 500 0 0 {name=p11 lab=ibias}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=MRK L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 220 100 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 130 0 1 {name=l4 sig_type=std_logic lab=nr}
T {MRK: cascode of the iref diode} 290 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=MR1 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 70 0 1 {name=l5 sig_type=std_logic lab=nr}
C {lab_pin.sym} 700 100 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 740 100 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 130 0 1 {name=l8 sig_type=std_logic lab=vss}
T {MR1: iref diode, ibreg density} 810 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 100 0 0 {name=MR2 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 70 0 1 {name=l9 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1220 100 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1260 100 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 130 0 1 {name=l12 sig_type=std_logic lab=vss}
T {MR2: iref diode, second half} 1330 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 100 0 0 {name=MR3 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 70 0 1 {name=l13 sig_type=std_logic lab=nr3}
C {lab_pin.sym} 1740 100 0 0 {name=l14 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1780 100 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 130 0 1 {name=l16 sig_type=std_logic lab=vss}
T {MR3: 5 uA into the vbp diode} 1850 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 360 0 0 {name=MRK3 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 360 0 0 {name=l18 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 220 360 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 390 0 1 {name=l20 sig_type=std_logic lab=nr3}
T {MRK3: cascode, same VDS as the iref diode} 290 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 360 0 0 {name=MR4 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 330 0 1 {name=l21 sig_type=std_logic lab=nr4}
C {lab_pin.sym} 700 360 0 0 {name=l22 sig_type=std_logic lab=iref}
C {lab_pin.sym} 740 360 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 390 0 1 {name=l24 sig_type=std_logic lab=vss}
T {MR4: 5 uA into the pstr diode} 810 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 360 0 0 {name=MRK4 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 330 0 1 {name=l25 sig_type=std_logic lab=pstr}
C {lab_pin.sym} 1220 360 0 0 {name=l26 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1260 360 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 390 0 1 {name=l28 sig_type=std_logic lab=nr4}
T {MRK4: cascode, same VDS as the iref diode} 1330 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 360 0 0 {name=MPB L=5 W=18 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 330 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 360 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1780 360 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 390 0 1 {name=l32 sig_type=std_logic lab=vbp}
T {MPB: vbp reference, three of the regamp fold source's four 6 um fingers} 1850 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 620 0 0 {name=MPR L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 590 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 620 0 0 {name=l34 sig_type=std_logic lab=pstr}
C {lab_pin.sym} 220 620 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 650 0 1 {name=l36 sig_type=std_logic lab=ps}
T {MPR: internal pfet reference, lvt so pstr stays above the nfet cascode} 290 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 620 0 0 {name=MPK L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 590 0 1 {name=l37 sig_type=std_logic lab=ps}
C {lab_pin.sym} 700 620 0 0 {name=l38 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 740 620 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 650 0 1 {name=l40 sig_type=std_logic lab=pstr}
T {MPK: diode taken at the cascode drain} 810 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 620 0 0 {name=MS1 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 590 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 620 0 0 {name=l42 sig_type=std_logic lab=pstr}
C {lab_pin.sym} 1260 620 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 650 0 1 {name=l44 sig_type=std_logic lab=cs1}
T {MS1: 5 uA source for ibreg} 1330 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 620 0 0 {name=MK1 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 590 0 1 {name=l45 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 1740 620 0 0 {name=l46 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1780 620 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 650 0 1 {name=l48 sig_type=std_logic lab=ibreg}
T {MK1: cascode on vcp} 1850 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 880 0 0 {name=MS2 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 850 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 880 0 0 {name=l50 sig_type=std_logic lab=pstr}
C {lab_pin.sym} 220 880 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 910 0 1 {name=l52 sig_type=std_logic lab=cs2}
T {MS2: 5 uA source for ibcm} 290 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 880 0 0 {name=MK2 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 850 0 1 {name=l53 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 700 880 0 0 {name=l54 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 740 880 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 910 0 1 {name=l56 sig_type=std_logic lab=ibcm}
T {MK2: cascode on vcp} 810 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 880 0 0 {name=MS3 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 850 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 880 0 0 {name=l58 sig_type=std_logic lab=pstr}
C {lab_pin.sym} 1260 880 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 910 0 1 {name=l60 sig_type=std_logic lab=cs3}
T {MS3: 5 uA source for istr} 1330 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 880 0 0 {name=MK3 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 850 0 1 {name=l61 sig_type=std_logic lab=cs3}
C {lab_pin.sym} 1740 880 0 0 {name=l62 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1780 880 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 910 0 1 {name=l64 sig_type=std_logic lab=istr}
T {MK3: cascode on vcp} 1850 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1140 0 0 {name=MS4 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1110 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1140 0 0 {name=l66 sig_type=std_logic lab=pstr}
C {lab_pin.sym} 220 1140 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1170 0 1 {name=l68 sig_type=std_logic lab=cs4}
T {MS4: 5 uA source for istr} 290 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1140 0 0 {name=MK4 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1110 0 1 {name=l69 sig_type=std_logic lab=cs4}
C {lab_pin.sym} 700 1140 0 0 {name=l70 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 740 1140 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1170 0 1 {name=l72 sig_type=std_logic lab=istr}
T {MK4: cascode on vcp} 810 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1140 0 0 {name=MS5 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 1110 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1140 0 0 {name=l74 sig_type=std_logic lab=pstr}
C {lab_pin.sym} 1260 1140 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1170 0 1 {name=l76 sig_type=std_logic lab=cs5}
T {MS5: 5 uA source for vcn} 1330 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1140 0 0 {name=MK5 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1110 0 1 {name=l77 sig_type=std_logic lab=cs5}
C {lab_pin.sym} 1740 1140 0 0 {name=l78 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1780 1140 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1170 0 1 {name=l80 sig_type=std_logic lab=vcn}
T {MK5: cascode on vcp} 1850 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=MIB L=2.5 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l81 sig_type=std_logic lab=ibreg}
C {lab_pin.sym} 180 1400 0 0 {name=l82 sig_type=std_logic lab=ibreg}
C {lab_pin.sym} 220 1400 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1430 0 1 {name=l84 sig_type=std_logic lab=vss}
T {MIB: ibreg reference, the regamp tail is 1.6 times it; 10 uA on the 500 kHz range} 290 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1400 0 0 {name=MIC L=2.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1370 0 1 {name=l85 sig_type=std_logic lab=ibcm}
C {lab_pin.sym} 700 1400 0 0 {name=l86 sig_type=std_logic lab=ibcm}
C {lab_pin.sym} 740 1400 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1430 0 1 {name=l88 sig_type=std_logic lab=vss}
T {MIC: ibcm reference, own line, L of the CMFB tails} 810 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 1400 0 0 {name=MCN L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 1370 0 1 {name=l89 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1220 1400 0 0 {name=l90 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1260 1400 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1430 0 1 {name=l92 sig_type=std_logic lab=cn}
T {MCN: cascode replica, 2.5 uA/um} 1330 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1400 0 0 {name=MCT L=2 W=0.9 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1370 0 1 {name=l93 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1740 1400 0 0 {name=l94 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1780 1400 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 1430 0 1 {name=l96 sig_type=std_logic lab=vss}
T {MCT: triode, sets Vdsat + 80 mV under the cascodes} 1850 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1660 0 0 {name=MSU1 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1630 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1660 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1660 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1690 0 1 {name=l100 sig_type=std_logic lab=su1}
T {MSU1: start-up trickle into vcn, tens of nA} 290 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1660 0 0 {name=MSU2 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1630 0 1 {name=l101 sig_type=std_logic lab=su1}
C {lab_pin.sym} 700 1660 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1660 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1690 0 1 {name=l104 sig_type=std_logic lab=su2}
T {MSU2: trickle stack} 810 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1660 0 0 {name=MSU3 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1630 0 1 {name=l105 sig_type=std_logic lab=su2}
C {lab_pin.sym} 1220 1660 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1660 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1690 0 1 {name=l108 sig_type=std_logic lab=su3}
T {MSU3: trickle stack} 1330 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1660 0 0 {name=MSU4 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1630 0 1 {name=l109 sig_type=std_logic lab=su3}
C {lab_pin.sym} 1740 1660 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 1660 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1690 0 1 {name=l112 sig_type=std_logic lab=vcn}
T {MSU4: trickle stack} 1850 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1920 0 0 {name=MPT L=2 W=0.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1890 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1920 0 0 {name=l114 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 220 1920 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1950 0 1 {name=l116 sig_type=std_logic lab=cp}
T {MPT: triode, sets Vdsat + 80 mV above the cascodes} 290 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1920 0 0 {name=MPC L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1890 0 1 {name=l117 sig_type=std_logic lab=cp}
C {lab_pin.sym} 700 1920 0 0 {name=l118 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 740 1920 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1950 0 1 {name=l120 sig_type=std_logic lab=vcp}
T {MPC: cascode replica, 1.25 uA/um} 810 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1920 0 0 {name=MPS L=1 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1890 0 1 {name=l121 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1220 1920 0 0 {name=l122 sig_type=std_logic lab=nwk}
C {lab_pin.sym} 1260 1920 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1950 0 1 {name=l124 sig_type=std_logic lab=vss}
T {MPS: weak inversion, sinks 2.5 uA at 70 mV} 1330 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 1920 0 0 {name=MWS L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 1890 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 1920 0 0 {name=l126 sig_type=std_logic lab=pstr}
C {lab_pin.sym} 1780 1920 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1950 0 1 {name=l128 sig_type=std_logic lab=nwk}
T {MWS: 2.5 uA, no cascode so vcp starts from pstr alone} 1850 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2180 0 0 {name=MWD L=1 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2150 0 1 {name=l129 sig_type=std_logic lab=nwk}
C {lab_pin.sym} 180 2180 0 0 {name=l130 sig_type=std_logic lab=nwk}
C {lab_pin.sym} 220 2180 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2210 0 1 {name=l132 sig_type=std_logic lab=vss}
T {MWD: gate for the weak sink} 290 2160 0 0 0.2 0.2 {}
T {fixed line for the bias amplifiers and the margin generator} 160 2340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2440 0 0 {name=MS7 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2410 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 180 2440 0 0 {name=l134 lab=pstr}
C {lab_pin.sym} 220 2440 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 220 2470 0 1 {name=l136 lab=cs7}
T {MS7: 5 uA source for ibias} 290 2420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2440 0 0 {name=MK7 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2410 0 1 {name=l137 lab=cs7}
C {lab_pin.sym} 700 2440 0 0 {name=l138 lab=vcp}
C {lab_pin.sym} 740 2440 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 740 2470 0 1 {name=l140 lab=ibias}
T {MK7: cascode on vcp} 810 2420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2440 0 0 {name=MIA L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2410 0 1 {name=l141 lab=ibias}
C {lab_pin.sym} 1220 2440 0 0 {name=l142 lab=ibias}
C {lab_pin.sym} 1260 2440 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1260 2470 0 1 {name=l144 lab=vss}
T {MIA: ibias reference, W=2 L=2 at 5 uA as ibreg was} 1330 2420 0 0 0.2 0.2 {}
T {500 kHz range: the regulate amplifiers' tail and fold currents raised by rng} 160 2600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2700 0 0 {name=MS6 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2670 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 180 2700 0 0 {name=l146 lab=pstr}
C {lab_pin.sym} 220 2700 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 220 2730 0 1 {name=l148 lab=cs6}
T {MS6: 5 uA more into ibreg} 290 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2700 0 0 {name=MK6 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2670 0 1 {name=l149 lab=cs6}
C {lab_pin.sym} 700 2700 0 0 {name=l150 lab=vcp}
C {lab_pin.sym} 740 2700 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 740 2730 0 1 {name=l152 lab=sw6}
T {MK6: cascode on vcp} 810 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 2700 0 0 {name=MSW6 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 2670 0 1 {name=l153 lab=ibreg}
C {lab_pin.sym} 1220 2700 0 0 {name=l154 lab=rng}
C {lab_pin.sym} 1260 2700 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1260 2730 0 1 {name=l156 lab=sw6}
T {MSW6: on with rng high; lvt so it conducts at ibreg, 0.8 V, from a 1.62 V rng} 1330 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2960 0 0 {name=MR5 L=2 W=1.28 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2930 0 1 {name=l157 lab=nr5}
C {lab_pin.sym} 180 2960 0 0 {name=l158 lab=iref}
C {lab_pin.sym} 220 2960 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 220 2990 0 1 {name=l160 lab=vss}
T {MR5: 3.2 uA more out of vbp, so the fold tracks the tail} 290 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 2960 0 0 {name=MRK5 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2930 0 1 {name=l161 lab=sw5}
C {lab_pin.sym} 700 2960 0 0 {name=l162 lab=vcn}
C {lab_pin.sym} 740 2960 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 740 2990 0 1 {name=l164 lab=nr5}
T {MRK5: cascode, same VDS as the iref diode} 810 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2960 0 0 {name=MSW5 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2930 0 1 {name=l165 lab=vbp}
C {lab_pin.sym} 1220 2960 0 0 {name=l166 lab=rng}
C {lab_pin.sym} 1260 2960 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1260 2990 0 1 {name=l168 lab=sw5}
T {MSW5: on with rng high} 1330 2940 0 0 0.2 0.2 {}
