* bdota operating point, integrator response and port capacitance
.param vsd=0.102
.param icore=62.9u

* bench settings; vcn_ds and vcp_sd are first guesses that the control section replaces
.param cload=1p
.param cint=6.7p
.param rsrc=1k
.param vcn_ds=0.26
.param vcp_sd=0.32
.param x0=0.077

* supplies (bench fixtures, ideal)
Vdd vdd 0 {vdd}
Vddu vdd vddu 0
Vddl vddl 0 {0.88*vdd}
Vcm vcm 0 {vdd/2}
Vreg vreg 0 {0.88*vdd-vsd}

* core current line ibn: reference cascode diode, fed by the bench current icore (bench fixture)
Iibn vdd ibn {icore}
XMibnc ibn vcn ibns 0 sky130_fd_pr__nfet_01v8_lvt L=0.6 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMibn ibns ibn 0 0 sky130_fd_pr__nfet_01v8 L=3.5 W=192 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* cascode line vcn: lvt diode at 2.5 uA/um on an ideal vcn_ds offset (bench fixture)
Ivcn vdd vcn 5u
XMvcn vcn vcn vcns 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vvcns vcns 0 {vcn_ds}

* ibreg: W=2.5 L=2.5 diode at 5 uA; ibcm: W=2 L=2.5 diode at 5 uA (bench currents)
Iibreg vdd ibreg 5u
XMibreg ibreg ibreg 0 0 sky130_fd_pr__nfet_01v8 L=2.5 W=2.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Iibcm vdd ibcm 5u
XMibcm ibcm ibcm 0 0 sky130_fd_pr__nfet_01v8 L=2.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* vbp: W=18 L=5 nf=3 diode at 5 uA; vcp: W=4 L=0.6 diode under an ideal vcp_sd offset (bench fixtures)
XMvbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=5 W=18 nf=3 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Ivbp vbp 0 5u
Vvcps vcps 0 {vdd-vcp_sd}
XMvcp vcp vcp vcps vdd sky130_fd_pr__pfet_01v8 L=0.6 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Ivcp vcp 0 5u

* level-shift lines: a replica RLS between vddl-x0 and vcm sets the current, which
* ideal current-controlled sources copy into the vgls and vgln diodes (bench fixture
* standing in for the level-shift servo)
Vwell wellr 0 {0.88*vdd-x0}
XRrep wellr wellm 0 sky130_fd_pr__res_high_po_0p69 L=77 mult=1 m=1
Vrep wellm vcmr 0
Vcmr vcmr 0 {vdd/2}
XMgls vgls vgls vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=240 nf=24 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Fgls vgls 0 Vrep 1
Fgln vdd vgln Vrep 1
XMglnc vgln vcn glns 0 sky130_fd_pr__nfet_01v8_lvt L=0.6 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMgln glns vgln 0 0 sky130_fd_pr__nfet_01v8 L=3.5 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* input source at vcm through the source impedance
Vsp srcp 0 DC {vdd/2} AC 0.5
Vsn srcn 0 DC {vdd/2} AC 0.5 180
Rsp srcp inp {rsrc}
Rsn srcn inn {rsrc}

* unit under test
X1 inp inn outp outn vgmb vgi vreg vcm vgls vgln ibn vcn ibreg ibcm vbp vcp vddlu vddu 0 bdota
Vddlu vddl vddlu 0

* integrator load: next-stage 1 pF per side plus the floating integrating capacitor
Vlp outp loadp 0
Clp loadp 0 {cload}
Vln outn loadn 0
Cln loadn 0 {cload}
Vint outp intp 0
Cint intp outn {cint}

* differential test current for the output capacitance (off in the integrator runs)
Iop 0 outp DC 0 AC 0
Ion outn 0 DC 0 AC 0

