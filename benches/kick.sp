* REELF kick: recovery of the four bias loops from current kicks
.include benches/fixture.spice

vsp sp mid 0
vsn sn mid 0

* 20 nA into the servo's well, 1 uA into the replica drain, 20 nA into the servo's input, a
* 100 uA step of vddl load; each for 20 us, 0.5 ms apart
ikwell 0 xdut.xbias.replica_well dc 0 pulse(0 20n 10u 1u 1u 20u 1)
ikdrain 0 xdut.xbias.replica_drain dc 0 pulse(0 1u 510u 1u 1u 20u 1)
ikinput 0 xdut.xbias.replica_input dc 0 pulse(0 20n 1010u 1u 1u 20u 1)
ikvddl xdut.vddl 0 dc 0 pulse(0 100u 1510u 1u 1u 20u 1)

.control
save xdut.xbias.replica_well xdut.xbias.replica_drain xdut.xbias.replica_input xdut.vddl xdut.vreg xdut.vcm
foreach range 0 1
  alterparam rng = $range
  foreach code 0 31
    alterparam code = $code
    reset
    tran 1u 2.01m 0 2u
    let well = v(xdut.xbias.replica_well) - v(xdut.vddl)
    let drain = v(xdut.xbias.replica_drain) - v(xdut.vreg)
    let input = v(xdut.xbias.replica_input) - v(xdut.vcm)
    let rail = v(xdut.vddl)
    meas tran w0 find well at=5u
    meas tran w1 find well at=505u
    meas tran d0 find drain at=505u
    meas tran d1 find drain at=1005u
    meas tran i0 find input at=1005u
    meas tran i1 find input at=1505u
    meas tran v0 find rail at=1505u
    meas tran v1 find rail at=2.005m
    let dw = abs(w1 - w0) * 1e6
    let dd = abs(d1 - d0) * 1e6
    let di = abs(i1 - i0) * 1e6
    let dv = abs(v1 - v0) * 1e6
    echo "kick $range $code $&dw $&dd $&di $&dv"
    destroy all
  end
end
.endc
.end
