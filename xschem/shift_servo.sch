v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 100 0 0 {name=p1 lab=vcm}
C {iopin.sym} -300 140 0 0 {name=p2 lab=lsin}
C {iopin.sym} -300 180 0 0 {name=p3 lab=lsin_fb}
C {iopin.sym} -300 220 0 0 {name=p4 lab=well}
C {iopin.sym} -300 260 0 0 {name=p5 lab=well_fb}
C {iopin.sym} -300 300 0 0 {name=p6 lab=ib}
C {iopin.sym} -300 340 0 0 {name=p7 lab=vcn}
C {iopin.sym} -300 380 0 0 {name=p8 lab=vgls}
C {iopin.sym} -300 420 0 0 {name=p9 lab=vgln}
C {iopin.sym} -300 460 0 0 {name=p10 lab=vddl}
C {iopin.sym} -300 500 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 540 0 0 {name=p12 lab=vss}
C {iopin.sym} -300 580 0 0 {name=p13 lab=hold}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MLS L=3 W=240 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=vgls}
C {lab_pin.sym} 220 100 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 130 0 1 {name=l4 sig_type=std_logic lab=well}
T {MLS: level-shift source, same device as in bdota} 290 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 100 0 0 {name=RLS L=77 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 720 70 0 1 {name=l5 sig_type=std_logic lab=well}
C {lab_pin.sym} 720 130 0 1 {name=l6 sig_type=std_logic lab=lsin}
C {lab_pin.sym} 700 100 0 0 {name=l7 sig_type=std_logic lab=vss}
T {RLS: level-shift resistor, same device as in bdota} 810 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 100 0 0 {name=MLK L=0.6 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 70 0 1 {name=l8 sig_type=std_logic lab=lsin}
C {lab_pin.sym} 1220 100 0 0 {name=l9 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1260 100 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 130 0 1 {name=l11 sig_type=std_logic lab=lk}
T {MLK: level-shift sink cascode, same device as in bdota} 1330 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 100 0 0 {name=MLN L=3.5 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 70 0 1 {name=l12 sig_type=std_logic lab=lk}
C {lab_pin.sym} 1740 100 0 0 {name=l13 sig_type=std_logic lab=vgln}
C {lab_pin.sym} 1780 100 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 130 0 1 {name=l15 sig_type=std_logic lab=vss}
T {MLN: level-shift sink, same device as in bdota} 1850 80 0 0 0.2 0.2 {}
C {bias_otal.sym} 200 360 0 0 {name=XA1}
C {lab_pin.sym} 100 320 0 0 {name=l16 sig_type=std_logic lab=lsin_fb}
C {lab_pin.sym} 100 360 0 0 {name=l17 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 100 400 0 0 {name=l18 sig_type=std_logic lab=vgln}
C {lab_pin.sym} 300 320 0 1 {name=l19 sig_type=std_logic lab=ib}
C {lab_pin.sym} 300 360 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 400 0 1 {name=l21 sig_type=std_logic lab=vss}
T {holds the replica input at vcm, lvt pair for the low common mode} 310 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 360 0 0 {name=RZ1 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 330 0 1 {name=l22 sig_type=std_logic lab=vgln}
C {lab_pin.sym} 720 390 0 1 {name=l23 sig_type=std_logic lab=cz}
C {lab_pin.sym} 700 360 0 0 {name=l24 sig_type=std_logic lab=vss}
T {RZ1: nulling resistor, about 1/gm of the sink} 810 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 360 0 0 {name=CC1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1240 330 0 1 {name=l25 sig_type=std_logic lab=lsin}
C {lab_pin.sym} 1240 390 0 1 {name=l26 sig_type=std_logic lab=cz}
T {CC1: Miller capacitor around the sink} 1330 340 0 0 0.2 0.2 {}
C {bias_ota.sym} 1760 360 0 0 {name=XA2}
C {lab_pin.sym} 1660 320 0 0 {name=l27 sig_type=std_logic lab=well_fb}
C {lab_pin.sym} 1660 360 0 0 {name=l28 sig_type=std_logic lab=wref}
C {lab_pin.sym} 1660 400 0 0 {name=l29 sig_type=std_logic lab=vgls}
C {lab_pin.sym} 1860 320 0 1 {name=l30 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1860 360 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 400 0 1 {name=l32 sig_type=std_logic lab=vss}
T {holds the replica well at wref} 1870 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 620 0 0 {name=CGL W=60 L=60 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 590 0 1 {name=l33 sig_type=std_logic lab=vgls}
C {lab_pin.sym} 200 650 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {CGL: keeps the well loop stable without the units} 290 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 620 0 0 {name=RT L=74.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 590 0 1 {name=l35 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 720 650 0 1 {name=l36 sig_type=std_logic lab=wref}
C {lab_pin.sym} 700 620 0 0 {name=l37 sig_type=std_logic lab=vss}
T {RT: x0 = 0.072 of the MX source-gate voltage} 810 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 620 0 0 {name=RB1 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 590 0 1 {name=l38 sig_type=std_logic lab=wref}
C {lab_pin.sym} 1240 650 0 1 {name=l39 sig_type=std_logic lab=w1}
C {lab_pin.sym} 1220 620 0 0 {name=l40 sig_type=std_logic lab=vss}
T {RB1: divider unit} 1330 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1760 620 0 0 {name=RB2 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 590 0 1 {name=l41 sig_type=std_logic lab=w1}
C {lab_pin.sym} 1760 650 0 1 {name=l42 sig_type=std_logic lab=w2}
C {lab_pin.sym} 1740 620 0 0 {name=l43 sig_type=std_logic lab=vss}
T {RB2: divider unit} 1850 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 880 0 0 {name=RB3 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 850 0 1 {name=l44 sig_type=std_logic lab=w2}
C {lab_pin.sym} 200 910 0 1 {name=l45 sig_type=std_logic lab=w3}
C {lab_pin.sym} 180 880 0 0 {name=l46 sig_type=std_logic lab=vss}
T {RB3: divider unit} 290 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 880 0 0 {name=RB4 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 850 0 1 {name=l47 sig_type=std_logic lab=w3}
C {lab_pin.sym} 720 910 0 1 {name=l48 sig_type=std_logic lab=w4}
C {lab_pin.sym} 700 880 0 0 {name=l49 sig_type=std_logic lab=vss}
T {RB4: divider unit} 810 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 880 0 0 {name=RB5 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 850 0 1 {name=l50 sig_type=std_logic lab=w4}
C {lab_pin.sym} 1240 910 0 1 {name=l51 sig_type=std_logic lab=w5}
C {lab_pin.sym} 1220 880 0 0 {name=l52 sig_type=std_logic lab=vss}
T {RB5: divider unit} 1330 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1760 880 0 0 {name=RB6 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 850 0 1 {name=l53 sig_type=std_logic lab=w5}
C {lab_pin.sym} 1760 910 0 1 {name=l54 sig_type=std_logic lab=w6}
C {lab_pin.sym} 1740 880 0 0 {name=l55 sig_type=std_logic lab=vss}
T {RB6: divider unit} 1850 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1140 0 0 {name=RB7 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1110 0 1 {name=l56 sig_type=std_logic lab=w6}
C {lab_pin.sym} 200 1170 0 1 {name=l57 sig_type=std_logic lab=w7}
C {lab_pin.sym} 180 1140 0 0 {name=l58 sig_type=std_logic lab=vss}
T {RB7: divider unit} 290 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 1140 0 0 {name=RB8 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 1110 0 1 {name=l59 sig_type=std_logic lab=w7}
C {lab_pin.sym} 720 1170 0 1 {name=l60 sig_type=std_logic lab=w8}
C {lab_pin.sym} 700 1140 0 0 {name=l61 sig_type=std_logic lab=vss}
T {RB8: divider unit} 810 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 1140 0 0 {name=RB9 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 1110 0 1 {name=l62 sig_type=std_logic lab=w8}
C {lab_pin.sym} 1240 1170 0 1 {name=l63 sig_type=std_logic lab=w9}
C {lab_pin.sym} 1220 1140 0 0 {name=l64 sig_type=std_logic lab=vss}
T {RB9: divider unit} 1330 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1760 1140 0 0 {name=RB10 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 1110 0 1 {name=l65 sig_type=std_logic lab=w9}
C {lab_pin.sym} 1760 1170 0 1 {name=l66 sig_type=std_logic lab=w10}
C {lab_pin.sym} 1740 1140 0 0 {name=l67 sig_type=std_logic lab=vss}
T {RB10: divider unit} 1850 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1400 0 0 {name=RB11 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1370 0 1 {name=l68 sig_type=std_logic lab=w10}
C {lab_pin.sym} 200 1430 0 1 {name=l69 sig_type=std_logic lab=w11}
C {lab_pin.sym} 180 1400 0 0 {name=l70 sig_type=std_logic lab=vss}
T {RB11: divider unit} 290 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 1400 0 0 {name=RB12 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 1370 0 1 {name=l71 sig_type=std_logic lab=w11}
C {lab_pin.sym} 720 1430 0 1 {name=l72 sig_type=std_logic lab=xd}
C {lab_pin.sym} 700 1400 0 0 {name=l73 sig_type=std_logic lab=vss}
T {RB12: divider unit} 810 1380 0 0 0.2 0.2 {}
C {capa.sym} 1240 1400 0 0 {name=CWL value=10f m=1}
C {lab_pin.sym} 1240 1370 0 1 {name=l74 sig_type=std_logic lab=lsin}
C {lab_pin.sym} 1240 1430 0 1 {name=l75 sig_type=std_logic lab=vss}
T {wire load: replica input node wiring} 1330 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1400 0 0 {name=MX L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1370 0 1 {name=l76 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1740 1400 0 0 {name=l77 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1780 1400 0 1 {name=l78 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1780 1430 0 1 {name=l79 sig_type=std_logic lab=xd}
T {MX: x0 falls with its source-gate voltage when hot or fast and holds with the supply} 1850 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1660 0 0 {name=MXS L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1630 0 1 {name=l80 sig_type=std_logic lab=xd}
C {lab_pin.sym} 180 1660 0 0 {name=l81 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 1660 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1690 0 1 {name=l83 sig_type=std_logic lab=vss}
T {MXS: 2.5 uA, about 1 uA of it through the divider} 290 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1660 0 0 {name=MSW L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1630 0 1 {name=l84 sig_type=std_logic lab=vgls}
C {lab_pin.sym} 700 1660 0 0 {name=l85 sig_type=std_logic lab=pin}
C {lab_pin.sym} 740 1660 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1690 0 1 {name=l87 sig_type=std_logic lab=sw}
T {MSW: pulls vgls to vss while pin is high, so every well sits at vdd} 810 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 1660 0 0 {name=MSC L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 1630 0 1 {name=l88 sig_type=std_logic lab=sw}
C {lab_pin.sym} 1220 1660 0 0 {name=l89 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1260 1660 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1690 0 1 {name=l91 sig_type=std_logic lab=vss}
T {MSC: not before the sinks' cascode line is up, or the sources would lift the ladder nodes to vdd} 1330 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1660 0 0 {name=MLH L=3 W=24 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1630 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 1660 0 0 {name=l93 sig_type=std_logic lab=vgls}
C {lab_pin.sym} 1780 1660 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1690 0 1 {name=l95 sig_type=std_logic lab=pp}
T {MLH: 1/10 copy of the level-shift source} 1850 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1920 0 0 {name=MLU L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1890 0 1 {name=l96 sig_type=std_logic lab=pp}
C {lab_pin.sym} 180 1920 0 0 {name=l97 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 1920 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1950 0 1 {name=l99 sig_type=std_logic lab=vss}
T {MLU: 0.6 uA, so pp reads the current present at 0.3 to 0.45 of its working value} 290 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1920 0 0 {name=MQA L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1890 0 1 {name=l100 sig_type=std_logic lab=qa}
C {lab_pin.sym} 700 1920 0 0 {name=l101 sig_type=std_logic lab=lsin_fb}
C {lab_pin.sym} 740 1920 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1950 0 1 {name=l103 sig_type=std_logic lab=qt}
T {MQA: ready comparator, replica input side} 810 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 1920 0 0 {name=MQB L=1 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 1890 0 1 {name=l104 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 1920 0 0 {name=l105 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1260 1920 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1950 0 1 {name=l107 sig_type=std_logic lab=qt}
T {MQB: 16 times MQA with MNQ2 at half, so ready reads lsin below vcm + nVt ln 8 (55 to 70 mV)} 1330 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1920 0 0 {name=MQT L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1890 0 1 {name=l108 sig_type=std_logic lab=qt}
C {lab_pin.sym} 1740 1920 0 0 {name=l109 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1780 1920 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 1950 0 1 {name=l111 sig_type=std_logic lab=qc}
T {MQT: 2.5 uA tail} 1850 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2180 0 0 {name=MQC L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2150 0 1 {name=l112 sig_type=std_logic lab=qc}
C {lab_pin.sym} 180 2180 0 0 {name=l113 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 220 2180 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2210 0 1 {name=l115 sig_type=std_logic lab=qd}
T {MQC: runs with vcn up} 290 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2180 0 0 {name=MQP L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2150 0 1 {name=l116 sig_type=std_logic lab=qd}
C {lab_pin.sym} 700 2180 0 0 {name=l117 sig_type=std_logic lab=pp}
C {lab_pin.sym} 740 2180 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 2210 0 1 {name=l119 sig_type=std_logic lab=vss}
T {MQP: and with the current present, so a replica input left low by no current never reads as ready} 810 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 2180 0 0 {name=MPQA L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 2150 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 2180 0 0 {name=l121 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1260 2180 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 2210 0 1 {name=l123 sig_type=std_logic lab=qa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 2180 0 0 {name=MPQA2 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2150 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 2180 0 0 {name=l125 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1780 2180 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 2210 0 1 {name=l127 sig_type=std_logic lab=pin}
T {MPQA2: not ready, pulls pin up} 1850 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2440 0 0 {name=MPQB L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2410 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 2440 0 0 {name=l129 sig_type=std_logic lab=qb}
C {lab_pin.sym} 220 2440 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2470 0 1 {name=l131 sig_type=std_logic lab=qb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2440 0 0 {name=MPQB2 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2410 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 2440 0 0 {name=l133 sig_type=std_logic lab=qb}
C {lab_pin.sym} 740 2440 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 2470 0 1 {name=l135 sig_type=std_logic lab=qn}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2440 0 0 {name=MNQ1 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2410 0 1 {name=l136 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1220 2440 0 0 {name=l137 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1260 2440 0 1 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 2470 0 1 {name=l139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2440 0 0 {name=MNQ2 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2410 0 1 {name=l140 sig_type=std_logic lab=pin}
C {lab_pin.sym} 1740 2440 0 0 {name=l141 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1780 2440 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 2470 0 1 {name=l143 sig_type=std_logic lab=vss}
T {MNQ2: ready at half strength; with 0.2 pF on pin it must last about 0.3 us, which a glitch does not} 1850 2420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2700 0 0 {name=MPT1 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2670 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 2700 0 0 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2700 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2730 0 1 {name=l147 sig_type=std_logic lab=t1}
T {MPT1-4: 0.1 to 0.2 uA, pin high with no bias} 290 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2700 0 0 {name=MPT2 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2670 0 1 {name=l148 sig_type=std_logic lab=t1}
C {lab_pin.sym} 700 2700 0 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 2700 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 2730 0 1 {name=l151 sig_type=std_logic lab=t2}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2700 0 0 {name=MPT3 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2670 0 1 {name=l152 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1220 2700 0 0 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 2700 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 2730 0 1 {name=l155 sig_type=std_logic lab=t3}
C {sky130_fd_pr/pfet_01v8.sym} 1760 2700 0 0 {name=MPT4 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2670 0 1 {name=l156 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1740 2700 0 0 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 2700 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 2730 0 1 {name=l159 sig_type=std_logic lab=pin}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2960 0 0 {name=CP W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 2930 0 1 {name=l160 sig_type=std_logic lab=pin}
C {lab_pin.sym} 200 2990 0 1 {name=l161 sig_type=std_logic lab=vdd}
T {CP: pin starts high with the supply} 290 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2960 0 0 {name=MPN L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2930 0 1 {name=l162 sig_type=std_logic lab=pn}
C {lab_pin.sym} 700 2960 0 0 {name=l163 sig_type=std_logic lab=pin}
C {lab_pin.sym} 740 2960 0 1 {name=l164 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 2990 0 1 {name=l165 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2960 0 0 {name=MPP L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2930 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 2960 0 0 {name=l167 sig_type=std_logic lab=pin}
C {lab_pin.sym} 1260 2960 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 2990 0 1 {name=l169 sig_type=std_logic lab=pn}
C {sky130_fd_pr/pfet_01v8.sym} 1760 2960 0 0 {name=MVT1 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2930 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 2960 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 2960 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 2990 0 1 {name=l173 sig_type=std_logic lab=v1}
T {MVT1-4: hold high with no bias} 1850 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3220 0 0 {name=MVT2 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3190 0 1 {name=l174 sig_type=std_logic lab=v1}
C {lab_pin.sym} 180 3220 0 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 3220 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 3250 0 1 {name=l177 sig_type=std_logic lab=v2}
C {sky130_fd_pr/pfet_01v8.sym} 720 3220 0 0 {name=MVT3 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3190 0 1 {name=l178 sig_type=std_logic lab=v2}
C {lab_pin.sym} 700 3220 0 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 3220 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 3250 0 1 {name=l181 sig_type=std_logic lab=v3}
C {sky130_fd_pr/pfet_01v8.sym} 1240 3220 0 0 {name=MVT4 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 3190 0 1 {name=l182 sig_type=std_logic lab=v3}
C {lab_pin.sym} 1220 3220 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 3220 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 3250 0 1 {name=l185 sig_type=std_logic lab=hold}
C {sky130_fd_pr/nfet_01v8.sym} 1760 3220 0 0 {name=MVP L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 3190 0 1 {name=l186 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1740 3220 0 0 {name=l187 sig_type=std_logic lab=pp}
C {lab_pin.sym} 1780 3220 0 1 {name=l188 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 3250 0 1 {name=l189 sig_type=std_logic lab=vh}
T {MVP: vddl free once the level-shift current is present} 1850 3200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3480 0 0 {name=MVC L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3450 0 1 {name=l190 sig_type=std_logic lab=vh}
C {lab_pin.sym} 180 3480 0 0 {name=l191 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 220 3480 0 1 {name=l192 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 3510 0 1 {name=l193 sig_type=std_logic lab=vi}
C {sky130_fd_pr/nfet_01v8.sym} 720 3480 0 0 {name=MVI L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3450 0 1 {name=l194 sig_type=std_logic lab=vi}
C {lab_pin.sym} 700 3480 0 0 {name=l195 sig_type=std_logic lab=ib}
C {lab_pin.sym} 740 3480 0 1 {name=l196 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 3510 0 1 {name=l197 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 3480 0 0 {name=CV W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1240 3450 0 1 {name=l198 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1240 3510 0 1 {name=l199 sig_type=std_logic lab=vdd}
T {CV: hold starts high with the supply} 1330 3460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 3480 0 0 {name=MUA L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 3450 0 1 {name=l200 sig_type=std_logic lab=ua}
C {lab_pin.sym} 1740 3480 0 0 {name=l201 sig_type=std_logic lab=well_fb}
C {lab_pin.sym} 1780 3480 0 1 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 3510 0 1 {name=l203 sig_type=std_logic lab=ut}
T {MUA: replica well against vddl, off by x0 at rest} 1850 3460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3740 0 0 {name=MUB L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3710 0 1 {name=l204 sig_type=std_logic lab=ub}
C {lab_pin.sym} 180 3740 0 0 {name=l205 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 220 3740 0 1 {name=l206 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 3770 0 1 {name=l207 sig_type=std_logic lab=ut}
C {sky130_fd_pr/nfet_01v8.sym} 720 3740 0 0 {name=MUT L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3710 0 1 {name=l208 sig_type=std_logic lab=ut}
C {lab_pin.sym} 700 3740 0 0 {name=l209 sig_type=std_logic lab=ib}
C {lab_pin.sym} 740 3740 0 1 {name=l210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 3770 0 1 {name=l211 sig_type=std_logic lab=ug}
C {sky130_fd_pr/nfet_01v8.sym} 1240 3740 0 0 {name=MUG L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 3710 0 1 {name=l212 sig_type=std_logic lab=ug}
C {lab_pin.sym} 1220 3740 0 0 {name=l213 sig_type=std_logic lab=pn}
C {lab_pin.sym} 1260 3740 0 1 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 3770 0 1 {name=l215 sig_type=std_logic lab=vss}
T {MUG: only once released} 1330 3720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 3740 0 0 {name=MPUB L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 3710 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 3740 0 0 {name=l217 sig_type=std_logic lab=ub}
C {lab_pin.sym} 1780 3740 0 1 {name=l218 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 3770 0 1 {name=l219 sig_type=std_logic lab=ub}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 4000 0 0 {name=MPUB2 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 3970 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 4000 0 0 {name=l221 sig_type=std_logic lab=ub}
C {lab_pin.sym} 220 4000 0 1 {name=l222 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 4030 0 1 {name=l223 sig_type=std_logic lab=ua}
T {MPUB2: copy of the vddl side, so MPUZ takes only the excess} 290 3980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 4000 0 0 {name=MPUZ L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 3970 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 4000 0 0 {name=l225 sig_type=std_logic lab=ua}
C {lab_pin.sym} 740 4000 0 1 {name=l226 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 4030 0 1 {name=l227 sig_type=std_logic lab=ua}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 4000 0 0 {name=MPUO L=2 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 3970 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 4000 0 0 {name=l229 sig_type=std_logic lab=ua}
C {lab_pin.sym} 1260 4000 0 1 {name=l230 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 4030 0 1 {name=l231 sig_type=std_logic lab=vgls}
T {MPUO: three times the excess lifts vgls at about 0.1 V/us, well above vddl only} 1330 3980 0 0 0.2 0.2 {}
