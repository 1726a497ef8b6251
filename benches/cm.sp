* REELF cm: output common mode against mid-supply at every code of both ranges
.include benches/fixture.spice

vsp sp mid 0
vsn sn mid 0

.control
save outp outn vdd
foreach range 0 1
  alterparam rng = $range
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    alterparam code = $code
    reset
    op
    let dev = ((v(outp) + v(outn)) / 2 - v(vdd) / 2) * 1000
    echo "cm_point $range $code $&dev"
    destroy all
  end
end
.endc
.end
