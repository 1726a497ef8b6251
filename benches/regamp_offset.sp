* REELF regamp offset: each regulate amplifier's input offset, read in one unit as its drain against vreg
.include benches/pins.spice

xbias iref rng vreg vcm ibn vcn ibreg ibcm vbp vcp vgls vgln istr vddl vdd 0 bias
xtune code4 code3 code2 code1 code0 rng istr vddl vreg vcm vdd 0 tunestr
xunit np nn np nn vgmb vgi vreg vcm vgls vgln ibn vcn ibreg ibcm vbp vcp vddl vdd 0 bdota

* xp and xn are the two amplifiers' inputs against vreg; their names survive extraction
.control
op
let regamp_p_1m_mv = 1000 * (v(xunit.xp) - v(vreg))
let regamp_n_1m_mv = 1000 * (v(xunit.xn) - v(vreg))
echo "regamp_p_1m_mv = $&regamp_p_1m_mv"
echo "regamp_n_1m_mv = $&regamp_n_1m_mv"
destroy all
alterparam rng = 1
reset
op
let regamp_p_500k_mv = 1000 * (v(xunit.xp) - v(vreg))
let regamp_n_500k_mv = 1000 * (v(xunit.xn) - v(vreg))
echo "regamp_p_500k_mv = $&regamp_p_500k_mv"
echo "regamp_n_500k_mv = $&regamp_n_500k_mv"
.endc
.end
