v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 100 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 140 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 180 0 0 {name=p3 lab=out}
C {iopin.sym} -300 220 0 0 {name=p4 lab=ib}
C {iopin.sym} -300 260 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 300 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MT L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 100 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 130 0 1 {name=l4 sig_type=std_logic lab=vss}
T {MT: tail, half the ibreg density (2.5 uA)} 290 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 100 0 0 {name=M1 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 70 0 1 {name=l5 sig_type=std_logic lab=d1}
C {lab_pin.sym} 700 100 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 740 100 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 130 0 1 {name=l8 sig_type=std_logic lab=tail}
T {M1: input pair, weak inversion, 25 uS at 1.25 uA} 810 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 100 0 0 {name=M2 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 70 0 1 {name=l9 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1220 100 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1260 100 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 130 0 1 {name=l12 sig_type=std_logic lab=tail}
T {M2: input pair} 1330 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 100 0 0 {name=MP1 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 70 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 100 0 0 {name=l14 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1780 100 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 130 0 1 {name=l16 sig_type=std_logic lab=d1}
T {MP1: lvt load keeps the pair drain high} 1850 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 360 0 0 {name=MP2 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 360 0 0 {name=l18 sig_type=std_logic lab=d2}
C {lab_pin.sym} 220 360 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 390 0 1 {name=l20 sig_type=std_logic lab=d2}
T {MP2: lvt load} 290 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 360 0 0 {name=MP3 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 330 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 360 0 0 {name=l22 sig_type=std_logic lab=d2}
C {lab_pin.sym} 740 360 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 390 0 1 {name=l24 sig_type=std_logic lab=out}
T {MP3: 1:1 output source, L=4 for gain and low offset} 810 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 360 0 0 {name=MP4 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 330 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 360 0 0 {name=l26 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1260 360 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 390 0 1 {name=l28 sig_type=std_logic lab=nm}
T {MP4: 1:1 to the output sink} 1330 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 360 0 0 {name=MN1 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 330 0 1 {name=l29 sig_type=std_logic lab=nm}
C {lab_pin.sym} 1740 360 0 0 {name=l30 sig_type=std_logic lab=nm}
C {lab_pin.sym} 1780 360 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 390 0 1 {name=l32 sig_type=std_logic lab=vss}
T {MN1: sink mirror input} 1850 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 620 0 0 {name=MN2 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 590 0 1 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 620 0 0 {name=l34 sig_type=std_logic lab=nm}
C {lab_pin.sym} 220 620 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 650 0 1 {name=l36 sig_type=std_logic lab=vss}
T {MN2: output sink, swings to 0.15 V} 290 600 0 0 0.2 0.2 {}
