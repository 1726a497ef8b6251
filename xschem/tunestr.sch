v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -1200 0 0 {name=p1 lab=code4}
C {iopin.sym} 0 -1160 0 0 {name=p2 lab=code3}
C {iopin.sym} 0 -1120 0 0 {name=p3 lab=code2}
C {iopin.sym} 0 -1080 0 0 {name=p4 lab=code1}
C {iopin.sym} 0 -1040 0 0 {name=p5 lab=code0}
C {iopin.sym} 0 -1000 0 0 {name=p6 lab=rng}
C {iopin.sym} 0 -960 0 0 {name=p7 lab=istr}
C {iopin.sym} 0 -920 0 0 {name=p8 lab=vddl}
C {iopin.sym} 0 -880 0 0 {name=p9 lab=vreg}
C {iopin.sym} 0 -840 0 0 {name=p10 lab=vcm}
C {iopin.sym} 0 -800 0 0 {name=p11 lab=vdd}
C {iopin.sym} 0 -760 0 0 {name=p12 lab=vss}
T {string current mirror} 200 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1100 0 0 {name=M1 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -1130 0 0 {name=l1 lab=istr}
C {lab_pin.sym} 280 -1100 0 0 {name=l2 lab=istr}
C {lab_pin.sym} 320 -1070 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 320 -1100 0 0 {name=l4 lab=vss}
T {diode unit, L=4 keeps the copies close despite Vds, 5 uA} 340 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1100 0 0 {name=M2 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -1130 0 0 {name=l5 lab=istr}
C {lab_pin.sym} 580 -1100 0 0 {name=l6 lab=istr}
C {lab_pin.sym} 620 -1070 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 620 -1100 0 0 {name=l8 lab=vss}
T {diode unit, L=4 keeps the copies close despite Vds, 5 uA} 640 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -800 0 0 {name=M3 L=4 W=4.24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -830 0 0 {name=l9 lab=sink_full}
C {lab_pin.sym} 280 -800 0 0 {name=l10 lab=istr}
C {lab_pin.sym} 320 -770 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 320 -800 0 0 {name=l12 lab=vss}
T {0.53 of istr, all of the 500 kHz range's string current; centres that range's trim codes on the 1 MHz range's} 340 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -950 0 0 {name=M4 L=0.5 W=4.24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -980 0 0 {name=l13 lab=tap31}
C {lab_pin.sym} 280 -950 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 320 -920 0 0 {name=l15 lab=sink_full}
C {lab_pin.sym} 320 -950 0 0 {name=l16 lab=vss}
T {always on, sized with its sink} 340 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -800 0 0 {name=M5 L=4 W=3.76 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -830 0 0 {name=l17 lab=sink_half}
C {lab_pin.sym} 580 -800 0 0 {name=l18 lab=istr}
C {lab_pin.sym} 620 -770 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 620 -800 0 0 {name=l20 lab=vss}
T {the other 0.47 of istr} 640 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -950 0 0 {name=M6 L=0.5 W=3.76 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -980 0 0 {name=l21 lab=tap31}
C {lab_pin.sym} 580 -950 0 0 {name=l22 lab=rng_b}
C {lab_pin.sym} 620 -920 0 0 {name=l23 lab=sink_half}
C {lab_pin.sym} 620 -950 0 0 {name=l24 lab=vss}
T {switch and cascode, off on the 500 kHz range} 640 -960 0 0 0.2 0.2 {}
C {tunestr_inv.sym} 450 -600 0 0 {name=x1}
C {lab_pin.sym} 390 -600 0 0 {name=l25 lab=rng}
C {lab_pin.sym} 510 -600 0 0 {name=l26 lab=rng_b}
C {lab_pin.sym} 450 -660 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 450 -540 0 0 {name=l28 lab=vss}
T {mid-supply divider} 200 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 -300 0 0 {name=R1 L=317 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -330 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 300 -270 0 0 {name=l30 lab=vcm}
C {lab_pin.sym} 280 -300 0 0 {name=l31 lab=vss}
T {150 kohm, 6 uA at tt and under 10 uA at ff_hot, 0.69 wide for matching} 320 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 -150 0 0 {name=R2 L=317 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -180 0 0 {name=l32 lab=vcm}
C {lab_pin.sym} 300 -120 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 280 -150 0 0 {name=l34 lab=vss}
T {equal to the upper half} 320 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -220 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -250 0 0 {name=l35 lab=vcm}
C {lab_pin.sym} 600 -190 0 0 {name=l36 lab=vss}
T {1.8 pF, divider pole near 1 MHz} 620 -230 0 0 0.2 0.2 {}
T {code complements} 1000 -1300 0 0 0.3 0.3 {}
C {tunestr_inv.sym} 1100 -1150 0 0 {name=x2}
C {lab_pin.sym} 1040 -1150 0 0 {name=l37 lab=code0}
C {lab_pin.sym} 1160 -1150 0 0 {name=l38 lab=code0_b}
C {lab_pin.sym} 1100 -1210 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1100 -1090 0 0 {name=l40 lab=vss}
C {tunestr_inv.sym} 1100 -950 0 0 {name=x3}
C {lab_pin.sym} 1040 -950 0 0 {name=l41 lab=code1}
C {lab_pin.sym} 1160 -950 0 0 {name=l42 lab=code1_b}
C {lab_pin.sym} 1100 -1010 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1100 -890 0 0 {name=l44 lab=vss}
C {tunestr_inv.sym} 1100 -750 0 0 {name=x4}
C {lab_pin.sym} 1040 -750 0 0 {name=l45 lab=code2}
C {lab_pin.sym} 1160 -750 0 0 {name=l46 lab=code2_b}
C {lab_pin.sym} 1100 -810 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1100 -690 0 0 {name=l48 lab=vss}
C {tunestr_inv.sym} 1100 -550 0 0 {name=x5}
C {lab_pin.sym} 1040 -550 0 0 {name=l49 lab=code3}
C {lab_pin.sym} 1160 -550 0 0 {name=l50 lab=code3_b}
C {lab_pin.sym} 1100 -610 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1100 -490 0 0 {name=l52 lab=vss}
C {tunestr_inv.sym} 1100 -350 0 0 {name=x6}
C {lab_pin.sym} 1040 -350 0 0 {name=l53 lab=code4}
C {lab_pin.sym} 1160 -350 0 0 {name=l54 lab=code4_b}
C {lab_pin.sym} 1100 -410 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1100 -290 0 0 {name=l56 lab=vss}
T {geometric string, step 3.70 %} 1500 -1300 0 0 0.3 0.3 {}
T {5.73 um wide so the head stays under a third of the shortest segment} 1500 -1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 -1150 0 0 {name=R3 L=23.70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -1180 0 0 {name=l57 lab=vddl}
C {lab_pin.sym} 1600 -1120 0 0 {name=l58 lab=bulk1}
C {lab_pin.sym} 1580 -1150 0 0 {name=l59 lab=vss}
T {bulk to tap 0, 4 x 1.417 kohm} 1620 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 -1050 0 0 {name=R4 L=23.70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -1080 0 0 {name=l60 lab=bulk1}
C {lab_pin.sym} 1600 -1020 0 0 {name=l61 lab=bulk2}
C {lab_pin.sym} 1580 -1050 0 0 {name=l62 lab=vss}
T {bulk unit} 1620 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 -950 0 0 {name=R5 L=23.70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -980 0 0 {name=l63 lab=bulk2}
C {lab_pin.sym} 1600 -920 0 0 {name=l64 lab=bulk3}
C {lab_pin.sym} 1580 -950 0 0 {name=l65 lab=vss}
T {bulk unit} 1620 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 -850 0 0 {name=R6 L=23.70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -880 0 0 {name=l66 lab=bulk3}
C {lab_pin.sym} 1600 -820 0 0 {name=l67 lab=tap0}
C {lab_pin.sym} 1580 -850 0 0 {name=l68 lab=vss}
T {bulk unit} 1620 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 -750 0 0 {name=R7 L=2.41 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -780 0 0 {name=l69 lab=tap0}
C {lab_pin.sym} 1600 -720 0 0 {name=l70 lab=tap1}
C {lab_pin.sym} 1580 -750 0 0 {name=l71 lab=vss}
T {tap 0 to 1, 209.8 ohm with head} 1620 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 -650 0 0 {name=R8 L=2.55 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -680 0 0 {name=l72 lab=tap1}
C {lab_pin.sym} 1600 -620 0 0 {name=l73 lab=tap2}
C {lab_pin.sym} 1580 -650 0 0 {name=l74 lab=vss}
T {tap 1 to 2, 217.5 ohm with head} 1620 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 -550 0 0 {name=R9 L=2.69 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -580 0 0 {name=l75 lab=tap2}
C {lab_pin.sym} 1600 -520 0 0 {name=l76 lab=tap3}
C {lab_pin.sym} 1580 -550 0 0 {name=l77 lab=vss}
T {tap 2 to 3, 225.6 ohm with head} 1620 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 -450 0 0 {name=R10 L=2.84 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -480 0 0 {name=l78 lab=tap3}
C {lab_pin.sym} 1600 -420 0 0 {name=l79 lab=tap4}
C {lab_pin.sym} 1580 -450 0 0 {name=l80 lab=vss}
T {tap 3 to 4, 233.9 ohm with head} 1620 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 -350 0 0 {name=R11 L=2.99 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -380 0 0 {name=l81 lab=tap4}
C {lab_pin.sym} 1600 -320 0 0 {name=l82 lab=tap5}
C {lab_pin.sym} 1580 -350 0 0 {name=l83 lab=vss}
T {tap 4 to 5, 242.6 ohm with head} 1620 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 -250 0 0 {name=R12 L=3.15 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -280 0 0 {name=l84 lab=tap5}
C {lab_pin.sym} 1600 -220 0 0 {name=l85 lab=tap6}
C {lab_pin.sym} 1580 -250 0 0 {name=l86 lab=vss}
T {tap 5 to 6, 251.5 ohm with head} 1620 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 -150 0 0 {name=R13 L=3.32 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -180 0 0 {name=l87 lab=tap6}
C {lab_pin.sym} 1600 -120 0 0 {name=l88 lab=tap7}
C {lab_pin.sym} 1580 -150 0 0 {name=l89 lab=vss}
T {tap 6 to 7, 260.8 ohm with head} 1620 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 -50 0 0 {name=R14 L=3.49 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -80 0 0 {name=l90 lab=tap7}
C {lab_pin.sym} 1600 -20 0 0 {name=l91 lab=tap8}
C {lab_pin.sym} 1580 -50 0 0 {name=l92 lab=vss}
T {tap 7 to 8, 270.5 ohm with head} 1620 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 50 0 0 {name=R15 L=3.66 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 20 0 0 {name=l93 lab=tap8}
C {lab_pin.sym} 1600 80 0 0 {name=l94 lab=tap9}
C {lab_pin.sym} 1580 50 0 0 {name=l95 lab=vss}
T {tap 8 to 9, 280.5 ohm with head} 1620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 150 0 0 {name=R16 L=3.84 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 120 0 0 {name=l96 lab=tap9}
C {lab_pin.sym} 1600 180 0 0 {name=l97 lab=tap10}
C {lab_pin.sym} 1580 150 0 0 {name=l98 lab=vss}
T {tap 9 to 10, 290.9 ohm with head} 1620 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 250 0 0 {name=R17 L=4.03 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 220 0 0 {name=l99 lab=tap10}
C {lab_pin.sym} 1600 280 0 0 {name=l100 lab=tap11}
C {lab_pin.sym} 1580 250 0 0 {name=l101 lab=vss}
T {tap 10 to 11, 301.6 ohm with head} 1620 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 350 0 0 {name=R18 L=4.23 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 320 0 0 {name=l102 lab=tap11}
C {lab_pin.sym} 1600 380 0 0 {name=l103 lab=tap12}
C {lab_pin.sym} 1580 350 0 0 {name=l104 lab=vss}
T {tap 11 to 12, 312.8 ohm with head} 1620 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 450 0 0 {name=R19 L=4.44 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 420 0 0 {name=l105 lab=tap12}
C {lab_pin.sym} 1600 480 0 0 {name=l106 lab=tap13}
C {lab_pin.sym} 1580 450 0 0 {name=l107 lab=vss}
T {tap 12 to 13, 324.4 ohm with head} 1620 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 550 0 0 {name=R20 L=4.65 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 520 0 0 {name=l108 lab=tap13}
C {lab_pin.sym} 1600 580 0 0 {name=l109 lab=tap14}
C {lab_pin.sym} 1580 550 0 0 {name=l110 lab=vss}
T {tap 13 to 14, 336.4 ohm with head} 1620 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 650 0 0 {name=R21 L=4.87 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 620 0 0 {name=l111 lab=tap14}
C {lab_pin.sym} 1600 680 0 0 {name=l112 lab=tap15}
C {lab_pin.sym} 1580 650 0 0 {name=l113 lab=vss}
T {tap 14 to 15, 348.8 ohm with head} 1620 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 750 0 0 {name=R22 L=5.09 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 720 0 0 {name=l114 lab=tap15}
C {lab_pin.sym} 1600 780 0 0 {name=l115 lab=tap16}
C {lab_pin.sym} 1580 750 0 0 {name=l116 lab=vss}
T {tap 15 to 16, 361.7 ohm with head} 1620 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 -1150 0 0 {name=R23 L=5.33 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -1180 0 0 {name=l117 lab=tap16}
C {lab_pin.sym} 2100 -1120 0 0 {name=l118 lab=tap17}
C {lab_pin.sym} 2080 -1150 0 0 {name=l119 lab=vss}
T {tap 16 to 17, 375.1 ohm with head} 2120 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 -1050 0 0 {name=R24 L=5.57 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -1080 0 0 {name=l120 lab=tap17}
C {lab_pin.sym} 2100 -1020 0 0 {name=l121 lab=tap18}
C {lab_pin.sym} 2080 -1050 0 0 {name=l122 lab=vss}
T {tap 17 to 18, 389.0 ohm with head} 2120 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 -950 0 0 {name=R25 L=5.83 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -980 0 0 {name=l123 lab=tap18}
C {lab_pin.sym} 2100 -920 0 0 {name=l124 lab=tap19}
C {lab_pin.sym} 2080 -950 0 0 {name=l125 lab=vss}
T {tap 18 to 19, 403.4 ohm with head} 2120 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 -850 0 0 {name=R26 L=6.09 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -880 0 0 {name=l126 lab=tap19}
C {lab_pin.sym} 2100 -820 0 0 {name=l127 lab=tap20}
C {lab_pin.sym} 2080 -850 0 0 {name=l128 lab=vss}
T {tap 19 to 20, 418.3 ohm with head} 2120 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 -750 0 0 {name=R27 L=6.36 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -780 0 0 {name=l129 lab=tap20}
C {lab_pin.sym} 2100 -720 0 0 {name=l130 lab=tap21}
C {lab_pin.sym} 2080 -750 0 0 {name=l131 lab=vss}
T {tap 20 to 21, 433.8 ohm with head} 2120 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 -650 0 0 {name=R28 L=6.65 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -680 0 0 {name=l132 lab=tap21}
C {lab_pin.sym} 2100 -620 0 0 {name=l133 lab=tap22}
C {lab_pin.sym} 2080 -650 0 0 {name=l134 lab=vss}
T {tap 21 to 22, 449.8 ohm with head} 2120 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 -550 0 0 {name=R29 L=6.94 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -580 0 0 {name=l135 lab=tap22}
C {lab_pin.sym} 2100 -520 0 0 {name=l136 lab=tap23}
C {lab_pin.sym} 2080 -550 0 0 {name=l137 lab=vss}
T {tap 22 to 23, 466.5 ohm with head} 2120 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 -450 0 0 {name=R30 L=7.25 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -480 0 0 {name=l138 lab=tap23}
C {lab_pin.sym} 2100 -420 0 0 {name=l139 lab=tap24}
C {lab_pin.sym} 2080 -450 0 0 {name=l140 lab=vss}
T {tap 23 to 24, 483.7 ohm with head} 2120 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 -350 0 0 {name=R31 L=7.56 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -380 0 0 {name=l141 lab=tap24}
C {lab_pin.sym} 2100 -320 0 0 {name=l142 lab=tap25}
C {lab_pin.sym} 2080 -350 0 0 {name=l143 lab=vss}
T {tap 24 to 25, 501.6 ohm with head} 2120 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 -250 0 0 {name=R32 L=7.89 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -280 0 0 {name=l144 lab=tap25}
C {lab_pin.sym} 2100 -220 0 0 {name=l145 lab=tap26}
C {lab_pin.sym} 2080 -250 0 0 {name=l146 lab=vss}
T {tap 25 to 26, 520.2 ohm with head} 2120 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 -150 0 0 {name=R33 L=8.23 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -180 0 0 {name=l147 lab=tap26}
C {lab_pin.sym} 2100 -120 0 0 {name=l148 lab=tap27}
C {lab_pin.sym} 2080 -150 0 0 {name=l149 lab=vss}
T {tap 26 to 27, 539.5 ohm with head} 2120 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 -50 0 0 {name=R34 L=8.58 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -80 0 0 {name=l150 lab=tap27}
C {lab_pin.sym} 2100 -20 0 0 {name=l151 lab=tap28}
C {lab_pin.sym} 2080 -50 0 0 {name=l152 lab=vss}
T {tap 27 to 28, 559.4 ohm with head} 2120 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 50 0 0 {name=R35 L=8.94 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 20 0 0 {name=l153 lab=tap28}
C {lab_pin.sym} 2100 80 0 0 {name=l154 lab=tap29}
C {lab_pin.sym} 2080 50 0 0 {name=l155 lab=vss}
T {tap 28 to 29, 580.1 ohm with head} 2120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 150 0 0 {name=R36 L=9.32 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 120 0 0 {name=l156 lab=tap29}
C {lab_pin.sym} 2100 180 0 0 {name=l157 lab=tap30}
C {lab_pin.sym} 2080 150 0 0 {name=l158 lab=vss}
T {tap 29 to 30, 601.6 ohm with head} 2120 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 250 0 0 {name=R37 L=9.72 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 220 0 0 {name=l159 lab=tap30}
C {lab_pin.sym} 2100 280 0 0 {name=l160 lab=tap31}
C {lab_pin.sym} 2080 250 0 0 {name=l161 lab=vss}
T {tap 30 to 31, 623.8 ohm with head} 2120 240 0 0 0.2 0.2 {}
T {tap selection tree, code0 nearest the taps} 2800 -1300 0 0 0.3 0.3 {}
C {tunestr_tg.sym} 3000 -1150 0 0 {name=x7}
C {lab_pin.sym} 2940 -1150 0 0 {name=l162 lab=tap0}
C {lab_pin.sym} 3060 -1150 0 0 {name=l163 lab=sel1_0}
C {lab_pin.sym} 2980 -1210 0 0 {name=l164 lab=code0_b}
C {lab_pin.sym} 3020 -1210 0 0 {name=l165 lab=code0}
C {lab_pin.sym} 2980 -1090 0 0 {name=l166 lab=vddl}
C {lab_pin.sym} 3020 -1090 0 0 {name=l167 lab=vss}
C {tunestr_tg.sym} 3000 -950 0 0 {name=x8}
C {lab_pin.sym} 2940 -950 0 0 {name=l168 lab=tap1}
C {lab_pin.sym} 3060 -950 0 0 {name=l169 lab=sel1_0}
C {lab_pin.sym} 2980 -1010 0 0 {name=l170 lab=code0}
C {lab_pin.sym} 3020 -1010 0 0 {name=l171 lab=code0_b}
C {lab_pin.sym} 2980 -890 0 0 {name=l172 lab=vddl}
C {lab_pin.sym} 3020 -890 0 0 {name=l173 lab=vss}
C {tunestr_tg.sym} 3000 -750 0 0 {name=x9}
C {lab_pin.sym} 2940 -750 0 0 {name=l174 lab=tap2}
C {lab_pin.sym} 3060 -750 0 0 {name=l175 lab=sel1_1}
C {lab_pin.sym} 2980 -810 0 0 {name=l176 lab=code0_b}
C {lab_pin.sym} 3020 -810 0 0 {name=l177 lab=code0}
C {lab_pin.sym} 2980 -690 0 0 {name=l178 lab=vddl}
C {lab_pin.sym} 3020 -690 0 0 {name=l179 lab=vss}
C {tunestr_tg.sym} 3000 -550 0 0 {name=x10}
C {lab_pin.sym} 2940 -550 0 0 {name=l180 lab=tap3}
C {lab_pin.sym} 3060 -550 0 0 {name=l181 lab=sel1_1}
C {lab_pin.sym} 2980 -610 0 0 {name=l182 lab=code0}
C {lab_pin.sym} 3020 -610 0 0 {name=l183 lab=code0_b}
C {lab_pin.sym} 2980 -490 0 0 {name=l184 lab=vddl}
C {lab_pin.sym} 3020 -490 0 0 {name=l185 lab=vss}
C {tunestr_tg.sym} 3000 -350 0 0 {name=x11}
C {lab_pin.sym} 2940 -350 0 0 {name=l186 lab=tap4}
C {lab_pin.sym} 3060 -350 0 0 {name=l187 lab=sel1_2}
C {lab_pin.sym} 2980 -410 0 0 {name=l188 lab=code0_b}
C {lab_pin.sym} 3020 -410 0 0 {name=l189 lab=code0}
C {lab_pin.sym} 2980 -290 0 0 {name=l190 lab=vddl}
C {lab_pin.sym} 3020 -290 0 0 {name=l191 lab=vss}
C {tunestr_tg.sym} 3000 -150 0 0 {name=x12}
C {lab_pin.sym} 2940 -150 0 0 {name=l192 lab=tap5}
C {lab_pin.sym} 3060 -150 0 0 {name=l193 lab=sel1_2}
C {lab_pin.sym} 2980 -210 0 0 {name=l194 lab=code0}
C {lab_pin.sym} 3020 -210 0 0 {name=l195 lab=code0_b}
C {lab_pin.sym} 2980 -90 0 0 {name=l196 lab=vddl}
C {lab_pin.sym} 3020 -90 0 0 {name=l197 lab=vss}
C {tunestr_tg.sym} 3000 50 0 0 {name=x13}
C {lab_pin.sym} 2940 50 0 0 {name=l198 lab=tap6}
C {lab_pin.sym} 3060 50 0 0 {name=l199 lab=sel1_3}
C {lab_pin.sym} 2980 -10 0 0 {name=l200 lab=code0_b}
C {lab_pin.sym} 3020 -10 0 0 {name=l201 lab=code0}
C {lab_pin.sym} 2980 110 0 0 {name=l202 lab=vddl}
C {lab_pin.sym} 3020 110 0 0 {name=l203 lab=vss}
C {tunestr_tg.sym} 3000 250 0 0 {name=x14}
C {lab_pin.sym} 2940 250 0 0 {name=l204 lab=tap7}
C {lab_pin.sym} 3060 250 0 0 {name=l205 lab=sel1_3}
C {lab_pin.sym} 2980 190 0 0 {name=l206 lab=code0}
C {lab_pin.sym} 3020 190 0 0 {name=l207 lab=code0_b}
C {lab_pin.sym} 2980 310 0 0 {name=l208 lab=vddl}
C {lab_pin.sym} 3020 310 0 0 {name=l209 lab=vss}
C {tunestr_tg.sym} 3000 450 0 0 {name=x15}
C {lab_pin.sym} 2940 450 0 0 {name=l210 lab=tap8}
C {lab_pin.sym} 3060 450 0 0 {name=l211 lab=sel1_4}
C {lab_pin.sym} 2980 390 0 0 {name=l212 lab=code0_b}
C {lab_pin.sym} 3020 390 0 0 {name=l213 lab=code0}
C {lab_pin.sym} 2980 510 0 0 {name=l214 lab=vddl}
C {lab_pin.sym} 3020 510 0 0 {name=l215 lab=vss}
C {tunestr_tg.sym} 3000 650 0 0 {name=x16}
C {lab_pin.sym} 2940 650 0 0 {name=l216 lab=tap9}
C {lab_pin.sym} 3060 650 0 0 {name=l217 lab=sel1_4}
C {lab_pin.sym} 2980 590 0 0 {name=l218 lab=code0}
C {lab_pin.sym} 3020 590 0 0 {name=l219 lab=code0_b}
C {lab_pin.sym} 2980 710 0 0 {name=l220 lab=vddl}
C {lab_pin.sym} 3020 710 0 0 {name=l221 lab=vss}
C {tunestr_tg.sym} 3000 850 0 0 {name=x17}
C {lab_pin.sym} 2940 850 0 0 {name=l222 lab=tap10}
C {lab_pin.sym} 3060 850 0 0 {name=l223 lab=sel1_5}
C {lab_pin.sym} 2980 790 0 0 {name=l224 lab=code0_b}
C {lab_pin.sym} 3020 790 0 0 {name=l225 lab=code0}
C {lab_pin.sym} 2980 910 0 0 {name=l226 lab=vddl}
C {lab_pin.sym} 3020 910 0 0 {name=l227 lab=vss}
C {tunestr_tg.sym} 3000 1050 0 0 {name=x18}
C {lab_pin.sym} 2940 1050 0 0 {name=l228 lab=tap11}
C {lab_pin.sym} 3060 1050 0 0 {name=l229 lab=sel1_5}
C {lab_pin.sym} 2980 990 0 0 {name=l230 lab=code0}
C {lab_pin.sym} 3020 990 0 0 {name=l231 lab=code0_b}
C {lab_pin.sym} 2980 1110 0 0 {name=l232 lab=vddl}
C {lab_pin.sym} 3020 1110 0 0 {name=l233 lab=vss}
C {tunestr_tg.sym} 3000 1250 0 0 {name=x19}
C {lab_pin.sym} 2940 1250 0 0 {name=l234 lab=tap12}
C {lab_pin.sym} 3060 1250 0 0 {name=l235 lab=sel1_6}
C {lab_pin.sym} 2980 1190 0 0 {name=l236 lab=code0_b}
C {lab_pin.sym} 3020 1190 0 0 {name=l237 lab=code0}
C {lab_pin.sym} 2980 1310 0 0 {name=l238 lab=vddl}
C {lab_pin.sym} 3020 1310 0 0 {name=l239 lab=vss}
C {tunestr_tg.sym} 3000 1450 0 0 {name=x20}
C {lab_pin.sym} 2940 1450 0 0 {name=l240 lab=tap13}
C {lab_pin.sym} 3060 1450 0 0 {name=l241 lab=sel1_6}
C {lab_pin.sym} 2980 1390 0 0 {name=l242 lab=code0}
C {lab_pin.sym} 3020 1390 0 0 {name=l243 lab=code0_b}
C {lab_pin.sym} 2980 1510 0 0 {name=l244 lab=vddl}
C {lab_pin.sym} 3020 1510 0 0 {name=l245 lab=vss}
C {tunestr_tg.sym} 3000 1650 0 0 {name=x21}
C {lab_pin.sym} 2940 1650 0 0 {name=l246 lab=tap14}
C {lab_pin.sym} 3060 1650 0 0 {name=l247 lab=sel1_7}
C {lab_pin.sym} 2980 1590 0 0 {name=l248 lab=code0_b}
C {lab_pin.sym} 3020 1590 0 0 {name=l249 lab=code0}
C {lab_pin.sym} 2980 1710 0 0 {name=l250 lab=vddl}
C {lab_pin.sym} 3020 1710 0 0 {name=l251 lab=vss}
C {tunestr_tg.sym} 3000 1850 0 0 {name=x22}
C {lab_pin.sym} 2940 1850 0 0 {name=l252 lab=tap15}
C {lab_pin.sym} 3060 1850 0 0 {name=l253 lab=sel1_7}
C {lab_pin.sym} 2980 1790 0 0 {name=l254 lab=code0}
C {lab_pin.sym} 3020 1790 0 0 {name=l255 lab=code0_b}
C {lab_pin.sym} 2980 1910 0 0 {name=l256 lab=vddl}
C {lab_pin.sym} 3020 1910 0 0 {name=l257 lab=vss}
C {tunestr_tg.sym} 3000 2050 0 0 {name=x23}
C {lab_pin.sym} 2940 2050 0 0 {name=l258 lab=tap16}
C {lab_pin.sym} 3060 2050 0 0 {name=l259 lab=sel1_8}
C {lab_pin.sym} 2980 1990 0 0 {name=l260 lab=code0_b}
C {lab_pin.sym} 3020 1990 0 0 {name=l261 lab=code0}
C {lab_pin.sym} 2980 2110 0 0 {name=l262 lab=vddl}
C {lab_pin.sym} 3020 2110 0 0 {name=l263 lab=vss}
C {tunestr_tg.sym} 3000 2250 0 0 {name=x24}
C {lab_pin.sym} 2940 2250 0 0 {name=l264 lab=tap17}
C {lab_pin.sym} 3060 2250 0 0 {name=l265 lab=sel1_8}
C {lab_pin.sym} 2980 2190 0 0 {name=l266 lab=code0}
C {lab_pin.sym} 3020 2190 0 0 {name=l267 lab=code0_b}
C {lab_pin.sym} 2980 2310 0 0 {name=l268 lab=vddl}
C {lab_pin.sym} 3020 2310 0 0 {name=l269 lab=vss}
C {tunestr_tg.sym} 3000 2450 0 0 {name=x25}
C {lab_pin.sym} 2940 2450 0 0 {name=l270 lab=tap18}
C {lab_pin.sym} 3060 2450 0 0 {name=l271 lab=sel1_9}
C {lab_pin.sym} 2980 2390 0 0 {name=l272 lab=code0_b}
C {lab_pin.sym} 3020 2390 0 0 {name=l273 lab=code0}
C {lab_pin.sym} 2980 2510 0 0 {name=l274 lab=vddl}
C {lab_pin.sym} 3020 2510 0 0 {name=l275 lab=vss}
C {tunestr_tg.sym} 3000 2650 0 0 {name=x26}
C {lab_pin.sym} 2940 2650 0 0 {name=l276 lab=tap19}
C {lab_pin.sym} 3060 2650 0 0 {name=l277 lab=sel1_9}
C {lab_pin.sym} 2980 2590 0 0 {name=l278 lab=code0}
C {lab_pin.sym} 3020 2590 0 0 {name=l279 lab=code0_b}
C {lab_pin.sym} 2980 2710 0 0 {name=l280 lab=vddl}
C {lab_pin.sym} 3020 2710 0 0 {name=l281 lab=vss}
C {tunestr_tg.sym} 3000 2850 0 0 {name=x27}
C {lab_pin.sym} 2940 2850 0 0 {name=l282 lab=tap20}
C {lab_pin.sym} 3060 2850 0 0 {name=l283 lab=sel1_10}
C {lab_pin.sym} 2980 2790 0 0 {name=l284 lab=code0_b}
C {lab_pin.sym} 3020 2790 0 0 {name=l285 lab=code0}
C {lab_pin.sym} 2980 2910 0 0 {name=l286 lab=vddl}
C {lab_pin.sym} 3020 2910 0 0 {name=l287 lab=vss}
C {tunestr_tg.sym} 3000 3050 0 0 {name=x28}
C {lab_pin.sym} 2940 3050 0 0 {name=l288 lab=tap21}
C {lab_pin.sym} 3060 3050 0 0 {name=l289 lab=sel1_10}
C {lab_pin.sym} 2980 2990 0 0 {name=l290 lab=code0}
C {lab_pin.sym} 3020 2990 0 0 {name=l291 lab=code0_b}
C {lab_pin.sym} 2980 3110 0 0 {name=l292 lab=vddl}
C {lab_pin.sym} 3020 3110 0 0 {name=l293 lab=vss}
C {tunestr_tg.sym} 3000 3250 0 0 {name=x29}
C {lab_pin.sym} 2940 3250 0 0 {name=l294 lab=tap22}
C {lab_pin.sym} 3060 3250 0 0 {name=l295 lab=sel1_11}
C {lab_pin.sym} 2980 3190 0 0 {name=l296 lab=code0_b}
C {lab_pin.sym} 3020 3190 0 0 {name=l297 lab=code0}
C {lab_pin.sym} 2980 3310 0 0 {name=l298 lab=vddl}
C {lab_pin.sym} 3020 3310 0 0 {name=l299 lab=vss}
C {tunestr_tg.sym} 3000 3450 0 0 {name=x30}
C {lab_pin.sym} 2940 3450 0 0 {name=l300 lab=tap23}
C {lab_pin.sym} 3060 3450 0 0 {name=l301 lab=sel1_11}
C {lab_pin.sym} 2980 3390 0 0 {name=l302 lab=code0}
C {lab_pin.sym} 3020 3390 0 0 {name=l303 lab=code0_b}
C {lab_pin.sym} 2980 3510 0 0 {name=l304 lab=vddl}
C {lab_pin.sym} 3020 3510 0 0 {name=l305 lab=vss}
C {tunestr_tg.sym} 3000 3650 0 0 {name=x31}
C {lab_pin.sym} 2940 3650 0 0 {name=l306 lab=tap24}
C {lab_pin.sym} 3060 3650 0 0 {name=l307 lab=sel1_12}
C {lab_pin.sym} 2980 3590 0 0 {name=l308 lab=code0_b}
C {lab_pin.sym} 3020 3590 0 0 {name=l309 lab=code0}
C {lab_pin.sym} 2980 3710 0 0 {name=l310 lab=vddl}
C {lab_pin.sym} 3020 3710 0 0 {name=l311 lab=vss}
C {tunestr_tg.sym} 3000 3850 0 0 {name=x32}
C {lab_pin.sym} 2940 3850 0 0 {name=l312 lab=tap25}
C {lab_pin.sym} 3060 3850 0 0 {name=l313 lab=sel1_12}
C {lab_pin.sym} 2980 3790 0 0 {name=l314 lab=code0}
C {lab_pin.sym} 3020 3790 0 0 {name=l315 lab=code0_b}
C {lab_pin.sym} 2980 3910 0 0 {name=l316 lab=vddl}
C {lab_pin.sym} 3020 3910 0 0 {name=l317 lab=vss}
C {tunestr_tg.sym} 3000 4050 0 0 {name=x33}
C {lab_pin.sym} 2940 4050 0 0 {name=l318 lab=tap26}
C {lab_pin.sym} 3060 4050 0 0 {name=l319 lab=sel1_13}
C {lab_pin.sym} 2980 3990 0 0 {name=l320 lab=code0_b}
C {lab_pin.sym} 3020 3990 0 0 {name=l321 lab=code0}
C {lab_pin.sym} 2980 4110 0 0 {name=l322 lab=vddl}
C {lab_pin.sym} 3020 4110 0 0 {name=l323 lab=vss}
C {tunestr_tg.sym} 3000 4250 0 0 {name=x34}
C {lab_pin.sym} 2940 4250 0 0 {name=l324 lab=tap27}
C {lab_pin.sym} 3060 4250 0 0 {name=l325 lab=sel1_13}
C {lab_pin.sym} 2980 4190 0 0 {name=l326 lab=code0}
C {lab_pin.sym} 3020 4190 0 0 {name=l327 lab=code0_b}
C {lab_pin.sym} 2980 4310 0 0 {name=l328 lab=vddl}
C {lab_pin.sym} 3020 4310 0 0 {name=l329 lab=vss}
C {tunestr_tg.sym} 3000 4450 0 0 {name=x35}
C {lab_pin.sym} 2940 4450 0 0 {name=l330 lab=tap28}
C {lab_pin.sym} 3060 4450 0 0 {name=l331 lab=sel1_14}
C {lab_pin.sym} 2980 4390 0 0 {name=l332 lab=code0_b}
C {lab_pin.sym} 3020 4390 0 0 {name=l333 lab=code0}
C {lab_pin.sym} 2980 4510 0 0 {name=l334 lab=vddl}
C {lab_pin.sym} 3020 4510 0 0 {name=l335 lab=vss}
C {tunestr_tg.sym} 3000 4650 0 0 {name=x36}
C {lab_pin.sym} 2940 4650 0 0 {name=l336 lab=tap29}
C {lab_pin.sym} 3060 4650 0 0 {name=l337 lab=sel1_14}
C {lab_pin.sym} 2980 4590 0 0 {name=l338 lab=code0}
C {lab_pin.sym} 3020 4590 0 0 {name=l339 lab=code0_b}
C {lab_pin.sym} 2980 4710 0 0 {name=l340 lab=vddl}
C {lab_pin.sym} 3020 4710 0 0 {name=l341 lab=vss}
C {tunestr_tg.sym} 3000 4850 0 0 {name=x37}
C {lab_pin.sym} 2940 4850 0 0 {name=l342 lab=tap30}
C {lab_pin.sym} 3060 4850 0 0 {name=l343 lab=sel1_15}
C {lab_pin.sym} 2980 4790 0 0 {name=l344 lab=code0_b}
C {lab_pin.sym} 3020 4790 0 0 {name=l345 lab=code0}
C {lab_pin.sym} 2980 4910 0 0 {name=l346 lab=vddl}
C {lab_pin.sym} 3020 4910 0 0 {name=l347 lab=vss}
C {tunestr_tg.sym} 3000 5050 0 0 {name=x38}
C {lab_pin.sym} 2940 5050 0 0 {name=l348 lab=tap31}
C {lab_pin.sym} 3060 5050 0 0 {name=l349 lab=sel1_15}
C {lab_pin.sym} 2980 4990 0 0 {name=l350 lab=code0}
C {lab_pin.sym} 3020 4990 0 0 {name=l351 lab=code0_b}
C {lab_pin.sym} 2980 5110 0 0 {name=l352 lab=vddl}
C {lab_pin.sym} 3020 5110 0 0 {name=l353 lab=vss}
C {tunestr_tg.sym} 3300 -1150 0 0 {name=x39}
C {lab_pin.sym} 3240 -1150 0 0 {name=l354 lab=sel1_0}
C {lab_pin.sym} 3360 -1150 0 0 {name=l355 lab=sel2_0}
C {lab_pin.sym} 3280 -1210 0 0 {name=l356 lab=code1_b}
C {lab_pin.sym} 3320 -1210 0 0 {name=l357 lab=code1}
C {lab_pin.sym} 3280 -1090 0 0 {name=l358 lab=vddl}
C {lab_pin.sym} 3320 -1090 0 0 {name=l359 lab=vss}
C {tunestr_tg.sym} 3300 -950 0 0 {name=x40}
C {lab_pin.sym} 3240 -950 0 0 {name=l360 lab=sel1_1}
C {lab_pin.sym} 3360 -950 0 0 {name=l361 lab=sel2_0}
C {lab_pin.sym} 3280 -1010 0 0 {name=l362 lab=code1}
C {lab_pin.sym} 3320 -1010 0 0 {name=l363 lab=code1_b}
C {lab_pin.sym} 3280 -890 0 0 {name=l364 lab=vddl}
C {lab_pin.sym} 3320 -890 0 0 {name=l365 lab=vss}
C {tunestr_tg.sym} 3300 -750 0 0 {name=x41}
C {lab_pin.sym} 3240 -750 0 0 {name=l366 lab=sel1_2}
C {lab_pin.sym} 3360 -750 0 0 {name=l367 lab=sel2_1}
C {lab_pin.sym} 3280 -810 0 0 {name=l368 lab=code1_b}
C {lab_pin.sym} 3320 -810 0 0 {name=l369 lab=code1}
C {lab_pin.sym} 3280 -690 0 0 {name=l370 lab=vddl}
C {lab_pin.sym} 3320 -690 0 0 {name=l371 lab=vss}
C {tunestr_tg.sym} 3300 -550 0 0 {name=x42}
C {lab_pin.sym} 3240 -550 0 0 {name=l372 lab=sel1_3}
C {lab_pin.sym} 3360 -550 0 0 {name=l373 lab=sel2_1}
C {lab_pin.sym} 3280 -610 0 0 {name=l374 lab=code1}
C {lab_pin.sym} 3320 -610 0 0 {name=l375 lab=code1_b}
C {lab_pin.sym} 3280 -490 0 0 {name=l376 lab=vddl}
C {lab_pin.sym} 3320 -490 0 0 {name=l377 lab=vss}
C {tunestr_tg.sym} 3300 -350 0 0 {name=x43}
C {lab_pin.sym} 3240 -350 0 0 {name=l378 lab=sel1_4}
C {lab_pin.sym} 3360 -350 0 0 {name=l379 lab=sel2_2}
C {lab_pin.sym} 3280 -410 0 0 {name=l380 lab=code1_b}
C {lab_pin.sym} 3320 -410 0 0 {name=l381 lab=code1}
C {lab_pin.sym} 3280 -290 0 0 {name=l382 lab=vddl}
C {lab_pin.sym} 3320 -290 0 0 {name=l383 lab=vss}
C {tunestr_tg.sym} 3300 -150 0 0 {name=x44}
C {lab_pin.sym} 3240 -150 0 0 {name=l384 lab=sel1_5}
C {lab_pin.sym} 3360 -150 0 0 {name=l385 lab=sel2_2}
C {lab_pin.sym} 3280 -210 0 0 {name=l386 lab=code1}
C {lab_pin.sym} 3320 -210 0 0 {name=l387 lab=code1_b}
C {lab_pin.sym} 3280 -90 0 0 {name=l388 lab=vddl}
C {lab_pin.sym} 3320 -90 0 0 {name=l389 lab=vss}
C {tunestr_tg.sym} 3300 50 0 0 {name=x45}
C {lab_pin.sym} 3240 50 0 0 {name=l390 lab=sel1_6}
C {lab_pin.sym} 3360 50 0 0 {name=l391 lab=sel2_3}
C {lab_pin.sym} 3280 -10 0 0 {name=l392 lab=code1_b}
C {lab_pin.sym} 3320 -10 0 0 {name=l393 lab=code1}
C {lab_pin.sym} 3280 110 0 0 {name=l394 lab=vddl}
C {lab_pin.sym} 3320 110 0 0 {name=l395 lab=vss}
C {tunestr_tg.sym} 3300 250 0 0 {name=x46}
C {lab_pin.sym} 3240 250 0 0 {name=l396 lab=sel1_7}
C {lab_pin.sym} 3360 250 0 0 {name=l397 lab=sel2_3}
C {lab_pin.sym} 3280 190 0 0 {name=l398 lab=code1}
C {lab_pin.sym} 3320 190 0 0 {name=l399 lab=code1_b}
C {lab_pin.sym} 3280 310 0 0 {name=l400 lab=vddl}
C {lab_pin.sym} 3320 310 0 0 {name=l401 lab=vss}
C {tunestr_tg.sym} 3300 450 0 0 {name=x47}
C {lab_pin.sym} 3240 450 0 0 {name=l402 lab=sel1_8}
C {lab_pin.sym} 3360 450 0 0 {name=l403 lab=sel2_4}
C {lab_pin.sym} 3280 390 0 0 {name=l404 lab=code1_b}
C {lab_pin.sym} 3320 390 0 0 {name=l405 lab=code1}
C {lab_pin.sym} 3280 510 0 0 {name=l406 lab=vddl}
C {lab_pin.sym} 3320 510 0 0 {name=l407 lab=vss}
C {tunestr_tg.sym} 3300 650 0 0 {name=x48}
C {lab_pin.sym} 3240 650 0 0 {name=l408 lab=sel1_9}
C {lab_pin.sym} 3360 650 0 0 {name=l409 lab=sel2_4}
C {lab_pin.sym} 3280 590 0 0 {name=l410 lab=code1}
C {lab_pin.sym} 3320 590 0 0 {name=l411 lab=code1_b}
C {lab_pin.sym} 3280 710 0 0 {name=l412 lab=vddl}
C {lab_pin.sym} 3320 710 0 0 {name=l413 lab=vss}
C {tunestr_tg.sym} 3300 850 0 0 {name=x49}
C {lab_pin.sym} 3240 850 0 0 {name=l414 lab=sel1_10}
C {lab_pin.sym} 3360 850 0 0 {name=l415 lab=sel2_5}
C {lab_pin.sym} 3280 790 0 0 {name=l416 lab=code1_b}
C {lab_pin.sym} 3320 790 0 0 {name=l417 lab=code1}
C {lab_pin.sym} 3280 910 0 0 {name=l418 lab=vddl}
C {lab_pin.sym} 3320 910 0 0 {name=l419 lab=vss}
C {tunestr_tg.sym} 3300 1050 0 0 {name=x50}
C {lab_pin.sym} 3240 1050 0 0 {name=l420 lab=sel1_11}
C {lab_pin.sym} 3360 1050 0 0 {name=l421 lab=sel2_5}
C {lab_pin.sym} 3280 990 0 0 {name=l422 lab=code1}
C {lab_pin.sym} 3320 990 0 0 {name=l423 lab=code1_b}
C {lab_pin.sym} 3280 1110 0 0 {name=l424 lab=vddl}
C {lab_pin.sym} 3320 1110 0 0 {name=l425 lab=vss}
C {tunestr_tg.sym} 3300 1250 0 0 {name=x51}
C {lab_pin.sym} 3240 1250 0 0 {name=l426 lab=sel1_12}
C {lab_pin.sym} 3360 1250 0 0 {name=l427 lab=sel2_6}
C {lab_pin.sym} 3280 1190 0 0 {name=l428 lab=code1_b}
C {lab_pin.sym} 3320 1190 0 0 {name=l429 lab=code1}
C {lab_pin.sym} 3280 1310 0 0 {name=l430 lab=vddl}
C {lab_pin.sym} 3320 1310 0 0 {name=l431 lab=vss}
C {tunestr_tg.sym} 3300 1450 0 0 {name=x52}
C {lab_pin.sym} 3240 1450 0 0 {name=l432 lab=sel1_13}
C {lab_pin.sym} 3360 1450 0 0 {name=l433 lab=sel2_6}
C {lab_pin.sym} 3280 1390 0 0 {name=l434 lab=code1}
C {lab_pin.sym} 3320 1390 0 0 {name=l435 lab=code1_b}
C {lab_pin.sym} 3280 1510 0 0 {name=l436 lab=vddl}
C {lab_pin.sym} 3320 1510 0 0 {name=l437 lab=vss}
C {tunestr_tg.sym} 3300 1650 0 0 {name=x53}
C {lab_pin.sym} 3240 1650 0 0 {name=l438 lab=sel1_14}
C {lab_pin.sym} 3360 1650 0 0 {name=l439 lab=sel2_7}
C {lab_pin.sym} 3280 1590 0 0 {name=l440 lab=code1_b}
C {lab_pin.sym} 3320 1590 0 0 {name=l441 lab=code1}
C {lab_pin.sym} 3280 1710 0 0 {name=l442 lab=vddl}
C {lab_pin.sym} 3320 1710 0 0 {name=l443 lab=vss}
C {tunestr_tg.sym} 3300 1850 0 0 {name=x54}
C {lab_pin.sym} 3240 1850 0 0 {name=l444 lab=sel1_15}
C {lab_pin.sym} 3360 1850 0 0 {name=l445 lab=sel2_7}
C {lab_pin.sym} 3280 1790 0 0 {name=l446 lab=code1}
C {lab_pin.sym} 3320 1790 0 0 {name=l447 lab=code1_b}
C {lab_pin.sym} 3280 1910 0 0 {name=l448 lab=vddl}
C {lab_pin.sym} 3320 1910 0 0 {name=l449 lab=vss}
C {tunestr_tg.sym} 3600 -1150 0 0 {name=x55}
C {lab_pin.sym} 3540 -1150 0 0 {name=l450 lab=sel2_0}
C {lab_pin.sym} 3660 -1150 0 0 {name=l451 lab=sel3_0}
C {lab_pin.sym} 3580 -1210 0 0 {name=l452 lab=code2_b}
C {lab_pin.sym} 3620 -1210 0 0 {name=l453 lab=code2}
C {lab_pin.sym} 3580 -1090 0 0 {name=l454 lab=vddl}
C {lab_pin.sym} 3620 -1090 0 0 {name=l455 lab=vss}
C {tunestr_tg.sym} 3600 -950 0 0 {name=x56}
C {lab_pin.sym} 3540 -950 0 0 {name=l456 lab=sel2_1}
C {lab_pin.sym} 3660 -950 0 0 {name=l457 lab=sel3_0}
C {lab_pin.sym} 3580 -1010 0 0 {name=l458 lab=code2}
C {lab_pin.sym} 3620 -1010 0 0 {name=l459 lab=code2_b}
C {lab_pin.sym} 3580 -890 0 0 {name=l460 lab=vddl}
C {lab_pin.sym} 3620 -890 0 0 {name=l461 lab=vss}
C {tunestr_tg.sym} 3600 -750 0 0 {name=x57}
C {lab_pin.sym} 3540 -750 0 0 {name=l462 lab=sel2_2}
C {lab_pin.sym} 3660 -750 0 0 {name=l463 lab=sel3_1}
C {lab_pin.sym} 3580 -810 0 0 {name=l464 lab=code2_b}
C {lab_pin.sym} 3620 -810 0 0 {name=l465 lab=code2}
C {lab_pin.sym} 3580 -690 0 0 {name=l466 lab=vddl}
C {lab_pin.sym} 3620 -690 0 0 {name=l467 lab=vss}
C {tunestr_tg.sym} 3600 -550 0 0 {name=x58}
C {lab_pin.sym} 3540 -550 0 0 {name=l468 lab=sel2_3}
C {lab_pin.sym} 3660 -550 0 0 {name=l469 lab=sel3_1}
C {lab_pin.sym} 3580 -610 0 0 {name=l470 lab=code2}
C {lab_pin.sym} 3620 -610 0 0 {name=l471 lab=code2_b}
C {lab_pin.sym} 3580 -490 0 0 {name=l472 lab=vddl}
C {lab_pin.sym} 3620 -490 0 0 {name=l473 lab=vss}
C {tunestr_tg.sym} 3600 -350 0 0 {name=x59}
C {lab_pin.sym} 3540 -350 0 0 {name=l474 lab=sel2_4}
C {lab_pin.sym} 3660 -350 0 0 {name=l475 lab=sel3_2}
C {lab_pin.sym} 3580 -410 0 0 {name=l476 lab=code2_b}
C {lab_pin.sym} 3620 -410 0 0 {name=l477 lab=code2}
C {lab_pin.sym} 3580 -290 0 0 {name=l478 lab=vddl}
C {lab_pin.sym} 3620 -290 0 0 {name=l479 lab=vss}
C {tunestr_tg.sym} 3600 -150 0 0 {name=x60}
C {lab_pin.sym} 3540 -150 0 0 {name=l480 lab=sel2_5}
C {lab_pin.sym} 3660 -150 0 0 {name=l481 lab=sel3_2}
C {lab_pin.sym} 3580 -210 0 0 {name=l482 lab=code2}
C {lab_pin.sym} 3620 -210 0 0 {name=l483 lab=code2_b}
C {lab_pin.sym} 3580 -90 0 0 {name=l484 lab=vddl}
C {lab_pin.sym} 3620 -90 0 0 {name=l485 lab=vss}
C {tunestr_tg.sym} 3600 50 0 0 {name=x61}
C {lab_pin.sym} 3540 50 0 0 {name=l486 lab=sel2_6}
C {lab_pin.sym} 3660 50 0 0 {name=l487 lab=sel3_3}
C {lab_pin.sym} 3580 -10 0 0 {name=l488 lab=code2_b}
C {lab_pin.sym} 3620 -10 0 0 {name=l489 lab=code2}
C {lab_pin.sym} 3580 110 0 0 {name=l490 lab=vddl}
C {lab_pin.sym} 3620 110 0 0 {name=l491 lab=vss}
C {tunestr_tg.sym} 3600 250 0 0 {name=x62}
C {lab_pin.sym} 3540 250 0 0 {name=l492 lab=sel2_7}
C {lab_pin.sym} 3660 250 0 0 {name=l493 lab=sel3_3}
C {lab_pin.sym} 3580 190 0 0 {name=l494 lab=code2}
C {lab_pin.sym} 3620 190 0 0 {name=l495 lab=code2_b}
C {lab_pin.sym} 3580 310 0 0 {name=l496 lab=vddl}
C {lab_pin.sym} 3620 310 0 0 {name=l497 lab=vss}
C {tunestr_tg.sym} 3900 -1150 0 0 {name=x63}
C {lab_pin.sym} 3840 -1150 0 0 {name=l498 lab=sel3_0}
C {lab_pin.sym} 3960 -1150 0 0 {name=l499 lab=sel4_0}
C {lab_pin.sym} 3880 -1210 0 0 {name=l500 lab=code3_b}
C {lab_pin.sym} 3920 -1210 0 0 {name=l501 lab=code3}
C {lab_pin.sym} 3880 -1090 0 0 {name=l502 lab=vddl}
C {lab_pin.sym} 3920 -1090 0 0 {name=l503 lab=vss}
C {tunestr_tg.sym} 3900 -950 0 0 {name=x64}
C {lab_pin.sym} 3840 -950 0 0 {name=l504 lab=sel3_1}
C {lab_pin.sym} 3960 -950 0 0 {name=l505 lab=sel4_0}
C {lab_pin.sym} 3880 -1010 0 0 {name=l506 lab=code3}
C {lab_pin.sym} 3920 -1010 0 0 {name=l507 lab=code3_b}
C {lab_pin.sym} 3880 -890 0 0 {name=l508 lab=vddl}
C {lab_pin.sym} 3920 -890 0 0 {name=l509 lab=vss}
C {tunestr_tg.sym} 3900 -750 0 0 {name=x65}
C {lab_pin.sym} 3840 -750 0 0 {name=l510 lab=sel3_2}
C {lab_pin.sym} 3960 -750 0 0 {name=l511 lab=sel4_1}
C {lab_pin.sym} 3880 -810 0 0 {name=l512 lab=code3_b}
C {lab_pin.sym} 3920 -810 0 0 {name=l513 lab=code3}
C {lab_pin.sym} 3880 -690 0 0 {name=l514 lab=vddl}
C {lab_pin.sym} 3920 -690 0 0 {name=l515 lab=vss}
C {tunestr_tg.sym} 3900 -550 0 0 {name=x66}
C {lab_pin.sym} 3840 -550 0 0 {name=l516 lab=sel3_3}
C {lab_pin.sym} 3960 -550 0 0 {name=l517 lab=sel4_1}
C {lab_pin.sym} 3880 -610 0 0 {name=l518 lab=code3}
C {lab_pin.sym} 3920 -610 0 0 {name=l519 lab=code3_b}
C {lab_pin.sym} 3880 -490 0 0 {name=l520 lab=vddl}
C {lab_pin.sym} 3920 -490 0 0 {name=l521 lab=vss}
C {tunestr_tg.sym} 4200 -1150 0 0 {name=x67}
C {lab_pin.sym} 4140 -1150 0 0 {name=l522 lab=sel4_0}
C {lab_pin.sym} 4260 -1150 0 0 {name=l523 lab=vreg}
C {lab_pin.sym} 4180 -1210 0 0 {name=l524 lab=code4_b}
C {lab_pin.sym} 4220 -1210 0 0 {name=l525 lab=code4}
C {lab_pin.sym} 4180 -1090 0 0 {name=l526 lab=vddl}
C {lab_pin.sym} 4220 -1090 0 0 {name=l527 lab=vss}
C {tunestr_tg.sym} 4200 -950 0 0 {name=x68}
C {lab_pin.sym} 4140 -950 0 0 {name=l528 lab=sel4_1}
C {lab_pin.sym} 4260 -950 0 0 {name=l529 lab=vreg}
C {lab_pin.sym} 4180 -1010 0 0 {name=l530 lab=code4}
C {lab_pin.sym} 4220 -1010 0 0 {name=l531 lab=code4_b}
C {lab_pin.sym} 4180 -890 0 0 {name=l532 lab=vddl}
C {lab_pin.sym} 4220 -890 0 0 {name=l533 lab=vss}
T {pfet wells on vddl so the taps see little body effect} 3000 -1250 0 0 0.2 0.2 {}
