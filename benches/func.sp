* REELF func: a passband and a stopband tone through the whole filter
.include benches/fixture.spice

* 100 kHz and 4 MHz, 0.05 V peak each per side
vtone1p sp1 mid sin(0 0.05 100k)
vtone2p sp sp1 sin(0 0.05 4meg)
vtone1n sn1 mid sin(0 -0.05 100k)
vtone2n sn sn1 sin(0 -0.05 4meg)

.control
save outp outn
tran 5n 40u 20u
let vd = v(outp) - v(outn)
linearize vd
wrdata func_out.txt vd
.endc
.end
