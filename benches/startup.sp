* REELF startup: the supply rises from zero over 1 us, on each range
.include benches/fixture.spice

vsp sp mid 0
vsn sn mid 0

.control
save outp outn vdd xdut.vddl xdut.vreg
alterparam ramp = 1
foreach range 0 1
  alterparam rng = $range
  reset
  op
  let vsd_dc = v(xdut.vddl) - v(xdut.vreg)
  echo "dc_vsd $range $&vsd_dc"
  destroy all
  tran 10n 61u uic
  let vsd = v(xdut.vddl) - v(xdut.vreg)
  let cm = (v(outp) + v(outn)) / 2 - v(vdd) / 2
  linearize vsd cm
  wrdata startup_{$range}.txt vsd cm
  destroy all
end
.endc
.end
