bias loop gains
* Each subcell of bias is placed on its own with its feedback port opened by a 0 V source and an
* AC current source (Tian injection). Sources, loads and fixtures outside the subcells are bench
* fixtures standing for the supply, iref, vcm, vreg (the tunestr tap) and ten bdota units.
.param vsd=0.102 rng=0 iload=1m

* supplies and references (bench fixtures)
vsup vdd 0 {vdd}
vunits vddu 0 {vdd}
vvss vss 0 0
iiref 0 iref 10u
vvcm vcm 0 {vdd/2}
vvreg vddl vreg {vsd}
vrng rng 0 {rng*vdd}
vistr istr 0 0.8

* ten units' MB current and the rail capacitance of their sources (bench fixtures)
iload vddl 0 {iload}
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

vuwell uwell 0 {0.88*vdd - 0.077}
vucm ucm 0 {vdd/2}
vufold ufold 0 0.5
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

* subcells, each loop opened at its feedback port
xm iref ibreg ibcm vbp vcp vcn istr vdd vss bias_mirrors
xv fb_vddl vddl ibreg vdd vss hold vddl_regulator
xr vreg xr_drain fb_replica xs_well rng ibreg vcn ibn vddl vdd vss core_replica
xs vcm xs_lsin fb_servo_in xs_well fb_servo_well ibreg vcn vgls vgln vddl vdd vss hold shift_servo

* Tian injection: fb = out + vb, ib pushes into fb
vb_vddl fb_vddl vddl dc 0 ac 0
ib_vddl 0 fb_vddl dc 0 ac 0
vb_replica fb_replica xr_drain dc 0 ac 0
ib_replica 0 fb_replica dc 0 ac 0
vb_servo_in fb_servo_in xs_lsin dc 0 ac 0
ib_servo_in 0 fb_servo_in dc 0 ac 0
vb_servo_well fb_servo_well xs_well dc 0 ac 0
ib_servo_well 0 fb_servo_well dc 0 ac 0

.control
set noaskquit
op
let vdd_v = v(vdd)
set vdd_op = "$&vdd_v"
set pm_vddl = 999
set ugf_vddl = 0
set done_vddl = 0
set pm_replica = 999
set ugf_replica = 0
set done_replica = 0
set pm_servo_in = 999
set ugf_servo_in = 0
set done_servo_in = 0
set pm_servo_well = 999
set ugf_servo_well = 0
set done_servo_well = 0

