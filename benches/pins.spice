* Supply, bench current, code and range pins

.param code=16 rng=0 ramp=0

* ramp = 1 starts a transient from a dead supply that rises over 1 us
vdd vdd 0 dc {vdd} pwl(0 {vdd * (1 - ramp)} 1u {vdd})
iref vdd iref 10u

* code pins, static logic levels
vcode4 code4 0 {vdd * floor(code / 16)}
vcode3 code3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vcode2 code2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode1 code1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode0 code0 0 {vdd * (code - 2 * floor(code / 2))}
vrng rng 0 {vdd * rng}
