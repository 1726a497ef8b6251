* Whole-filter bench fixture
.include benches/pins.spice

* the deck drives sp and sn against mid
vmid mid 0 {vdd / 2}
rsp sp inp 1k
rsn sn inn 1k
cloadp outp 0 1p
cloadn outn 0 1p

xdut inp inn outp outn code4 code3 code2 code1 code0 rng iref vdd 0 reelf
.include filter/reelf.spice
