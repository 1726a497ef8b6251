* REELF cm: output common mode against mid-supply at every code of both ranges
.include benches/fixture.spice

vsp sp mid 0
vsn sn mid 0
.csparam supply = {vdd}

* The pins are set by alter, since a reset for each of the 64 points costs half as much again
* as the operating point itself.
.control
save outp outn vdd
foreach range 0 1
  let level = $range * supply
  alter @vrng[dc] = $&level
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let bits = $code
    foreach pin 0 1 2 3 4
      let level = (bits - 2 * floor(bits / 2)) * supply
      alter @vcode$pin[dc] = $&level
      let bits = floor(bits / 2)
    end
    op
    let dev = ((v(outp) + v(outn)) / 2 - v(vdd) / 2) * 1000
    echo "cm_point $range $code $&dev"
    destroy all
  end
end
.endc
.end
