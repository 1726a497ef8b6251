MB well-to-drain coupling against the neutralization capacitor
* One MB as the unit has it (source on vddl, well at vddl - x0, drain held at vddl - VSD, gate at
* an overdrive of VSD plus 60 mV) and one neutralization MIM, each driven by 1 V of AC with the
* far side held at AC ground. Every source here is a bench fixture.
.param vsd=0.102 x0=0.12 vsg=0.9

vdd vddl 0 {vdd - 0.2}
vwell well 0 dc {vdd - 0.2 - x0} ac 1
vdrain drain 0 {vdd - 0.2 - vsd}
vgate gate 0 {vdd - 0.2 - vsg}

* MB of bdota
xmb drain gate vddl well sky130_fd_pr__pfet_01v8 L=0.5 W=25 nf=5 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* neutralization capacitor of bdota (XC41), bottom plate on the driven side as drawn
vtop top 0 dc 0 ac 1
vbottom bottom 0 0
xcn top bottom sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1

.control
let w = 2 * pi * 1e6
let worst = 0
let least = 1e9
foreach point 0.03 0.06 0.102 0.17
  alterparam vsd = $point
  alterparam vsg = 1.0
  reset
  * the gate follows the threshold at this point, three passes
  let pass = 0
  while pass < 3
    op
    let vth = abs(@m.xmb.msky130_fd_pr__pfet_01v8[vth])
    let vsg = vth + $point + 0.06
    alterparam vsg = $&vsg
    reset
    let pass = pass + 1
  end
  ac lin 1 1e6 1e6
  let cwd = 1e15 * abs(imag(i(vdrain))) / w
  let cn = 1e15 * abs(imag(i(vbottom))) / w
  let ratio = cn / cwd
  echo coupling vsd $point cwd_ff $&cwd cneut_ff $&cn
  if ratio > worst
    let worst = ratio
  end
  if ratio < least
    let least = ratio
  end
  set last_cn = "$&cn"
  set last_cwd = "$&cwd"
  destroy all
end
echo "cneut_ff = $last_cn"
echo "cwd_ff = $last_cwd"
echo "neut_ratio_max = $&worst"
echo "neut_ratio_min = $&least"
.endc
.end
