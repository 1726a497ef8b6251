# REELF

REELF is the baseband channel filter of a low-power radio receiver: a fully differential,
third-order elliptic gm-C low-pass filter on SKY130 with a 1 MHz and a 500 kHz range, a 5-bit
cutoff trim, 0 dB of passband gain, a 1.62 to 1.98 V supply and a -40 to 85 C range. The chip
places an I and a Q copy; this is one channel. Every transconductor is a body-driven triode OTA
after Low Voltage CMOS Analog Circuit Design Using Body-Driven Techniques (section 4.4): its
input devices are pfet_01v8 in triode, each in its own n-well, and the signal drives the wells
through res_high_po level shifts. The ladder and its mapping to ten such units follow section 4.6
of the same thesis.

```
            +--------------------------- reelf (filter/reelf.spice) -------------------------+
 inp,inn -->| gin (2 units) --> node 1 --[ gyrator: writers -> node L -> 2+2 readers ]-- node 3 --+--> outp,outn
            | gs (1 unit) and C1 on node 1        C2 from node 1 to node 3    gl (1 unit), C3  |
            |                                                                                |
 code[4:0]->| tunestr: geometric res_high_po string, 5-level switch tree --> vreg; vcm divider |
 rng ------>|                                                                                |
 iref ----->| bias: mirrors, core-current replica, level-shift servo, vddl regulator         |
            +--------------------------------------------------------------------------------+
 bdota unit: 2 x body-driven MB (pfet_01v8, own n-well) fed through res_high_po level shifts,
             2 x regamp (folded cascode) holding VSD = vddl - vreg, cmfbamp on the MB gate line vgmb
```

The transconductance of a unit is g = beta K VSD, so the cutoff follows VSD = vddl - vreg, which
the string sets from a bench current and a resistor tap. Units that drive the same node share one
MB gate line (vgmb) and one CMFB integral node (vgi), so their CMFB amplifiers act as one. Each integrating capacitor has a small
n+ diffusion resistor (res_generic_nd) in series whose phase lead cancels the units' lag; its
temperature coefficient cancels its own corner, so the lead follows the capacitor alone.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | differential input, common mode at mid-supply, driven through 1 kohm per side |
| outp, outn | out | differential output, common mode held at mid-supply, 1 pF per side of load |
| code4 .. code0 | in | cutoff trim code (code[4:0]), logic levels; 16 is the default |
| rng | in | low for the 1 MHz range, high for the 500 kHz range |
| iref | in | 10 uA bench current pushed into the pin |
| vdd, vss | supply | 1.62 to 1.98 V, within the slew limit that the datasheet's pin table gives |

## Results

