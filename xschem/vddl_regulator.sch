v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 100 0 0 {name=p1 lab=fb}
C {iopin.sym} -300 140 0 0 {name=p2 lab=vddl}
C {iopin.sym} -300 180 0 0 {name=p3 lab=ib}
C {iopin.sym} -300 220 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 260 0 0 {name=p5 lab=vss}
C {iopin.sym} -300 300 0 0 {name=p6 lab=hold}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=MP L=0.5 W=400 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} 220 100 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 130 0 1 {name=l4 sig_type=std_logic lab=vddl}
T {MP: pass device, 4 mA at 0.18 V with its gate at 0.55 V, slow and cold} 290 80 0 0 0.2 0.2 {}
C {bias_ota.sym} 720 100 0 0 {name=XA}
C {lab_pin.sym} 620 60 0 0 {name=l5 sig_type=std_logic lab=fb}
C {lab_pin.sym} 620 100 0 0 {name=l6 sig_type=std_logic lab=ref}
C {lab_pin.sym} 620 140 0 0 {name=l7 sig_type=std_logic lab=pg}
C {lab_pin.sym} 820 60 0 1 {name=l8 sig_type=std_logic lab=ib}
C {lab_pin.sym} 820 100 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 140 0 1 {name=l10 sig_type=std_logic lab=vss}
T {error amplifier, vddl against 8/9 vdd} 830 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 100 0 0 {name=RZ L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 70 0 1 {name=l11 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1240 130 0 1 {name=l12 sig_type=std_logic lab=cz}
C {lab_pin.sym} 1220 100 0 0 {name=l13 sig_type=std_logic lab=vss}
T {RZ: nulling resistor, left-half-plane zero near 25 MHz} 1330 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 100 0 0 {name=CC W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1760 70 0 1 {name=l14 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1760 130 0 1 {name=l15 sig_type=std_logic lab=cz}
T {CC: Miller capacitor} 1850 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 360 0 0 {name=RD1 L=109.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 330 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 390 0 1 {name=l17 sig_type=std_logic lab=ref}
C {lab_pin.sym} 180 360 0 0 {name=l18 sig_type=std_logic lab=vss}
T {RD1: vddl reference = 0.88 vdd} 290 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 360 0 0 {name=RD2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 330 0 1 {name=l19 sig_type=std_logic lab=ref}
C {lab_pin.sym} 720 390 0 1 {name=l20 sig_type=std_logic lab=r1}
C {lab_pin.sym} 700 360 0 0 {name=l21 sig_type=std_logic lab=vss}
T {RD2: divider unit} 810 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 360 0 0 {name=RD3 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 330 0 1 {name=l22 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1240 390 0 1 {name=l23 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1220 360 0 0 {name=l24 sig_type=std_logic lab=vss}
T {RD3: divider unit} 1330 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1760 360 0 0 {name=RD4 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 330 0 1 {name=l25 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1760 390 0 1 {name=l26 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1740 360 0 0 {name=l27 sig_type=std_logic lab=vss}
T {RD4: divider unit} 1850 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 620 0 0 {name=RD5 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 590 0 1 {name=l28 sig_type=std_logic lab=r3}
C {lab_pin.sym} 200 650 0 1 {name=l29 sig_type=std_logic lab=r4}
C {lab_pin.sym} 180 620 0 0 {name=l30 sig_type=std_logic lab=vss}
T {RD5: divider unit} 290 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 620 0 0 {name=RD6 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 590 0 1 {name=l31 sig_type=std_logic lab=r4}
C {lab_pin.sym} 720 650 0 1 {name=l32 sig_type=std_logic lab=r5}
C {lab_pin.sym} 700 620 0 0 {name=l33 sig_type=std_logic lab=vss}
T {RD6: divider unit} 810 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 620 0 0 {name=RD7 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 590 0 1 {name=l34 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1240 650 0 1 {name=l35 sig_type=std_logic lab=r6}
C {lab_pin.sym} 1220 620 0 0 {name=l36 sig_type=std_logic lab=vss}
T {RD7: divider unit} 1330 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1760 620 0 0 {name=RD8 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 590 0 1 {name=l37 sig_type=std_logic lab=r6}
C {lab_pin.sym} 1760 650 0 1 {name=l38 sig_type=std_logic lab=r7}
C {lab_pin.sym} 1740 620 0 0 {name=l39 sig_type=std_logic lab=vss}
T {RD8: divider unit} 1850 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 880 0 0 {name=RD9 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 850 0 1 {name=l40 sig_type=std_logic lab=r7}
C {lab_pin.sym} 200 910 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 880 0 0 {name=l42 sig_type=std_logic lab=vss}
T {RD9: divider unit} 290 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 880 0 0 {name=MHN L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 850 0 1 {name=l43 sig_type=std_logic lab=hg}
C {lab_pin.sym} 700 880 0 0 {name=l44 sig_type=std_logic lab=hold}
C {lab_pin.sym} 740 880 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 910 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 880 0 0 {name=MHP L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 850 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 880 0 0 {name=l48 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1260 880 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 910 0 1 {name=l50 sig_type=std_logic lab=hg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 880 0 0 {name=CG W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1760 850 0 1 {name=l51 sig_type=std_logic lab=hg}
C {lab_pin.sym} 1760 910 0 1 {name=l52 sig_type=std_logic lab=vss}
T {CG: hg starts low, so MH is on from the first tenths of a volt of the ramp} 1850 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1140 0 0 {name=MH L=0.5 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1110 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1140 0 0 {name=l54 sig_type=std_logic lab=hg}
C {lab_pin.sym} 220 1140 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1170 0 1 {name=l56 sig_type=std_logic lab=pg}
T {MH: pg to vdd; lvt and wide, since at 0.3 V of supply MP leaks into vddl with 30 mV of gate drive} 290 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1140 0 0 {name=MV L=0.5 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1110 0 1 {name=l57 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 700 1140 0 0 {name=l58 sig_type=std_logic lab=hold}
C {lab_pin.sym} 740 1140 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1170 0 1 {name=l60 sig_type=std_logic lab=vss}
T {MV: vddl to vss while held} 810 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1140 0 0 {name=CD W=60 L=60 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1240 1110 0 1 {name=l61 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1240 1170 0 1 {name=l62 sig_type=std_logic lab=vss}
T {CD: 7.2 pF, keeps vddl below 0.2 V in the ramp before MV conducts} 1330 1120 0 0 0.2 0.2 {}
