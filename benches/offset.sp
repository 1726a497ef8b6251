* REELF offset: input-referred offset of one unit wired as a termination
.include benches/pins.spice

xbias iref rng vreg vcm ibn vcn ibreg ibcm vbp vcp vgls vgln istr vddl vdd 0 bias
xtune code4 code3 code2 code1 code0 rng istr vddl vreg vcm vdd 0 tunestr
xunit np nn np nn vgmb vgi vreg vcm vgls vgln ibn vcn ibreg ibcm vbp vcp vddl vdd 0 bdota

.control
op
let offset_1m_mv = 1000 * (v(np) - v(nn))
echo "offset_1m_mv = $&offset_1m_mv"
destroy all
alterparam rng = 1
reset
op
let offset_500k_mv = 1000 * (v(np) - v(nn))
echo "offset_500k_mv = $&offset_500k_mv"
.endc
.end
