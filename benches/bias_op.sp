bias operating point
* Every source and load outside xbias is a bench fixture: the supply, iref, vcm, vreg (the tunestr
* tap), the tunestr input and the loads that ten bdota units put on vddl and on the bias lines.
.param vsd=0.102 rng=0 iload=1m

* supplies and references (bench fixtures, ramped for the start-up run)
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vunits vddu 0 dc {vdd} pwl(0 0 1u {vdd})
vvss vss 0 0
* iref from vdd with 0.2 V of compliance, so the pin cannot fly up before vcn exists
biref 0 iref i = 10u*min(max((v(vdd) - v(iref))/0.2, 0), 1)
vvcm vcm 0 dc {vdd/2} pwl(0 0 1u {vdd/2})
vvreg vddl vreg {vsd}
vrng rng 0 {rng*vdd}

* tunestr input stand-in (bench fixture): holds istr at a diode level and reads its current
vistr istr 0 0.8

* ten units' MB current and the rail capacitance of their sources (bench fixtures)
* the units draw their MB current only once vddl is up
vload vddl vload 0
bload vload 0 i = {iload}*min(max(v(vddl)/{0.8*vdd}, 0), 1)
cload vddl 0 3p

* gate loads of one unit on the shared lines (bench fixture); drains held by bench sources
.subckt unitload vgls vgln ibn vcn ibreg ibcm vbp vcp vddu uwell ucm ufold
xls1 uwell vgls vddu vddu sky130_fd_pr__pfet_01v8 L=3 W=240 nf=24 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0
xls2 uwell vgls vddu vddu sky130_fd_pr__pfet_01v8 L=3 W=240 nf=24 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0
xlk1 ucm vcn lk1 0 sky130_fd_pr__nfet_01v8_lvt L=0.6 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0
xln1 lk1 vgln 0 0 sky130_fd_pr__nfet_01v8 L=3.5 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0
xlk2 ucm vcn lk2 0 sky130_fd_pr__nfet_01v8_lvt L=0.6 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0
xln2 lk2 vgln 0 0 sky130_fd_pr__nfet_01v8 L=3.5 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0
xck1 ucm vcn ck1 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 nrd=0 nrs=0 sa=0 sb=0 sd=0
xcs1 ck1 ibn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=128 nf=32 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0
xck2 ucm vcn ck2 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 nrd=0 nrs=0 sa=0 sb=0 sd=0
xcs2 ck2 ibn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=128 nf=32 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0
xrt1 ucm ibreg 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xrt2 ucm ibreg 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xct1 ucm ibcm 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xfs1 fc1 vbp vddu vddu sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xfc1 ufold vcp fc1 vddu sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xfs2 fc2 vbp vddu vddu sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xfc2 ufold vcp fc2 vddu sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
.ends

vuwell uwell 0 dc {0.88*vdd - 0.077} pwl(0 0 1u {0.88*vdd - 0.077})
vucm ucm 0 dc {vdd/2} pwl(0 0 1u {vdd/2})
vufold ufold 0 dc 0.5 pwl(0 0 1u 0.5)
xu1 vgls vgln ibn vcn ibreg ibcm vbp vcp vddu uwell ucm ufold unitload
xu2 vgls vgln ibn vcn ibreg ibcm vbp vcp vddu uwell ucm ufold unitload
xu3 vgls vgln ibn vcn ibreg ibcm vbp vcp vddu uwell ucm ufold unitload
xu4 vgls vgln ibn vcn ibreg ibcm vbp vcp vddu uwell ucm ufold unitload
xu5 vgls vgln ibn vcn ibreg ibcm vbp vcp vddu uwell ucm ufold unitload
xu6 vgls vgln ibn vcn ibreg ibcm vbp vcp vddu uwell ucm ufold unitload
xu7 vgls vgln ibn vcn ibreg ibcm vbp vcp vddu uwell ucm ufold unitload
xu8 vgls vgln ibn vcn ibreg ibcm vbp vcp vddu uwell ucm ufold unitload
xu9 vgls vgln ibn vcn ibreg ibcm vbp vcp vddu uwell ucm ufold unitload
xu10 vgls vgln ibn vcn ibreg ibcm vbp vcp vddu uwell ucm ufold unitload