.control
* set vcn and vcp from the reference devices' own saturation voltages, then solve again
op
let vcn_ds = @m.xmibreg.msky130_fd_pr__nfet_01v8[vdsat] + 0.08
let vcp_sd = @m.xmvbp.msky130_fd_pr__pfet_01v8[vdsat] + 0.08
let vcps = v(vdd) - vcp_sd
alter Vvcns dc = $&vcn_ds
alter Vvcps dc = $&vcps
destroy all
op
let vdd_v = v(vdd)
let vsd_p = v(vddl) - v(x1.xp)
let vsd_n = v(vddl) - v(x1.xn)
let vsg_mb = v(vddl) - v(vgmb)
let mb_margin_p = vsg_mb - @m.x1.xm1.msky130_fd_pr__pfet_01v8[vth] - vsd_p
let mb_margin_n = vsg_mb - @m.x1.xm21.msky130_fd_pr__pfet_01v8[vth] - vsd_n
let mb_margin_mv = 1000 * (mb_margin_p + mb_margin_n - abs(mb_margin_p - mb_margin_n)) / 2

* regamp output devices: lvt cascode M8 above, pfet cascode M6 below the output
let reg_low_p = v(x1.gcp) - v(x1.x1.m2) - @m.x1.x1.xm8.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let reg_low_n = v(x1.gcn) - v(x1.x21.m2) - @m.x1.x21.xm8.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let reg_high_p = v(x1.x1.f2) - v(x1.gcp) - @m.x1.x1.xm6.msky130_fd_pr__pfet_01v8[vdsat]
let reg_high_n = v(x1.x21.f2) - v(x1.gcn) - @m.x1.x21.xm6.msky130_fd_pr__pfet_01v8[vdsat]
let reg_low_mv = 1000 * (reg_low_p + reg_low_n - abs(reg_low_p - reg_low_n)) / 2
let reg_high_mv = 1000 * (reg_high_p + reg_high_n - abs(reg_high_p - reg_high_n)) / 2
let fold_p = vdd_v - v(x1.x1.f2) - @m.x1.x1.xm4.msky130_fd_pr__pfet_01v8[vdsat]
let fold_n = vdd_v - v(x1.x21.f2) - @m.x1.x21.xm4.msky130_fd_pr__pfet_01v8[vdsat]
let reg_fold_mv = 1000 * (fold_p + fold_n - abs(fold_p - fold_n)) / 2

* CMFB output range: follower sink M11 below, integral source M12 above
let cmfb_out_v = v(vgmb)
let cmfb_low = v(vgmb) - @m.x1.x3.xm11.msky130_fd_pr__nfet_01v8[vdsat]
let cmfb_high = vdd_v - v(vgi) - @m.x1.x3.xm12.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let cmfb_margin_mv = 1000 * (cmfb_low + cmfb_high - abs(cmfb_low - cmfb_high)) / 2

* level-shift source headroom at a 0.16 V positive input peak
let hr_p = vdd_v - v(x1.wellp) - @m.x1.xm5.msky130_fd_pr__pfet_01v8[vdsat] - 0.16
let hr_n = vdd_v - v(x1.welln) - @m.x1.xm25.msky130_fd_pr__pfet_01v8[vdsat] - 0.16
let well_headroom_mv = 1000 * (hr_p + hr_n - abs(hr_p - hr_n)) / 2
let fwd_p = v(vddl) - v(x1.wellp)
let fwd_n = v(vddl) - v(x1.welln)
let well_fwd_mv = 1000 * (fwd_p + fwd_n + abs(fwd_p - fwd_n)) / 2
let ils_ua = 1e6 * @m.x1.xm5.msky130_fd_pr__pfet_01v8[id]
let rls = (v(x1.wellp) - v(inp)) / abs(@m.x1.xm5.msky130_fd_pr__pfet_01v8[id])

let ocm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
let unit_ua = 1e6 * (i(Vddu) + i(Vddlu))
let mb_ua = 1e6 * abs(@m.x1.xm1.msky130_fd_pr__pfet_01v8[id])
let vsd_set = v(vddl) - v(vreg)
let vsd_err_mv = 1000 * (abs(vsd_p - vsd_set) + abs(vsd_n - vsd_set) + abs(abs(vsd_p - vsd_set) - abs(vsd_n - vsd_set))) / 2

* the operating point is trusted only if the loops settled where they should
let op_ok = 1
if abs(ocm_mv) > 100
  let op_ok = 0
end
if vsd_err_mv > 10
  let op_ok = 0
