* bdota DC well voltage against its target vddl - x0
.param vsd=0.102
.param icore=62.9u
.param rsrc=1k
.param vcn_ds=0.26
.param vcp_sd=0.32
.param x0=0.077

* supplies (bench fixtures, ideal)
Vdd vdd 0 {vdd}
Vddl vddl 0 {0.88*vdd}
Vcm vcm 0 {vdd/2}
Vreg vreg 0 {0.88*vdd-vsd}

* bias lines as in the unit operating-point bench
Iibn vdd ibn {icore}
XMibnc ibn vcn ibns 0 sky130_fd_pr__nfet_01v8_lvt L=0.6 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMibn ibns ibn 0 0 sky130_fd_pr__nfet_01v8 L=3.5 W=192 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Ivcn vdd vcn 5u
XMvcn vcn vcn vcns 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vvcns vcns 0 {vcn_ds}
Iibreg vdd ibreg 5u
XMibreg ibreg ibreg 0 0 sky130_fd_pr__nfet_01v8 L=2.5 W=2.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Iibcm vdd ibcm 5u
XMibcm ibcm ibcm 0 0 sky130_fd_pr__nfet_01v8 L=2.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMvbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=5 W=18 nf=3 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Ivbp vbp 0 5u
Vvcps vcps 0 {vdd-vcp_sd}
XMvcp vcp vcp vcps vdd sky130_fd_pr__pfet_01v8 L=0.6 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Ivcp vcp 0 5u

* level-shift lines from a replica RLS held between vddl - x0 and vcm, copied by ideal
* current-controlled sources into the vgls and vgln diodes (stands in for the servo)
Vwell wellr 0 {0.88*vdd-x0}
XRrep wellr wellm 0 sky130_fd_pr__res_high_po_0p69 L=77 mult=1 m=1
Vrep wellm vcmr 0
Vcmr vcmr 0 {vdd/2}
XMgls vgls vgls vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=240 nf=24 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Fgls vgls 0 Vrep 1
Fgln vdd vgln Vrep 1
XMglnc vgln vcn glns 0 sky130_fd_pr__nfet_01v8_lvt L=0.6 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMgln glns vgln 0 0 sky130_fd_pr__nfet_01v8 L=3.5 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* inputs held at vcm through the source impedance
Vsp srcp 0 DC {vdd/2} AC 0.5
Vsn srcn 0 DC {vdd/2} AC 0.5 180
Rsp srcp inp {rsrc}
Rsn srcn inn {rsrc}

* unit under test; the outputs sit on large capacitors that short them at 100 kHz, so the
* current into them is g times the input
X1 inp inn outp outn vgmb vgi vreg vcm vgls vgln ibn vcn ibreg ibcm vbp vcp vddl vdd 0 bdota
Vlp outp loadp 0
Clp loadp 0 1
Vln outn loadn 0
Cln loadn 0 1

.control
* vcn and vcp from the reference devices' own saturation voltages, then solve again
op
let vcn_ds = @m.xmibreg.msky130_fd_pr__nfet_01v8[vdsat] + 0.08
let vcp_sd = @m.xmvbp.msky130_fd_pr__pfet_01v8[vdsat] + 0.08
let vcps = v(vdd) - vcp_sd
alter Vvcns dc = $&vcn_ds
alter Vvcps dc = $&vcps
destroy all
op

* the replica top node is the target vddl - x0
let target = v(wellr)
let well_p_mv = 1000 * (v(x1.wellp) - target)
let well_n_mv = 1000 * (v(x1.welln) - target)
let ocm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
let vsd_p = v(vddl) - v(x1.xp)
let vsd_n = v(vddl) - v(x1.xn)
let vsd_set = v(vddl) - v(vreg)
let vsd_err_mv = 1000 * (abs(vsd_p - vsd_set) + abs(vsd_n - vsd_set) + abs(abs(vsd_p - vsd_set) - abs(vsd_n - vsd_set))) / 2
let op_ok = 1
if abs(ocm_mv) > 100
  let op_ok = 0
end
if vsd_err_mv > 10
  let op_ok = 0
end
echo "op_ok = $&op_ok"
echo "ocm_mv = $&ocm_mv"
echo "vsd_err_mv = $&vsd_err_mv"

* one figure for each half; an unsettled operating point leaves them unprinted, so the row fails
if op_ok > 0
  echo "well_mv = $&well_p_mv"
  echo "well_mv = $&well_n_mv"
end
destroy all

* transconductance at 100 kHz
ac lin 1 1e5 1e5
let g_us = 1e6 * mag((i(Vlp) - i(Vln)) / v(inp, inn))
echo "g_us = $&g_us"

.endc
.end
