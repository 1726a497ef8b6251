# REELF datasheet

REELF is a fully differential third-order elliptic gm-C low-pass filter for the baseband of a
low-power radio receiver, on SKY130. It has a 1 MHz and a 500 kHz range, a 5-bit cutoff trim held
in its own register, 0 dB of passband gain, and runs from 1.62 to 1.98 V over -40 to 85 C. Every
transconductor is a body-driven triode OTA: the signal drives the n-wells of pfet_01v8 devices
held in triode, so the transconductance is set by their source-drain voltage, which a resistor
string and a bench current fix. One channel is described here; a receiver places an I and a Q copy.

```
              +------------------------------ reelf ----------------------------------+
 inp,inn ---->| gin (2 units) -> node 1 -[ gyrator: node L, 2+2 readers ]- node 3 -----+--> outp,outn
              | gs, C1 on node 1         C2 from node 1 to node 3      gl, C3 on node 3 |
              |                                                                         |
 code[4:0] -->| tunestr: geometric res_high_po string, 5-level tap tree -> vreg; vcm     |
 rng -------->|                                                                         |
 iref ------->| bias: mirrors, core-current replica, level-shift servo, vddl regulator   |
              +-------------------------------------------------------------------------+
 clk, rst_n, load, code_in[4:0], rng_in --> reelf_trim --> code[4:0], rng
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | analog in | differential input, common mode at mid-supply; characterised through 1 kohm per side |
| outp, outn | analog out | differential output, common mode held at mid-supply; characterised into 1 pF per side |
| code4 .. code0 | digital in | cutoff trim code; 16 is the default |
| rng | digital in | low for the 1 MHz range, high for the 500 kHz range |
| iref | analog in | 10 uA bench current pushed into the pin |
| vdd, vss | supply | 1.62 to 1.98 V. The supply may move within its range no faster than a change across the whole range in 10 us. A 1 us step from 1.98 to 1.62 V at ff_hot forward-biases the wells beyond 0.3 V. |

The trim register (`rtl/reelf_trim.sv`) drives code4..code0 and rng.

| Register pin | Direction | Description |
|---|---|---|
| clk | in | register clock, up to 50 MHz (20 ns, the flow's constraint) |
| rst_n | in | asynchronous reset, active low: code 16 on the 1 MHz range |
| load | in | a rising clock edge with load high takes code_in and rng_in |
| code_in[4:0], rng_in | in | code and range to load |
| code[4:0], rng | out | to the filter's code and range pins |

The register is 30 cells of sky130_fd_sc_hd after the PDK's stock OpenROAD flow, routed with no
violation. With a 5 % derate its setup slack at the 20 ns clock is 9.88 ns at the slow corners
(ss_n40C_1v60 and ss_100C_1v60) and 9.96 ns at the fast ones (ff_n40C_1v95 and ff_100C_1v95), and
its hold slack 0.93 and 0.26 ns (flow bench, the run named in the table below). The kit has no
Liberty at 1.62 or 1.98 V; 1.60 and 1.95 V are the nearest. Its self-checking bench around the
model passes 321 checks with no failure, including every output known and at its default right
after reset (logic bench, typical model parameters). In the start-up bench its netlist, as the
kit's transistor-level cells, drives the filter: after reset the pins read code 16 on the 1 MHz
range, and after a load VSD settles within 0.001 % of a static run of tunestr and bias at the
loaded code, at every corner.

## Operation

The cutoff follows VSD, the source-drain voltage of the input devices, which the tuning string
sets from a bench current and a resistor tap rather than from the supply. Each code step moves
VSD by 3.7 % (3.08:1 over the 32 codes). The cutoff moves a little faster, by about 4 % a code,
and spans about 3.3:1 on the 1 MHz range and 3.5:1 on the 500 kHz range at tt (the model
records of `make model-records`, `doc/model_records.md`). Process, temperature and the resistor
and capacitor corners move the cutoff at code 16 by up to about 20 % (see below), so each part
is trimmed at the temperature and supply it will run at. Nothing on chip tracks temperature, and
a code picked at 27 C fails the 3 % cutoff row at -40 C and at 85 C.

To trim, sweep codes on both sides of the target, pick the code nearest the target with
`trim::pick` (`tcl/trim.tcl`), and load it into the register. `trim::pick` returns the end code
of a sweep that does not bracket the target, and with `-strict` it fails instead. The cutoff is
read where the 1.0 dB ripple band ends, 1.0 dB below the gain at 10 kHz.

## Electrical characteristics

Min and max are over the three corners: tt (1.8 V, 27 C), ss_cold (slow, 1.62 V, -40 C, resistors
and capacitors high) and ff_hot (fast, 1.98 V, 85 C, resistors and capacitors low); the corner of
each is in parentheses. Typ is tt. The mismatch column is ten fixed seeds, at tt unless the parameter names ff_hot. Every filter
figure is simulated with the drawn transconductor's extraction in every unit slot and the
schematic of the tuning string and bias ("extracted"); the model rows compare the real-number
model with that. A row that is not met says so; its reason is listed under Open items.

<!-- table: written by tcl/datasheet.tcl from the clean-clone run of .ci/run on commit "Model records at the corners and crossings of the resized, redrawn design" -->

| Parameter | Limit | Min | Typ | Max | Mismatch, ten seeds | Unit | Bench, view | Status |
|---|---|---|---|---|---|---|---|---|
| Passband gain at 10 kHz, code 16, 1 MHz range | 0 dB nominal | -0.25 (ff_hot) | -0.17 | -0.11 (ss_cold) |  | dB | model, extracted | printed |
| Passband gain at 10 kHz, code 16, 500 kHz range | 0 dB nominal | -0.50 (ff_hot) | -0.31 | -0.20 (ss_cold) |  | dB | model, extracted | printed |
| Stopband tone rejection, 4 MHz against 100 kHz | at least 30 dB | 32.8 (ss_cold) | 33.1 | 33.5 (ff_hot) |  | dB | func, extracted | met |
| Cutoff error after trim, 1 MHz range | within 3 % | -0.96 (tt) | -0.96 | 0.99 (ss_cold) |  | % | trim, extracted | met |
| Cutoff error after trim, 500 kHz range | within 3 % | -1.99 (ff_hot) | -0.90 | -0.27 (ss_cold) |  | % | trim, extracted | met |
| Cutoff error at code 16, 1 MHz range | printed | -11.5 (ff_hot) | -0.96 | 13.0 (ss_cold) |  | % | trim, extracted | printed |
| Cutoff error at code 16, 500 kHz range | printed | -13.5 (ff_hot) | -0.90 | 16.7 (ss_cold) |  | % | trim, extracted | printed |
| Attenuation from twice the target, 1 MHz range | at least 30 dB | 32.9 (ss_cold) | 33.0 | 33.1 (ff_hot) | 32.8 to 33.2 | dB | trim, extracted | met |
| Attenuation from twice the target, 500 kHz range | at least 30 dB | 33.1 (ff_hot) | 33.1 | 33.1 (ss_cold) | 32.9 to 33.5 | dB | trim, extracted | met |
| Passband ripple, 1 MHz range | at most 1.5 dB | 1.00 (ss_cold) | 1.03 | 1.03 (ff_hot) | 1.01 to 1.06 | dB | trim, extracted | met |
| Passband ripple, 500 kHz range | at most 1.5 dB | 1.00 (tt) | 1.00 | 1.00 (tt) | 1.00 to 1.07 | dB | trim, extracted | met |
| THD, 0.5 Vpp differential at 200 kHz, 1 MHz range | at most -40 dB | -55.0 (ss_cold) | -49.3 | -49.3 (ff_hot) |  | dB | thd, extracted | met |
| THD, 0.5 Vpp differential at 100 kHz, 500 kHz range | at most -40 dB | -54.1 (ss_cold) | -49.3 | -47.7 (ff_hot) |  | dB | thd500k, extracted | met |
| Passband gain at 10 kHz, trimmed code, 1 MHz range | within 0.5 dB | -0.24 (ff_hot) | -0.18 | -0.13 (ss_cold) |  | dB | trim, extracted | met |
| Passband gain at 10 kHz, trimmed code, 500 kHz range | within 0.5 dB | -0.46 (ff_hot) | -0.32 | -0.24 (ss_cold) |  | dB | trim, extracted | met |
| Attenuation from twice the target, 1 MHz range, seeds at ff_hot | at least 30 dB |  |  |  | 32.9 to 33.3 | dB | trim, extracted | met |
| Attenuation from twice the target, 500 kHz range, seeds at ff_hot | at least 30 dB |  |  |  | 32.2 to 33.5 | dB | trim, extracted | met |
| Worst well forward bias, full-scale tone at the cutoff, ff_hot | at most 0.3 V |  | 0.23 (ff_hot) |  | 0.24 to 0.27 | V | wells, extracted | met |
| Output common mode from mid-supply, every code and range | within 20 mV | 0.20 (ss_cold) | 0.25 | 0.28 (ff_hot) | 0.06 to 4.76 | mV | cm, extracted | met |
| Output noise, 10 kHz to 1 MHz, trimmed | printed | 327 (ss_cold) | 388 | 452 (ff_hot) |  | uV | noise, extracted | printed |
| Output noise, 10 kHz to 500 kHz, trimmed | printed | 417 (ss_cold) | 472 | 548 (ff_hot) |  | uV | noise, extracted | printed |
| Dynamic range, 1 MHz range | at least 48 dB |  | 53.2 (tt) |  |  | dB | noise, extracted | met |
| Dynamic range, 500 kHz range | at least 48 dB |  | 51.5 (tt) |  |  | dB | noise, extracted | met |
| Supply power at 1.8 V | at most 4.8 mW |  | 4.18 (tt) |  |  | mW | power, extracted | met |
| CMFB loop phase margin, worst node, code and range | at least 45 degrees | 64.0 (ff_hot) | 66.9 | 66.9 (tt) |  | deg | stab, extracted | met |
| Regulate loop phase margin | at least 45 degrees | 55.7 (ss_cold) | 55.7 | 56.8 (ff_hot) |  | deg | stab, extracted | met |
| Start-up after a 1 us supply ramp, register in the loop | at most 50 us | 26.2 (ff_hot) | 31.1 | 40.4 (ss_cold) |  | us | startup, extracted | met |
| Worst well forward bias from the supply ramp through code and range loads | at most 0.3 V | 0.11 (tt) | 0.11 | 0.17 (ff_hot) |  | V | startup, extracted | met |
| Unit offset, 1 MHz range, one sigma | at most 5 mV |  |  |  | 10.4 at one sigma | mV | offset, extracted | unmet (fail) |
| Unit offset, 500 kHz range, one sigma | at most 5 mV |  |  |  | 15.3 at one sigma | mV | offset, extracted | unmet (fail) |
| Model -3 dB frequency against the transistors, code 16 | within 5 % | -0.42 (ff_hot) | -0.11 | -0.06 (ss_cold) |  | % | model, model against extracted | met |

<!-- end of table -->

The start-up forward-bias row holds from a first ramp of a discharged supply. A supply that
falls to 0 V, or dips below 1.62 V, and returns within 20 us forward-biases the wells beyond
0.3 V for a few microseconds, and then the filter recovers.

## Curves

![Trimmed response of both ranges at the three corners](datasheet_response.png)

![The model's cutoff against code at the three corners](datasheet_trim.png)

![Output noise density at tt](datasheet_noise.png)

![The drawn transconductor (bdota)](bdota_layout.png)

## Real-number model

`model/reelf_model.sv` is a real-number SystemVerilog model of the filter for chip simulation in
Icarus (`iverilog -g2012`). Its ports are real inp, inn, outp and outn with code[4:0] and rng.
It reads a parameter file of one corner (`+reelf_params=FILE`, default `reelf_tt.params` in the
working folder); `model/reelf_tt.params` is the typical one, and the model bench writes one for
each corner from the unit, tunestr and bias simulated there. An unknown code or range drives
both outputs to NaN. Its fixed step is 5 ns by default (parameter STEP_NS).

Against the transistors (model bench, code 16, the run named in the table), the model's -3 dB
frequency is within -0.11 % at tt, -0.06 % at ss_cold and -0.42 % at ff_hot on the worse range,
and its cutoff at -1.0 dB within 0.16, 0.06 and 0.87 %. At the eight crossings of the ranges the
-3 dB error stays within 0.53 %, and the model trims within 2 % at each (`doc/model_records.md`,
outside CI). No code's passband droops through -1.0 dB at any corner or crossing of those records.

## Open items

The figures that are not met are listed in `signoff/pending` with their reasons and best
figures. At the time of the run named in the table they are:

| Row | Limit | Best figure | Reason |
|---|---|---|---|
| Unit offset at code 16, 1 MHz and 500 kHz ranges | at most 5 mV at one sigma | 10.4 and 15.3 mV (extracted, fourth attempt); 6.9 and 7.4 mV on the schematic with every offset device at four times its area, taken back | the MB pair and the regulate amplifiers' difference times gds/gmb set it; the area that 5 mV needs takes the regulate loop and MB's triode margin with it |
| Crossings of the ranges | trim within 3 %, the project's headroom bounds | trim within 1.9 % at all eight, at codes 3 to 28; well headroom 22.6 mV against 30 mV at two crossings (unit bench) | `doc/crossings.md` |
| Level-shift replica in bias, drawn | the wells within their window with both drawn | not drawn yet | the drawn M5 islands lower both wells by 93 mV against an unstressed replica |

The filter's differential output offset, which the next stage sees, is 1.8 to 52.0 mV over the
ten seeds at code 16 on the worse range (trim bench, extracted, the run named in the table).