* codes 0 and 31 of each range, vddl loads of 0.3 and 3.5 mA; the case number runs over the load
* fastest, then the code, then the range (case1: 1 MHz, code 0, 0.3 mA; case8: 500 kHz, code 31, 3.5 mA)
set case = 0
foreach range 0 1
foreach code_vsd 0.06 0.17
foreach load 0.3m 3.5m
  let vsd_now = $code_vsd*(1 - 0.5*$range)
  let rng_now = $range*$vdd_op
  let next_case = $case + 1
  set case = "$&next_case"
  alter vvreg dc = $&vsd_now
  alter vrng dc = $&rng_now
  alter iload dc = $load

  * vddl loop
  alter vb_vddl acmag = 1
  ac dec 20 10 1g
  set first = $curplot
  alter vb_vddl acmag = 0
  alter ib_vddl acmag = 1
  ac dec 20 10 1g
  alter ib_vddl acmag = 0
  let vb1 = {$first}.v(fb_vddl)
  let is1 = -{$first}.i(vb_vddl)
  let vb2 = v(fb_vddl)
  let is2 = -i(vb_vddl)
  let dd = -1/(vb1*is2 - vb2*is1)
  let zy = vb2*is1/(vb1*vb1)
  let loop_gain = (dd - 1 - zy)/(1 + zy)
  let loop_mag = mag(loop_gain)
  let loop_ph = 180/pi*cph(loop_gain)
  let ugf = -1
  let ph_at = 999
  meas ac ugf when loop_mag=1 fall=1
  meas ac ph_at find loop_ph at=ugf
  if ugf > 0 and ph_at < 999
    let pm = 180 + ph_at
    let ugf_mhz = ugf/1e6
    echo "pm_vddl_deg_case$case = $&pm"
    echo "ugf_vddl_mhz_case$case = $&ugf_mhz"
    let done_now = $done_vddl + 1
    set done_vddl = "$&done_now"
    let worst = $pm_vddl
    if pm < worst
      set pm_vddl = "$&pm"
      set ugf_vddl = "$&ugf_mhz"
    end
  else
    echo "ERROR: vddl loop gain has no unity crossing in case $case"
  end

  * replica loop
  alter vb_replica acmag = 1
  ac dec 20 10 1g
  set first = $curplot
  alter vb_replica acmag = 0
  alter ib_replica acmag = 1
  ac dec 20 10 1g
  alter ib_replica acmag = 0
  let vb1 = {$first}.v(fb_replica)
  let is1 = -{$first}.i(vb_replica)
  let vb2 = v(fb_replica)
  let is2 = -i(vb_replica)
  let dd = -1/(vb1*is2 - vb2*is1)
  let zy = vb2*is1/(vb1*vb1)
  let loop_gain = (dd - 1 - zy)/(1 + zy)
  let loop_mag = mag(loop_gain)
  let loop_ph = 180/pi*cph(loop_gain)
  let ugf = -1
  let ph_at = 999
  meas ac ugf when loop_mag=1 fall=1
  meas ac ph_at find loop_ph at=ugf
  if ugf > 0 and ph_at < 999
    let pm = 180 + ph_at
    let ugf_mhz = ugf/1e6
    echo "pm_replica_deg_case$case = $&pm"
    echo "ugf_replica_mhz_case$case = $&ugf_mhz"
    let done_now = $done_replica + 1
    set done_replica = "$&done_now"
    let worst = $pm_replica
    if pm < worst
      set pm_replica = "$&pm"
      set ugf_replica = "$&ugf_mhz"
    end
  else
    echo "ERROR: replica loop gain has no unity crossing in case $case"
  end

  * servo in loop
  alter vb_servo_in acmag = 1
  ac dec 20 10 1g
  set first = $curplot
  alter vb_servo_in acmag = 0
  alter ib_servo_in acmag = 1
  ac dec 20 10 1g
  alter ib_servo_in acmag = 0
  let vb1 = {$first}.v(fb_servo_in)
  let is1 = -{$first}.i(vb_servo_in)
  let vb2 = v(fb_servo_in)
  let is2 = -i(vb_servo_in)
  let dd = -1/(vb1*is2 - vb2*is1)
  let zy = vb2*is1/(vb1*vb1)
  let loop_gain = (dd - 1 - zy)/(1 + zy)
  let loop_mag = mag(loop_gain)
  let loop_ph = 180/pi*cph(loop_gain)
  let ugf = -1
  let ph_at = 999
  meas ac ugf when loop_mag=1 fall=1
  meas ac ph_at find loop_ph at=ugf
  if ugf > 0 and ph_at < 999
    let pm = 180 + ph_at
    let ugf_mhz = ugf/1e6
    echo "pm_servo_in_deg_case$case = $&pm"
    echo "ugf_servo_in_mhz_case$case = $&ugf_mhz"
    let done_now = $done_servo_in + 1
    set done_servo_in = "$&done_now"
    let worst = $pm_servo_in
    if pm < worst
      set pm_servo_in = "$&pm"
      set ugf_servo_in = "$&ugf_mhz"
    end
  else
    echo "ERROR: servo_in loop gain has no unity crossing in case $case"
  end

  * servo well loop
  alter vb_servo_well acmag = 1
  ac dec 20 10 1g
  set first = $curplot
  alter vb_servo_well acmag = 0
  alter ib_servo_well acmag = 1
  ac dec 20 10 1g
  alter ib_servo_well acmag = 0
  let vb1 = {$first}.v(fb_servo_well)
  let is1 = -{$first}.i(vb_servo_well)
  let vb2 = v(fb_servo_well)
  let is2 = -i(vb_servo_well)
  let dd = -1/(vb1*is2 - vb2*is1)
  let zy = vb2*is1/(vb1*vb1)
  let loop_gain = (dd - 1 - zy)/(1 + zy)
  let loop_mag = mag(loop_gain)
  let loop_ph = 180/pi*cph(loop_gain)
  let ugf = -1
  let ph_at = 999
  meas ac ugf when loop_mag=1 fall=1
  meas ac ph_at find loop_ph at=ugf
  if ugf > 0 and ph_at < 999
    let pm = 180 + ph_at
    let ugf_mhz = ugf/1e6
    echo "pm_servo_well_deg_case$case = $&pm"
    echo "ugf_servo_well_mhz_case$case = $&ugf_mhz"
    let done_now = $done_servo_well + 1
    set done_servo_well = "$&done_now"
    let worst = $pm_servo_well
    if pm < worst
      set pm_servo_well = "$&pm"
      set ugf_servo_well = "$&ugf_mhz"
    end
  else
    echo "ERROR: servo_well loop gain has no unity crossing in case $case"
  end
end
end
end

* worst case of each loop, printed only when all eight cases were measured
if $done_vddl = 8
  echo "pm_vddl_deg = $pm_vddl"
  echo "ugf_vddl_mhz = $ugf_vddl"
else
  echo "ERROR: vddl loop measured in $done_vddl of 8 cases"
end
if $done_replica = 8
  echo "pm_replica_deg = $pm_replica"
  echo "ugf_replica_mhz = $ugf_replica"
else
  echo "ERROR: replica loop measured in $done_replica of 8 cases"
end
if $done_servo_in = 8
  echo "pm_servo_in_deg = $pm_servo_in"
  echo "ugf_servo_in_mhz = $ugf_servo_in"
else
  echo "ERROR: servo_in loop measured in $done_servo_in of 8 cases"
end
if $done_servo_well = 8
  echo "pm_servo_well_deg = $pm_servo_well"
  echo "ugf_servo_well_mhz = $ugf_servo_well"
else
  echo "ERROR: servo_well loop measured in $done_servo_well of 8 cases"
end
let pm_servo_worst = $pm_servo_in
if $pm_servo_well < pm_servo_worst
  let pm_servo_worst = $pm_servo_well
end
if $done_servo_in = 8 and $done_servo_well = 8
  echo "pm_servo_deg = $&pm_servo_worst"
end
.endc
.end
