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
C {iopin.sym} -300 260 0 0 {name=p5 lab=rng}
C {iopin.sym} -300 300 0 0 {name=p6 lab=ib}
C {iopin.sym} -300 340 0 0 {name=p7 lab=vcn}
C {iopin.sym} -300 380 0 0 {name=p8 lab=ibn}
C {iopin.sym} -300 420 0 0 {name=p9 lab=vddl}
C {iopin.sym} -300 460 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 500 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MB L=0.5 W=25 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=gmb}
C {lab_pin.sym} 220 100 0 1 {name=l3 sig_type=std_logic lab=well}
C {lab_pin.sym} 220 130 0 1 {name=l4 sig_type=std_logic lab=drain}
T {MB: replica of the unit MB, well on the servo replica well} 290 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 100 0 0 {name=MC L=0.5 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 70 0 1 {name=l5 sig_type=std_logic lab=drain}
C {lab_pin.sym} 700 100 0 0 {name=l6 sig_type=std_logic lab=gc}
C {lab_pin.sym} 740 100 0 1 {name=l7 sig_type=std_logic lab=drain}
C {lab_pin.sym} 740 130 0 1 {name=l8 sig_type=std_logic lab=ibn}
T {MC: cascode, lvt so its gate stays above 0.4 V} 810 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 100 0 0 {name=MK L=0.5 W=64 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 70 0 1 {name=l9 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1220 100 0 0 {name=l10 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1260 100 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 130 0 1 {name=l12 sig_type=std_logic lab=ks}
T {MK: core sink cascode, same device as in bdota} 1330 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 100 0 0 {name=MS L=4 W=128 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 70 0 1 {name=l13 sig_type=std_logic lab=ks}
C {lab_pin.sym} 1740 100 0 0 {name=l14 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1780 100 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 130 0 1 {name=l16 sig_type=std_logic lab=vss}
T {MS: core sink, same device as in bdota} 1850 80 0 0 0.2 0.2 {}
C {bias_ota.sym} 200 360 0 0 {name=XA}
C {lab_pin.sym} 100 320 0 0 {name=l17 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 100 360 0 0 {name=l18 sig_type=std_logic lab=drain_fb}
C {lab_pin.sym} 100 400 0 0 {name=l19 sig_type=std_logic lab=gc}
C {lab_pin.sym} 300 320 0 1 {name=l20 sig_type=std_logic lab=ib}
C {lab_pin.sym} 300 360 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 400 0 1 {name=l22 sig_type=std_logic lab=vss}
T {holds the replica drain at vreg} 310 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 360 0 0 {name=CC W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 720 330 0 1 {name=l23 sig_type=std_logic lab=gc}
C {lab_pin.sym} 720 390 0 1 {name=l24 sig_type=std_logic lab=vss}
T {CC: dominant pole of the drain loop, 1.6 pF for 45 degrees at ff_hot} 810 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 360 0 0 {name=MD L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 330 0 1 {name=l25 sig_type=std_logic lab=drain}
C {lab_pin.sym} 1220 360 0 0 {name=l26 sig_type=std_logic lab=gmb}
C {lab_pin.sym} 1260 360 0 1 {name=l27 sig_type=std_logic lab=drain}
C {lab_pin.sym} 1260 390 0 1 {name=l28 sig_type=std_logic lab=gmb}
T {MD: gate one VSG below the drain, MB margin near 55 mV on the 1 MHz range} 1330 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 360 0 0 {name=MDX L=1.2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 330 0 1 {name=l29 sig_type=std_logic lab=drain}
C {lab_pin.sym} 1740 360 0 0 {name=l30 sig_type=std_logic lab=gmb}
C {lab_pin.sym} 1780 360 0 1 {name=l31 sig_type=std_logic lab=drain}
C {lab_pin.sym} 1780 390 0 1 {name=l32 sig_type=std_logic lab=gx}
T {MDX: on rng, margin near 22 mV, as much as the noise of the 500 kHz range allows} 1850 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 620 0 0 {name=MSW L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 590 0 1 {name=l33 sig_type=std_logic lab=gx}
C {lab_pin.sym} 180 620 0 0 {name=l34 sig_type=std_logic lab=rng}
C {lab_pin.sym} 220 620 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 650 0 1 {name=l36 sig_type=std_logic lab=gmb}
T {MSW: range switch} 290 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 620 0 0 {name=MGS L=12 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 590 0 1 {name=l37 sig_type=std_logic lab=gmb}
C {lab_pin.sym} 700 620 0 0 {name=l38 sig_type=std_logic lab=ib}
C {lab_pin.sym} 740 620 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 650 0 1 {name=l40 sig_type=std_logic lab=vss}
T {MGS: 0.43 uA diode bias, W/L 1/12 of ibreg} 810 600 0 0 0.2 0.2 {}
C {capa.sym} 1240 620 0 0 {name=CWW value=12f m=1}
C {lab_pin.sym} 1240 590 0 1 {name=l41 sig_type=std_logic lab=well}
C {lab_pin.sym} 1240 650 0 1 {name=l42 sig_type=std_logic lab=vss}
T {wire load: replica MB n-well, 60 um2 x 120 aF/um2, plus 5 fF of wiring} 1330 600 0 0 0.2 0.2 {}
