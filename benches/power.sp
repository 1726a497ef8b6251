* REELF power: average supply current of the idle filter over a settled transient
.include benches/fixture.spice

vsp sp mid 0
vsn sn mid 0

.control
save vdd#branch
tran 10n 20u
meas tran supply_avg avg vdd#branch from=10u to=20u
let supply_ua = -supply_avg * 1e6
let power_mw = supply_ua * 1.8e-3
echo "supply_ua = $&supply_ua"
echo "power_mw = $&power_mw"
.endc
.end
