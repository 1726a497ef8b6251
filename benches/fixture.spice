* Whole-filter bench fixture: the pins, a 1 kohm source per side around mid-supply and
* 1 pF per side of next-stage load. The deck drives sp and sn against mid.
.include benches/pins.spice

vmid mid 0 {vdd / 2}
rsp sp inp 1k
rsn sn inn 1k
cloadp outp 0 1p
cloadn outn 0 1p

xdut inp inn outp outn code4 code3 code2 code1 code0 rng iref vdd 0 reelf
.include filter/reelf.spice
