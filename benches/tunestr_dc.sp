tunestr: VSD against code and range, vcm divider, supply current, tree settling

* bench fixtures: supplies, the istr bias current and the trim register's outputs
vsupply vdd 0 {vdd}
vlow vddl 0 {vdd-0.2}

* istr is pushed into the pin as bias sources it from vdd, but returns to ground here
* so that supply_ua holds only the cell's own draw from vdd and vddl
istring 0 istr 10u

vc4 drive4 0 pulse(0 {vdd} 20n 1n 1n 1 2)
vc3 drive3 0 pulse(0 {vdd} 20n 1n 1n 1 2)
vc2 drive2 0 pulse(0 {vdd} 20n 1n 1n 1 2)
vc1 drive1 0 pulse(0 {vdd} 20n 1n 1n 1 2)
vc0 drive0 0 pulse(0 {vdd} 20n 1n 1n 1 2)
vrange driverng 0 0

* register output resistance (bench fixture)
rc4 drive4 code4 1k
rc3 drive3 code3 1k
rc2 drive2 code2 1k
rc1 drive1 code1 1k
rc0 drive0 code0 1k
rrange driverng rng 1k

xstring code4 code3 code2 code1 code0 rng istr vddl vreg vcm vdd vss tunestr
vground vss 0 0

* twenty-one regamp inputs (bench fixture)
cload vreg 0 100f

* probe of the tree's on-resistance, silent in op and tran (bench fixture)
iprobe 0 vreg dc 0 ac 1

.control
op
let supply = v(vdd)
set high = $&supply
set store = $curplot
let vsd_1m = vector(32)
let vsd_500k = vector(32)
let vcm_err = 0
let supply_current = 0
let tree_max = 0

* all 32 codes on both ranges, with each code source's pulse held at one level
foreach range 0 1
  let rng_level = $range * $high
  alter vrange dc = $&rng_level
  let code = 0
  while code < 32
    let level = (code - 2 * floor(code / 2)) * $high
    alter @vc0[pulse] = [ $&level $&level 20n 1n 1n 1 2 ]
    let level = (floor(code / 2) - 2 * floor(code / 4)) * $high
    alter @vc1[pulse] = [ $&level $&level 20n 1n 1n 1 2 ]
    let level = (floor(code / 4) - 2 * floor(code / 8)) * $high
    alter @vc2[pulse] = [ $&level $&level 20n 1n 1n 1 2 ]
    let level = (floor(code / 8) - 2 * floor(code / 16)) * $high
    alter @vc3[pulse] = [ $&level $&level 20n 1n 1n 1 2 ]
    let level = floor(code / 16) * $high
    alter @vc4[pulse] = [ $&level $&level 20n 1n 1n 1 2 ]
    set index = $&code
    op
    let vsd = v(vddl) - v(vreg)
    set value = $&vsd
    if $index = 16
      let err = v(vcm) - v(vdd) / 2
      set err_value = $&err
      let current = -(i(vsupply) + i(vlow))
      set current_value = $&current
    end
    ac lin 1 1k 1k
    let tree = mag(v(vreg)) - mag(v(xstring.tap$index))
    set tree_value = $&tree
    setplot $store
    if $tree_value > tree_max
      let tree_max = $tree_value
    end
    if $range = 0
      let vsd_1m[$index] = $value
      if $index = 16
        let vcm_err = $err_value
        let supply_current = $current_value
      end
    else
      let vsd_500k[$index] = $value
    end
    let code = code + 1
  end
end

setplot $store
let ratio_1m = vsd_1m[1,31] / vsd_1m[0,30]
let ratio_500k = vsd_500k[1,31] / vsd_500k[0,30]
let step_max = 100 * (vecmax(ratio_1m) - 1)
let step_min = 100 * (vecmin(ratio_1m) - 1)
let step_max_500k = 100 * (vecmax(ratio_500k) - 1)
let step_min_500k = 100 * (vecmin(ratio_500k) - 1)
if step_max_500k > step_max
  let step_max = step_max_500k
end
if step_min_500k < step_min
  let step_min = step_min_500k
end

* an op or ac that did not run leaves a zero behind
let missing = 0
if vecmin(vsd_1m) <= 0
  let missing = 1
end
if vecmin(vsd_500k) <= 0
  let missing = 1
end
if tree_max <= 0
  let missing = 1
end
if missing > 0
  echo error: a code left no operating point
else
  let out = 1000 * vsd_1m[0]
  echo vsd_0_1m_mv = $&out
  let out = 1000 * vsd_1m[16]
  echo vsd_16_1m_mv = $&out
  let out = 1000 * vsd_1m[31]
  echo vsd_31_1m_mv = $&out
  let out = 1000 * vsd_500k[0]
  echo vsd_0_500k_mv = $&out
  let out = 1000 * vsd_500k[16]
  echo vsd_16_500k_mv = $&out
  let out = 1000 * vsd_500k[31]
  echo vsd_31_500k_mv = $&out
  echo step_max_pct = $&step_max
  echo step_min_pct = $&step_min
  let out = 1000 * vcm_err
  echo vcm_err_mv = $&out
  let out = 1e6 * supply_current
  echo supply_ua = $&out
  let out = tree_max / 1000
  echo tree_ron_max_kohm = $&out
end

* code 0 to 31 on the 1 MHz range, all five bits switching at 20 ns
alter vrange dc = 0
alter @vc0[pulse] = [ 0 $high 20n 1n 1n 1 2 ]
alter @vc1[pulse] = [ 0 $high 20n 1n 1n 1 2 ]
alter @vc2[pulse] = [ 0 $high 20n 1n 1n 1 2 ]
alter @vc3[pulse] = [ 0 $high 20n 1n 1n 1 2 ]
alter @vc4[pulse] = [ 0 $high 20n 1n 1n 1 2 ]
tran 0.05n 400n
let vsd = v(vddl) - v(vreg)
let final = vsd[length(vsd) - 1]
let err = abs(vsd - final) / final
let tsettle = -1
meas tran tsettle when err=0.01 cross=last
if tsettle < 20n
  echo error: vreg settling was not found
else
  let out = 1e9 * (tsettle - 20n)
  echo tree_settle_ns = $&out
  let out = 1000 * final
  echo vsd_final_tran_mv = $&out
end
.endc

.end