end
if v(vgmb) < 0.02
  let op_ok = 0
end

echo "op_ok = $&op_ok"
echo "mb_margin_mv = $&mb_margin_mv"
echo "reg_low_mv = $&reg_low_mv"
echo "reg_high_mv = $&reg_high_mv"
echo "reg_fold_mv = $&reg_fold_mv"
echo "cmfb_out_v = $&cmfb_out_v"
echo "cmfb_margin_mv = $&cmfb_margin_mv"
echo "well_headroom_mv = $&well_headroom_mv"
echo "well_fwd_mv = $&well_fwd_mv"
echo "ocm_mv = $&ocm_mv"
echo "unit_ua = $&unit_ua"
echo "mb_ua = $&mb_ua"
echo "ils_ua = $&ils_ua"
echo "vsd_err_mv = $&vsd_err_mv"
let rls_kohm = rls / 1000
echo "rls_kohm = $&rls_kohm"
set rls = "$&rls"
let rsrc = @rsp[resistance]
let cext = @clp[capacitance] + 2 * @cint[capacitance]
set rsrc = "$&rsrc"
set cext = "$&cext"

* integrator response; each point analysis replaces the last plot, so a failed run
* leaves its figures unprinted instead of stale
ac lin 1 0.01 0.01
let dcgain_db = db(v(outp, outn) / v(inp, inn))
let gin_us = 1e6 * real((v(srcp) - v(inp)) / $rsrc / v(inp))
echo "dcgain_db = $&dcgain_db"
echo "gin_us = $&gin_us"
destroy all

ac lin 1 1e6 1e6
let h1 = v(outp, outn) / v(inp, inn)
let phase_err_deg = 90 - 180 / pi * ph(h1)
let w1 = 2 * pi * 1e6
let cin_ff = 1e15 * imag((v(srcp) - v(inp)) / $rsrc / v(inp)) / w1
let yw = (v(inp) - v(x1.wellp)) / $rls / v(x1.wellp)
let cwell_ff = 1e15 * imag(yw) / w1
let well_lag_deg = -180 / pi * ph(v(x1.wellp, x1.welln) / v(inp, inn))
let loop_err_deg = phase_err_deg - well_lag_deg
echo "phase_err_deg = $&phase_err_deg"
echo "well_lag_deg = $&well_lag_deg"
echo "loop_err_deg = $&loop_err_deg"
echo "cin_ff = $&cin_ff"
echo "cwell_ff = $&cwell_ff"
destroy all

* the 500 kHz range is judged at its own cutoff
ac lin 1 5e5 5e5
let phase_err_500k_deg = 90 - 180 / pi * ph(v(outp, outn) / v(inp, inn))
echo "phase_err_500k_deg = $&phase_err_500k_deg"
destroy all

* transconductance at 100 kHz: the current into the loads plus the current the unit's own
* output admittance takes, from a second run with a test current
ac lin 1 1e5 1e5
let iout = i(Vlp) + i(Vint) - i(Vln) + i(Vint)
let vin = v(inp, inn)
let vout = v(outp, outn)
let ir = real(iout / vin)
let ii = imag(iout / vin)
let vr = real(vout / vin)
let vi = imag(vout / vin)
set ir = "$&ir"
set ii = "$&ii"
set vr = "$&vr"
set vi = "$&vi"
destroy all

* output admittance: differential test current, inputs held at vcm by the sources
alter Vsp acmag = 0
alter Vsn acmag = 0
alter Iop acmag = 1
alter Ion acmag = 1
ac lin 1 1e5 1e5
let yout = 1 / v(outp) - j(2 * pi * 1e5 * $cext)
let gm = (($ir) + j($ii)) + yout * (($vr) + j($vi))
let g_us = 1e6 * mag(gm)
let gout_us = 1e6 * real(yout)
echo "g_us = $&g_us"
echo "gout_us = $&gout_us"
destroy all

ac lin 1 1e6 1e6
let cout_ff = 1e15 * (imag(1 / v(outp)) / (2 * pi * 1e6) - $cext)
echo "cout_ff = $&cout_ff"
.endc
.end
