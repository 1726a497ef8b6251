* REELF integrator: phase error at the cutoff and DC gain of one unit on node L's capacitor
.include benches/pins.spice

xbias iref rng vreg vcm ibn vcn ibreg ibcm vbp vcp vgls vgln istr vddl vdd 0 bias
xtune code4 code3 code2 code1 code0 rng istr vddl vreg vcm vdd 0 tunestr

* input at mid-supply, as a filter node sits
vinp inp 0 dc {vdd / 2} ac 0.5
vinn inn 0 dc {vdd / 2} ac -0.5
xunit inp inn outp outn vgmb vgi vreg vcm vgls vgln ibn vcn ibreg ibcm vbp vcp vddl vdd 0 bdota

* node L's capacitor and series resistor, per side
xcp outp zp sky130_fd_pr__cap_mim_m3_1 w=127.45 l=127.45
xrp zp 0 0 sky130_fd_pr__res_generic_nd w=20 l=41.75
xcn outn zn sky130_fd_pr__cap_mim_m3_1 w=127.45 l=127.45
xrn zn 0 0 sky130_fd_pr__res_generic_nd w=20 l=41.75

.control
foreach range 0 1
  alterparam rng = $range
  foreach code 0 16 31
    alterparam code = $code
    reset
    ac lin 1 10 10
    let dcgain = db(v(outp, outn) / v(inp, inn))
    set dcgain = "$&dcgain"
    destroy all
    if $range = 0
      ac lin 1 1e6 1e6
    else
      ac lin 1 5e5 5e5
    end
    let h = v(outp, outn) / v(inp, inn)
    let lag = 90 - 180 / pi * ph(h)
    echo "point $range $code $dcgain $&lag"
    destroy all
  end
end
.endc
.end
