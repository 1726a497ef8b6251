* REELF model parameters: one unit with tunestr and bias at code @CODE@, range @RANGE@
.include @ROOT@/benches/pins.spice

xbias iref rng vreg vcm ibn vcn ibreg ibcm vbp vcp vgls vgln istr vddl vdd 0 bias
xtune code4 code3 code2 code1 code0 rng istr vddl vreg vcm vdd 0 tunestr

* input at mid-supply through the source impedance
vsp srcp 0 dc {vdd / 2} ac 0.5
vsn srcn 0 dc {vdd / 2} ac -0.5
rsp srcp inp 1k
rsn srcn inn 1k
xunit inp inn outp outn vgmb vgi vreg vcm vgls vgln ibn vcn ibreg ibcm vbp vcp vddl vdd 0 bdota

* an ideal integrating load, so that its admittance is known exactly
vlp outp loadp 0
clp loadp 0 21p
vln outn loadn 0
cln loadn 0 21p

* differential test current for the output admittance, off until its run
iop 0 outp dc 0 ac 0
ion outn 0 dc 0 ac 0

* a copy of the level-shift resistor, for its resistance at the corner
vrls rlsa 0 dc {vdd / 2} ac 1
xrls rlsa 0 0 sky130_fd_pr__res_high_po_0p69 l=77
rrls rlsa 0 1g

.control
alterparam code = @CODE@
alterparam rng = @RANGE@
reset
op
let vocm = (v(outp) + v(outn)) / 2
echo "vocm_v = $&vocm"
destroy all

* input conductance
ac lin 1 1e3 1e3
let yin = (v(srcp) - v(inp)) / 1000 / v(inp)
let gin = real(yin)
echo "gin_s = $&gin"
destroy all

* input and well capacitance, and the drive for the transconductance
ac lin 1 @FREQ@ @FREQ@
let w = 2 * pi * @FREQ@
let yin = (v(srcp) - v(inp)) / 1000 / v(inp)
let cin_total = imag(yin) / w
let rls = real(-1 / i(vrls))
let ywell = (v(inp) - v(xunit.wellp)) / rls / v(xunit.wellp)
let cwell = imag(ywell) / w
let cin = cin_total - cwell
echo "rls_ohm = $&rls"
echo "cin_f = $&cin"
echo "cwell_f = $&cwell"
let ir = real((i(vlp) - i(vln)) / v(inp, inn))
let ii = imag((i(vlp) - i(vln)) / v(inp, inn))
let vr = real(v(outp, outn) / v(inp, inn))
let vi = imag(v(outp, outn) / v(inp, inn))
set ir = "$&ir"
set ii = "$&ii"
set vr = "$&vr"
set vi = "$&vi"
destroy all

* output admittance from the test current, inputs held at their sources
alter vsp acmag = 0
alter vsn acmag = 0
alter iop acmag = 1
alter ion acmag = 1
ac lin 1 @FREQ@ @FREQ@
let w = 2 * pi * @FREQ@
let yout = 1 / v(outp) - j(w * 21e-12)
let cout = imag(yout) / w
echo "cout_f = $&cout"

* the Norton current of the unit, which inverts: minus g, delayed by tau
let gm = (($ir) + j($ii)) + yout * (($vr) + j($vi))
let g = mag(gm)
let g_real = real(gm)
let tau = -ph(-gm) / w
echo "g_s = $&g"
echo "g_real_s = $&g_real"
echo "tau_s = $&tau"
destroy all

ac lin 1 1e3 1e3
let gout = real(1 / v(outp))
echo "gout_s = $&gout"
destroy all
.endc
