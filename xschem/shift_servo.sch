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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 100 0 0 {name=MLK L=0.5 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 70 0 1 {name=l8 sig_type=std_logic lab=lsin}
C {lab_pin.sym} 1220 100 0 0 {name=l9 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1260 100 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 130 0 1 {name=l11 sig_type=std_logic lab=lk}
T {MLK: level-shift sink cascode, same device as in bdota} 1330 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 100 0 0 {name=MLN L=4 W=16 nf=4 mult=1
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