xbias iref rng vreg vcm ibn vcn ibreg ibcm vbp vcp vgls vgln istr vddl vdd vss bias

.control
set noaskquit

* code 16, 1 MHz range
op
if length(v(vddl)) = 0
  echo "ERROR: operating point failed"
  quit 1
end
let vdd_v = v(vdd)
let vddl_v = v(vddl)
let vreg_v = v(vreg)
let vcm_v = v(vcm)
let ibn_v = v(ibn)
let vcn_v = v(vcn)
let ibreg_v = v(ibreg)
let ibcm_v = v(ibcm)
let vbp_v = v(vbp)
let vcp_v = v(vcp)
let vgls_v = v(vgls)
let vgln_v = v(vgln)
let istr_ua = i(vistr)*1e6
let core_ua = @m.xbias.xr.xmb.msky130_fd_pr__pfet_01v8[id]*1e6
let ibn_ua = @m.xbias.xr.xms.msky130_fd_pr__nfet_01v8[id]*1e6
let vddl_err_mv = (v(vddl) - (v(vdd) - 0.2))*1e3
let well_err_mv = (v(xbias.replica_well) - (v(vddl) - 0.12))*1e3
let lsin_err_mv = (v(xbias.replica_input) - v(vcm))*1e3
let vsd_err_mv = (v(xbias.replica_drain) - v(vreg))*1e3
let ls_ua = @m.xbias.xs.xmls.msky130_fd_pr__pfet_01v8[id]*1e6
let bias_ua = (-i(vsup) - i(vload))*1e6
let mb_ov_mv = (v(vddl) - v(xbias.xr.gmb) - @m.xbias.xr.xmb.msky130_fd_pr__pfet_01v8[vth])*1e3
let ov_margin_mv = (v(xbias.replica_drain) - v(xbias.xr.gmb) - @m.xbias.xr.xmb.msky130_fd_pr__pfet_01v8[vth])*1e3
let gds_gmb = @m.xbias.xr.xmb.msky130_fd_pr__pfet_01v8[gds]/@m.xbias.xr.xmb.msky130_fd_pr__pfet_01v8[gmbs]
let vcn_margin_mv = (v(xu1.ck1) - @m.xu1.xcs1.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let vcp_margin_mv = (v(vddu) - v(xu1.fc1) - abs(@m.xu1.xfs1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let pass_gate_v = v(xbias.xv.pg)
let cascode_gate_v = v(xbias.xr.gc)
let mb_gate_v = v(xbias.xr.gmb)
print vddl_v vreg_v vcm_v ibn_v vcn_v ibreg_v ibcm_v vbp_v vcp_v vgls_v vgln_v istr_ua
print core_ua ibn_ua vddl_err_mv well_err_mv lsin_err_mv vsd_err_mv ls_ua bias_ua
print mb_ov_mv ov_margin_mv gds_gmb vcn_margin_mv vcp_margin_mv pass_gate_v cascode_gate_v mb_gate_v
set core_16 = "$&core_ua"
set vdd_op = "$&vdd_v"
set vddl_op = "$&vddl_v"
set ibn_op = "$&ibn_v"
set vgls_op = "$&vgls_v"
set vgln_op = "$&vgln_v"
set vcn_op = "$&vcn_v"

* codes 0 and 31 of each range, and code 16 of the 500 kHz range
alter vvreg dc = 0.06
alter vrng dc = 0
op
let core_06_ua = @m.xbias.xr.xmb.msky130_fd_pr__pfet_01v8[id]*1e6
let margin_06_mv = (v(xbias.replica_drain) - v(xbias.xr.gmb) - @m.xbias.xr.xmb.msky130_fd_pr__pfet_01v8[vth])*1e3
let gds_gmb_06 = @m.xbias.xr.xmb.msky130_fd_pr__pfet_01v8[gds]/@m.xbias.xr.xmb.msky130_fd_pr__pfet_01v8[gmbs]
let mb_gate_06_v = v(xbias.xr.gmb)
print core_06_ua margin_06_mv gds_gmb_06 mb_gate_06_v
set core_06 = "$&core_06_ua"
alter vvreg dc = 0.17
alter vrng dc = 0
op
let core_17_ua = @m.xbias.xr.xmb.msky130_fd_pr__pfet_01v8[id]*1e6
let margin_17_mv = (v(xbias.replica_drain) - v(xbias.xr.gmb) - @m.xbias.xr.xmb.msky130_fd_pr__pfet_01v8[vth])*1e3
let gds_gmb_17 = @m.xbias.xr.xmb.msky130_fd_pr__pfet_01v8[gds]/@m.xbias.xr.xmb.msky130_fd_pr__pfet_01v8[gmbs]
let mb_gate_17_v = v(xbias.xr.gmb)
print core_17_ua margin_17_mv gds_gmb_17 mb_gate_17_v
set core_17 = "$&core_17_ua"
alter vvreg dc = 0.03
alter vrng dc = $vdd_op
op
let core_03r_ua = @m.xbias.xr.xmb.msky130_fd_pr__pfet_01v8[id]*1e6
let margin_03r_mv = (v(xbias.replica_drain) - v(xbias.xr.gmb) - @m.xbias.xr.xmb.msky130_fd_pr__pfet_01v8[vth])*1e3
let gds_gmb_03r = @m.xbias.xr.xmb.msky130_fd_pr__pfet_01v8[gds]/@m.xbias.xr.xmb.msky130_fd_pr__pfet_01v8[gmbs]
let mb_gate_03r_v = v(xbias.xr.gmb)
print core_03r_ua margin_03r_mv gds_gmb_03r mb_gate_03r_v
set core_03r = "$&core_03r_ua"
alter vvreg dc = 0.085
alter vrng dc = $vdd_op
op
let core_085r_ua = @m.xbias.xr.xmb.msky130_fd_pr__pfet_01v8[id]*1e6
let margin_085r_mv = (v(xbias.replica_drain) - v(xbias.xr.gmb) - @m.xbias.xr.xmb.msky130_fd_pr__pfet_01v8[vth])*1e3
let gds_gmb_085r = @m.xbias.xr.xmb.msky130_fd_pr__pfet_01v8[gds]/@m.xbias.xr.xmb.msky130_fd_pr__pfet_01v8[gmbs]
let mb_gate_085r_v = v(xbias.xr.gmb)
print core_085r_ua margin_085r_mv gds_gmb_085r mb_gate_085r_v
set core_085r = "$&core_085r_ua"
alter vvreg dc = 0.051
alter vrng dc = $vdd_op
op
let core_051r_ua = @m.xbias.xr.xmb.msky130_fd_pr__pfet_01v8[id]*1e6
let margin_051r_mv = (v(xbias.replica_drain) - v(xbias.xr.gmb) - @m.xbias.xr.xmb.msky130_fd_pr__pfet_01v8[vth])*1e3
let gds_gmb_051r = @m.xbias.xr.xmb.msky130_fd_pr__pfet_01v8[gds]/@m.xbias.xr.xmb.msky130_fd_pr__pfet_01v8[gmbs]
let mb_gate_051r_v = v(xbias.xr.gmb)
print core_051r_ua margin_051r_mv gds_gmb_051r mb_gate_051r_v
set core_051r = "$&core_051r_ua"
let quarter_ratio = $core_051r/$core_16
let quarter_lo = $core_03r/$core_06
let quarter_hi = $core_085r/$core_17
print quarter_ratio quarter_lo quarter_hi

* start-up: 1 us supply ramp, code 16, every line within 1 % of its operating point
alter vvreg dc = 0.102
alter vrng dc = 0
tran 20n 60u
if length(time) < 100
  echo "ERROR: start-up transient failed"
  quit 1
end
let tol = 0.01
let bad = abs(v(vddl) - $vddl_op) gt tol*$vddl_op
let bad = bad + (abs(v(ibn) - $ibn_op) gt tol*$ibn_op)
let bad = bad + (abs(v(vgls) - $vgls_op) gt tol*$vgls_op)
let bad = bad + (abs(v(vgln) - $vgln_op) gt tol*$vgln_op)
let bad = bad + (abs(v(vcn) - $vcn_op) gt tol*$vcn_op)
let late = time*(bad gt 0)
let settle_us = (vecmax(late) - 1u)*1e6
print settle_us
.endc
.end
