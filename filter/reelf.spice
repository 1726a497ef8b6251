* REELF third-order elliptic gm-C low-pass filter, one channel

* Ladder: Rs, C1, L2 || C2, C3, RL (tclsh filter/ladder.tcl), mapped to ten bdota units.
* A bdota connected straight (outp to the node's p side) gives -g per half circuit;
* crossed outputs give +g. Units that drive one node share its MB gate line.
*   node 1:  C1 dV1/dt = 2g Vin - g V1 - 2g VL      gin (2, crossed), gs, read1 (2)
*   node L:  CL dVL/dt = g V1 - g V3                write1 (crossed), write3
*   node 3:  C3 dV3/dt = 2g VL - g V3               read3 (2, crossed), gl
* Capacitors per side: tclsh filter/ladder.tcl -g 127.17u -cin 302.6f -cout 311.4f -series nd -width 20 -fit RUNS,
* for the drawn unit's merged extraction. g, cin and cout are from benches/unit_op.sp at tt, VSD
* 0.102 V (code 16), run by hand on the extracted cell. RUNS are the integrator bench's logs at tt,
* ss_cold and ff_hot on the extraction; the fit gives a lag of 7.72 ns.

.subckt reelf inp inn outp outn code4 code3 code2 code1 code0 rng iref vdd vss

* bias and tuning
xbias iref rng vreg vcm ibn vcn ibreg ibcm vbp vcp vgls vgln istr vddl vdd vss bias
xtune code4 code3 code2 code1 code0 rng istr vddl vreg vcm vdd vss tunestr

* input transconductor, 2g
xgin1 inp inn n1n n1p vgmb1 vgi1 vreg vcm vgls vgln ibn vcn ibreg ibcm vbp vcp vddl vdd vss bdota
xgin2 inp inn n1n n1p vgmb1 vgi1 vreg vcm vgls vgln ibn vcn ibreg ibcm vbp vcp vddl vdd vss bdota

* source termination on node 1
xgs n1p n1n n1p n1n vgmb1 vgi1 vreg vcm vgls vgln ibn vcn ibreg ibcm vbp vcp vddl vdd vss bdota

* gyrator: writers into node L
xwrite1 n1p n1n nln nlp vgmbl vgil vreg vcm vgls vgln ibn vcn ibreg ibcm vbp vcp vddl vdd vss bdota
xwrite3 outp outn nlp nln vgmbl vgil vreg vcm vgls vgln ibn vcn ibreg ibcm vbp vcp vddl vdd vss bdota

* gyrator: readers of node L, two units each
xread1a nlp nln n1p n1n vgmb1 vgi1 vreg vcm vgls vgln ibn vcn ibreg ibcm vbp vcp vddl vdd vss bdota
xread1b nlp nln n1p n1n vgmb1 vgi1 vreg vcm vgls vgln ibn vcn ibreg ibcm vbp vcp vddl vdd vss bdota
xread3a nlp nln outn outp vgmb3 vgi3 vreg vcm vgls vgln ibn vcn ibreg ibcm vbp vcp vddl vdd vss bdota
xread3b nlp nln outn outp vgmb3 vgi3 vreg vcm vgls vgln ibn vcn ibreg ibcm vbp vcp vddl vdd vss bdota

* load termination on node 3
xgl outp outn outp outn vgmb3 vgi3 vreg vcm vgls vgln ibn vcn ibreg ibcm vbp vcp vddl vdd vss bdota

* integrating capacitors, bottom plate to vss, each with the series resistor whose lead
* cancels the units' lag. The resistors are n+ diffusion because its temperature coefficient
* cancels its own corner, so the lead follows the MIM alone, as the lag nearly does.
xc1p n1p z1p sky130_fd_pr__cap_mim_m3_1 w=132.29 l=132.29
xr1p z1p vss vss sky130_fd_pr__res_generic_nd w=20 l=38.95
xc1n n1n z1n sky130_fd_pr__cap_mim_m3_1 w=132.29 l=132.29
xr1n z1n vss vss sky130_fd_pr__res_generic_nd w=20 l=38.95
xclp nlp zlp sky130_fd_pr__cap_mim_m3_1 w=127.45 l=127.45
xrlp zlp vss vss sky130_fd_pr__res_generic_nd w=20 l=41.75
xcln nln zln sky130_fd_pr__cap_mim_m3_1 w=127.45 l=127.45
xrln zln vss vss sky130_fd_pr__res_generic_nd w=20 l=41.75
xc3p outp z3p sky130_fd_pr__cap_mim_m3_1 w=131.58 l=131.58
xr3p z3p vss vss sky130_fd_pr__res_generic_nd w=20 l=39.80
xc3n outn z3n sky130_fd_pr__cap_mim_m3_1 w=131.58 l=131.58
xr3n z3n vss vss sky130_fd_pr__res_generic_nd w=20 l=39.80

* transmission-zero capacitor across the gyrator
xc2p n1p outp sky130_fd_pr__cap_mim_m3_1 w=49.47 l=49.47
xc2n n1n outn sky130_fd_pr__cap_mim_m3_1 w=49.47 l=49.47

.ends reelf