bdota is drawn (`layout/bdota.tcl`) and every unit slot of the filter simulates Magic's extraction
of it, with its fingers merged back to one device per schematic device and each MB well's whole
junction added (`make extracted`). The columns for tt, ss_cold and ff_hot come from one run of
`.ci/run` on a clean clone with an empty HOME (commit "Model records at the corners and crossings
of the resized, redrawn design", 1720 s on 8 cores), on the resized unit redrawn as a 182 x 161 um
tile. The previous column is the extracted figure of the run that the earlier README named (first
tile, tt / ss_cold / ff_hot). Corners: tt is 1.8 V, 27 C; ss_cold is slow, 1.62 V, -40 C with
resistors and capacitors high; ff_hot is fast, 1.98 V, 85 C with them low. The verdict is SIGNOFF
OPEN: only the unit offset rows fail, and they stand in `signoff/pending` with their reason.
`signoff run signoff/bdota.toml` (DRC, LVS and the drawn cell's rows) ends in SIGNOFF PASS.

| Figure (limit) | previous, tt / ss_cold / ff_hot | tt | ss_cold | ff_hot | Bench | Met |
|---|---|---|---|---|---|---|
| Stopband tone rejection, 4 MHz against 100 kHz (at least 30 dB) | 33.3 / 32.9 / 33.8 | 33.1 | 32.8 | 33.5 | func | yes |
| Cutoff error after trim, 1 MHz range (within 3 %) | +1.40 / +1.82 / +0.95 | -0.96 | +0.99 | -0.05 | trim | yes |
| Cutoff error after trim, 500 kHz range (within 3 %) | +1.34 / -2.07 / +1.55 | -0.90 | -0.27 | -1.99 | trim | yes |
| Cutoff error at code 16, 1 MHz range (printed) | -2.6 / +14.2 / -14.5 | -0.96 | +13.0 | -11.5 | trim | printed |
| Cutoff error at code 16, 500 kHz range (printed) | -3.1 / +21.2 / -19.1 | -0.90 | +16.7 | -13.5 | trim | printed |
| Attenuation from twice the target, 1 MHz (at least 30 dB) | 33.14 / 32.65 / 33.21 | 33.01 | 32.93 | 33.07 | trim | yes |
| Attenuation from twice the target, 500 kHz (at least 30 dB) | 31.98 / 33.37 / 30.51 | 33.13 | 33.14 | 33.10 | trim | yes |
| Attenuation, ten seeds at ff_hot, 1 MHz / 500 kHz (at least 30 dB, project rows) | | | | 32.89 / 32.25 | trim | yes |
| Passband ripple, 1 MHz range (at most 1.5 dB) | 1.12 / 1.00 / 1.17 | 1.03 | 1.00 | 1.03 | trim | yes |
| Passband ripple, 500 kHz range (at most 1.5 dB) | 1.00 / 1.00 / 1.00 | 1.00 | 1.00 | 1.00 | trim | yes |
| Passband gain at 10 kHz, trimmed, 1 MHz / 500 kHz (within 0.5 dB, project rows) | | -0.18 / -0.32 | -0.13 / -0.24 | -0.24 / -0.46 | trim | yes |
| THD, 0.5 Vpp at 200 kHz, 1 MHz range (at most -40 dB; -46 dB stretch) | -51.1 / -57.2 / -49.1 | -49.3 | -55.0 | -49.3 | thd | yes (stretch too) |
| THD, 0.5 Vpp at 100 kHz, 500 kHz range (at most -40 dB, project row) | | -49.3 | -54.1 | -47.7 | thd500k | yes |
| Output common mode from mid-supply, every code and range (within 20 mV) | 0.31 / 0.24 / 0.39 | 0.25 | 0.20 | 0.28 | cm | yes |
| Dynamic range, 1 MHz range (at least 48 dB; 54 dB stretch) | 49.7 | 53.2 | | | noise | yes (stretch no) |
| Dynamic range, 500 kHz range (at least 48 dB; 54 dB stretch) | 49.1 | 51.5 | | | noise | yes (stretch no) |
| Power at 1.8 V (at most 4.8 mW) | 3.31 | 4.18 | | | power | yes |
| CMFB loop phase margin, worst node, code and range (at least 45 degrees) | 63.3 / 67.3 / 58.5 | 66.9 | 66.5 | 64.0 | stab | yes |
| Regulate loop phase margin (at least 45 degrees) | 60.9 / 60.0 / 62.1 | 55.7 | 55.7 | 56.8 | stab | yes |
| Start-up after a 1 us supply ramp, register in transistors on the code pins (at most 50 us) | 13.7 / 32.0 / 13.85 | 31.1 | 40.4 | 26.2 | startup | yes |
| Worst MB well forward bias from a first ramp of a discharged supply through code and range loads (at most 0.3 V, project row) | 0.647 at ff_hot, first start-up | 0.114 | 0.116 | 0.171 | startup | yes |
| MB margin above VSD, worse range (at least 50 mV, project row) | 19.0 / 20.4 / 17.6 | 53.9 | 51.0 | 54.6 | op | yes |
| Worst well forward bias, full-scale tone at the cutoff, nominal and ten seeds (at most 0.3 V, project rows) | | | | 0.231, 0.266 | wells | yes |
| Integrator phase error at the cutoff, least to largest (within 0.5 degree, project rows) | -0.77..-0.43 / -1.40..-0.74 / -0.23..+0.02 | -0.25..+0.04 | -0.43..-0.24 | -0.07..+0.43 | integrator | yes |
| Model -3 dB frequency against the transistors, code 16, worse range (within 5 %) | -0.33 / -0.17 / -0.96 | -0.11 | -0.06 | -0.42 | model | yes |
| Logic bench failures, reset test included (0); register RTL around the model | 0 | 0 | | | logic | yes |
| Flow violations; setup and hold slack at slow and fast, 5 % derate (0; at least 0 ns) | 0; 9.88, 0.93, 9.96, 0.26 ns | 0; 9.88, 0.93, 9.96, 0.26 ns | | | flow | yes |

Mismatch (ten seeds, extracted): after trim at tt the attenuation is at least 32.84 dB and the
ripple at most 1.07 dB on both ranges; MB stays 35.8 mV or more above VSD; the output common mode
is within 4.8 mV (2.1 mV at one sigma against the project's 6.7 mV); the regulate amplifiers'
offset is 1.0 to 1.6 mV at one sigma against 2 mV. The unit offset, measured at code 16 (not at the
trimmed code), is 10.4 mV on the 1 MHz range and 15.3 mV on the 500 kHz range at one sigma against
5 mV, open after four recorded attempts. The filter's differential output offset at code 16 is 1.8
to 52.0 mV over the ten seeds, which the next stage sees. The planted CMFB sense fault crosses the
sense inputs in the schematic and in `layout/bdota.tcl`, its build remakes the layout and the
extraction, and the run catches it on cmfb_range. The planted range-select fault feeds tunestr's
half-current sink from rng instead of rng_b and is caught on model_untrimmed_1m. The planted logic
fault resets the register to code 0, and the logic bench catches it. The planted layout fault of
`signoff/bdota.toml` is caught by LVS.

The drawn cell's own rows (`signoff run signoff/bdota.toml`, extracted): 19.45 fF of wiring on each
MB well (at most 20), twin nets within 2.01 % and twin couplings within 1.79 % (at most 5 each),
0.12 mV of offset from the drawn diffusion stress (at most 0.5), and 29,302 um2 (at most 30,000).
The crossings (`make crossings`, outside CI, in `doc/crossings.md`) trim within 1.9 % on both ranges
at all eight, at codes 3 to 28. Other open items, which gate nothing in CI, are listed in
`signoff/pending`: the bias cell's level-shift replica must be drawn as M5 is, since the drawn
stress lowers both wells by 93 mV against an undrawn replica; the diffusion resistors' contact
heads; and the well junction entered as capacitors, because the sign-off takes no diode.

What moved from the previous run and why:

- Both ranges now hold one MB margin (53.9 mV at tt against 19.0 mV on the 500 kHz range before).
  MB is W=24 L=0.3, the regulate amplifier holds the bias replica's drain, rng raises the regulate
  amplifiers' current on the 500 kHz range, and MC's gate has a MIM to vddl. The 500 kHz range's
  THD, passband gain and attenuation came up with the margin, and the dynamic range rose by 2.4 to
  3.5 dB with the larger regulate amplifiers and sinks. Power rose from 3.31 to 4.18 mW for the same
  reasons.
- The string's 500 kHz share is 0.53 instead of 0.59, so both ranges trim to code 16 at tt and the
  fastest crossing keeps codes below its pick.
- The start-up holds the level-shift sources on until the replica's input is near vcm, an RC
  orders the range switch's currents and a MIM from vreg to vddl spreads a code step. The worst
  well forward bias fell from 0.647 V to 0.171 V, and start-up now counts the wells as settled,
  which is why it reads longer (40.4 us at ss_cold).
- The tile is a mirror image with local well wiring (19.45 fF against 83 fF per well). The ladder
  was refitted to its extraction, with 20 um wide n+ diffusion series resistors, which moved the
  integrator phase error from -1.40..+0.02 to -0.43..+0.43 degree over the corners.
- The regulate loop's margin fell by about 5 degrees with the larger MC and its gate capacitor, and
  stays above 55 degrees.

## Model, trim register and flow

`model/reelf_model.sv` is a real-number SystemVerilog model of the filter for chip simulation in
Icarus. It holds the three nodes of the ladder with their units, MIM capacitors and series
resistors, and each unit's transconductance, output and input conductance, input, well and output
capacitance, output common mode and excess delay come from a parameter file of one corner. The
model bench makes that file from one unit with tunestr and bias at codes 0, 16 and 31 of both
ranges and from the filter's own capacitors at the corner of the run, then compares the model's
-3 dB frequency at code 16 with the transistor filter's. `make model-params` writes the typical
file the model reads by default (`model/reelf_tt.params`).

`rtl/reelf_trim.sv` holds the code and the range; reset gives code 16 on the 1 MHz range. The
logic bench drives it around the model through every code on both ranges and checks that each
step raises the model's cutoff. `flow/run.tcl` takes it through the PDK's stock OpenROAD flow
(sky130hd, four Liberty corners, 5 % derate, `doc/flow.md`). Its synthesised netlist, as the
kit's standard cells in transistors, drives the code and range pins of the start-up bench.

Long records run on the model outside CI: `make model-records` (the cutoff at every code of both
ranges at the three corners) and `make model-crossings` (the same at the eight crossings), into
`doc/model_records.md`. `doc/datasheet.md` states every figure with the bench, corner and view
that made it.

![Typical response of both ranges at code 16](doc/response.png)

The plot is the response at code 16, before trim, from `make response` (tt, schematic, first cut).

The drawn transconductor, from `make layout-png`:

![bdota layout](doc/bdota_layout.png)

## Use

    make            # netlists of every cell from the xschem sources, then the typical response
    make layout     # bdota drawn in Magic (build/layout/bdota.gds)
    make extracted  # its extraction with the fingers merged, as the filter simulates it
    make register   # the trim register in the kit's standard cells as transistors (build/netlist/reelf_trim.spice)
    make test       # the Tcl tests, then signoff run on each configuration in signoff/
    make crossings  # block benches and the trim at the crossings of the ranges, outside CI
    make model-params     # the model's typical parameter file, from the model bench at tt
    make model-records    # the model's trim curve at the three corners, outside CI
    make model-crossings  # the model bench and trim curve at the crossings, outside CI
    make datasheet        # the datasheet's table and plots from build/signoff/reelf and the records

`make test` is the test command of CI (`.ci/run`, which also installs the Debian packages it
needs). It needs ngspice, xschem, Magic, KLayout, netgen, Yosys, OpenROAD with OpenSTA and its flow
scripts in `$FLOW_HOME`, Icarus Verilog, the SKY130 PDK in `$PDK_ROOT` and the
`signoff` command, which is the project's sign-off tool: it builds nothing, runs the benches
listed in `signoff/reelf.toml` at every corner, checks the drawn bdota in DRC and LVS
(`signoff/bdota.toml`), and judges each figure against the specification. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending
list.

A whole run of `.ci/run` on a clean clone took 28.7 minutes on 8 cores (1720 s, the run behind the
table above, with nothing else on the machine), against the 30 minutes CI aims at. The two
configurations run side by side, ngspice uses its KLU solver, and the stab, model and start-up
benches run their decks at once. The cm bench's 64 operating points per run, each of which needs
gmin stepping, over three corners and ten seeds, and the ten seeded runs at ff_hot of the trim and
wells benches are the largest shares. Each ngspice run of the whole filter takes about 0.5 GB, so a
run of CI beside other simulation work on a 24 GB machine can be stopped by the kernel's
out-of-memory killer.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells bdota, tunestr and bias with their subcells, one block a schematic, netlisted by `make netlist` |
| `layout/` | `bdota.tcl`, which draws bdota in Magic from the kit's device procedures (`make layout` writes `build/layout/bdota.gds`), and `png.py`, which renders it (`make layout-png`) |
| `rtl/` | `reelf_trim.sv`, the trim register that drives the code and rng pins, and `synth.tcl`, which synthesises it with Yosys to sky130_fd_sc_hd cells (`make register`) |
| `model/` | `reelf_model.sv`, the real-number model, and `reelf_tt.params`, its typical parameters (written by `make model-params`) |
| `flow/` | the trim register's configuration of the stock OpenROAD flow and `run.tcl`, the flow bench |
| `filter/` | `reelf.spice`, the ladder of ten units, and `ladder.tcl`, which prints the prototype and sizes the capacitors |
| `benches/` | the filter benches, the block benches (`unit_op.sp`, `tunestr_dc.sp`, `bias_op.sp`, `bias_loops.sp`), the model's unit and passives decks and testbenches (`model_*`, `logic_tb.sv`) and the post-run scripts |
| `tcl/` | measurements (cutoff, -3 dB, ripple, attenuation, THD, noise, dynamic range), `trim::pick`, loop gain, plots, the model's parameter extraction (`model.tcl`), the model records and the datasheet's generator, and `cellnet.tcl`, which writes the synthesised register as instances of the kit's transistor-level cells |
| `tests/` | tcltest cases; inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the filter, and the drawn bdota on its own), the locked limits and the pending list |
| `doc/` | design review table, design notes, plots |
