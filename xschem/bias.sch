v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 100 0 0 {name=p1 lab=iref}
C {iopin.sym} -300 140 0 0 {name=p2 lab=rng}
C {iopin.sym} -300 180 0 0 {name=p3 lab=vreg}
C {iopin.sym} -300 220 0 0 {name=p4 lab=vcm}
C {iopin.sym} -300 260 0 0 {name=p5 lab=ibn}
C {iopin.sym} -300 300 0 0 {name=p6 lab=vcn}
C {iopin.sym} -300 340 0 0 {name=p7 lab=ibreg}
C {iopin.sym} -300 380 0 0 {name=p8 lab=ibcm}
C {iopin.sym} -300 420 0 0 {name=p9 lab=vbp}
C {iopin.sym} -300 460 0 0 {name=p10 lab=vcp}
C {iopin.sym} -300 500 0 0 {name=p11 lab=vgls}
C {iopin.sym} -300 540 0 0 {name=p12 lab=vgln}
C {iopin.sym} -300 580 0 0 {name=p13 lab=istr}
C {iopin.sym} -300 620 0 0 {name=p14 lab=vddl}
C {iopin.sym} -300 660 0 0 {name=p15 lab=vdd}
C {iopin.sym} -300 700 0 0 {name=p16 lab=vss}
C {bias_mirrors.sym} 200 100 0 0 {name=XM}
C {lab_pin.sym} 100 20 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 100 60 0 0 {name=l2 sig_type=std_logic lab=ibreg}
C {lab_pin.sym} 100 100 0 0 {name=l3 sig_type=std_logic lab=ibcm}
C {lab_pin.sym} 100 140 0 0 {name=l4 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 100 180 0 0 {name=l5 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 300 20 0 1 {name=l6 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 300 60 0 1 {name=l7 sig_type=std_logic lab=istr}
C {lab_pin.sym} 300 100 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 140 0 1 {name=l9 sig_type=std_logic lab=vss}
T {mirrors of iref} 310 -30 0 0 0.2 0.2 {}
C {core_replica.sym} 1100 100 0 0 {name=XR}
C {lab_pin.sym} 1000 0 0 0 {name=l10 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1000 40 0 0 {name=l11 sig_type=std_logic lab=replica_drain}
C {lab_pin.sym} 1000 80 0 0 {name=l12 sig_type=std_logic lab=replica_drain}
C {lab_pin.sym} 1000 120 0 0 {name=l13 sig_type=std_logic lab=replica_well}
C {lab_pin.sym} 1000 160 0 0 {name=l14 sig_type=std_logic lab=ibreg}
C {lab_pin.sym} 1000 200 0 0 {name=l15 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1200 0 0 1 {name=l16 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1200 40 0 1 {name=l17 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1200 80 0 1 {name=l18 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1200 120 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 160 0 1 {name=l20 sig_type=std_logic lab=vss}
T {core-current replica} 1210 -50 0 0 0.2 0.2 {}
C {shift_servo.sym} 200 660 0 0 {name=XS}
C {lab_pin.sym} 100 560 0 0 {name=l21 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 100 600 0 0 {name=l22 sig_type=std_logic lab=replica_input}
C {lab_pin.sym} 100 640 0 0 {name=l23 sig_type=std_logic lab=replica_input}
C {lab_pin.sym} 100 680 0 0 {name=l24 sig_type=std_logic lab=replica_well}
C {lab_pin.sym} 100 720 0 0 {name=l25 sig_type=std_logic lab=replica_well}
C {lab_pin.sym} 100 760 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 300 560 0 1 {name=l27 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 300 600 0 1 {name=l28 sig_type=std_logic lab=vgls}
C {lab_pin.sym} 300 640 0 1 {name=l29 sig_type=std_logic lab=vgln}
C {lab_pin.sym} 300 680 0 1 {name=l30 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 300 720 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 760 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 800 0 1 {name=l38 sig_type=std_logic lab=vddl_hold}
T {level-shift servo} 310 510 0 0 0.2 0.2 {}
C {vddl_regulator.sym} 1100 660 0 0 {name=XV}
C {lab_pin.sym} 1000 620 0 0 {name=l33 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1000 660 0 0 {name=l34 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1000 700 0 0 {name=l35 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1200 620 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 660 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 700 0 1 {name=l39 sig_type=std_logic lab=vddl_hold}
T {vddl regulator} 1210 570 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 180 0 1 {name=l38 sig_type=std_logic lab=rng_slow}
C {lab_pin.sym} 300 220 0 1 {name=l39 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1200 200 0 1 {name=l40 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1200 240 0 1 {name=l41 sig_type=std_logic lab=vcp}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 100 0 0 {name=RRG L=440 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 70 0 1 {name=l42 sig_type=std_logic lab=rng}
C {lab_pin.sym} 1800 130 0 1 {name=l43 sig_type=std_logic lab=rng_slow}
C {lab_pin.sym} 1780 100 0 0 {name=l44 sig_type=std_logic lab=vss}
T {RRG: 0.44 Mohm at tt, with CRG 0.73 to 1.09 us on rng into the mirrors over the corners} 1890 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 100 0 0 {name=CRG W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2300 70 0 1 {name=l45 sig_type=std_logic lab=rng_slow}
C {lab_pin.sym} 2300 130 0 1 {name=l46 sig_type=std_logic lab=vss}
T {CRG: 2.1 pF. The regamp tail current must rise no faster than vbp follows a range step (about 1 us), or it starves the fold and the ladder nodes collapse} 2390 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 400 0 0 {name=CVR W=70 L=70 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 1 {name=l47 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1800 430 0 1 {name=l48 sig_type=std_logic lab=vddl}
T {CVR: 10 pF from vreg to vddl, so a code or range load moves VSD over about 0.3 us instead of 40 ns. A faster fall cuts the MB currents before the core sinks follow, and the ladder nodes and the wells drop by up to 0.5 V. Bottom plate on vddl, so vddl steps still leave VSD alone} 1890 380 0 0 0.2 0.2 {}
