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
| vdd, vss | supply | 1.62 to 1.98 V |

## Results

bdota is drawn (`layout/bdota.tcl`) and every unit slot of the filter simulates Magic's extraction
of it, with its fingers merged back to one device per schematic device (`make extracted`). The
extracted columns below come from one run of `.ci/run` on a clean clone with an empty HOME
(commit "Parameter currency row judged at typical, where the committed file belongs"), and the
first cut's schematic figures at tt from the README of that cut stand beside them. The last three
rows come from the same run and name their own view. Corners: tt is 1.8 V, 27 C; ss_cold is slow,
1.62 V, -40 C with resistors and capacitors high; ff_hot is fast, 1.98 V, 85 C with them low.
Mismatch rows are ten fixed seeds at tt. The verdict is SIGNOFF OPEN: every row that is not met
stands in `signoff/pending` with its reason. `signoff run signoff/bdota.toml` (DRC, LVS and the
unit's well row on the extraction) ends in SIGNOFF PASS.

| Figure (specification limit) | first cut, schematic, tt | tt | ss_cold | ff_hot | Bench | Met |
|---|---|---|---|---|---|---|
| Stopband tone rejection, 4 MHz against 100 kHz (at least 30 dB) | 32.7 | 33.3 | 32.9 | 33.8 | func | yes |
| Cutoff error after trim, 1 MHz range (within 3 %) | +0.72 | +1.40 | +1.82 | +0.95 | trim | yes |
| Cutoff error after trim, 500 kHz range (within 3 %) | -1.25 | +1.34 | -2.07 | +1.55 | trim | yes |
| Cutoff error at code 16, 1 MHz range (printed) | +0.72 | -2.6 | +14.2 | -14.5 | trim | printed |
| Cutoff error at code 16, 500 kHz range (printed) | -22.6 | -3.1 | +21.2 | -19.1 | trim | printed |
| Attenuation from twice the target, 1 MHz (at least 30 dB) | 32.68 | 33.14 | 32.65 | 33.21 | trim | yes |
| Attenuation from twice the target, 500 kHz (at least 30 dB) | 32.56 | 31.98 | 33.37 | 30.51 | trim | yes |
| Passband ripple, 1 MHz range (at most 1.5 dB) | 0.90 | 1.12 | 1.00 | 1.17 | trim | yes |
| Passband ripple, 500 kHz range (at most 1.5 dB) | 0.90 | 1.00 | 1.00 | 1.00 | trim | yes |
| THD, 0.5 Vpp at 200 kHz, 1 MHz range (at most -40 dB; -46 dB stretch) | -44.5 | -51.1 | -57.2 | -49.1 | thd | yes (stretch too) |
| Output common mode from mid-supply, every code and range (within 20 mV) | 0.79 | 0.31 | 0.24 | 0.39 | cm | yes |
| Dynamic range, 1 MHz range (at least 48 dB; 54 dB stretch) | 48.5 | 49.7 | | | noise | yes (stretch no) |
| Dynamic range, 500 kHz range (at least 48 dB; 54 dB stretch) | 48.9 | 49.1 | | | noise | yes (stretch no) |
| Power at 1.8 V (at most 4.8 mW) | 3.56 | 3.31 | | | power | yes |
| CMFB loop phase margin, worst node, code and range (at least 45 degrees) | 41.2 | 63.3 | 67.3 | 58.5 | stab | yes |
| Regulate loop phase margin (at least 45 degrees) | 49.3 | 60.9 | 60.0 | 62.1 | stab | yes |
| Start-up after a 1 us supply ramp, trim register in transistors on the code pins (at most 50 us) | 27.5 | 13.7 | 32.0 | 13.85 | startup | yes |
| Model -3 dB frequency against the transistors, code 16, worse range (within 5 %); model against extracted | | -0.33 | -0.17 | -0.96 | model | yes |
| Logic bench failures, reset test included (0); register RTL around the model | | 0 | | | logic | yes |
| Flow violations; setup and hold slack at slow and fast, 5 % derate (0; at least 0 ns); the register routed by the stock flow, its own Liberty corners | | 0; 9.88, 0.93, 9.96, 0.26 ns | | | flow | yes |

Mismatch (ten seeds at tt, extracted): attenuation at least 31.2 dB and ripple at most 1.20 dB on
both ranges after trim, output common mode within 7.3 mV (4.0 mV at one sigma against the
project's 6.7 mV), unit offset 13.9 and 18.9 mV at one sigma against 5 mV (open), and a
differential output offset at the trimmed code of 2.7 to 62.8 mV over the ten seeds, which the
next stage sees. The planted CMFB sense fault crosses the sense inputs in the schematic and in
`layout/bdota.tcl`, its build remakes the layout and the extraction, and the run catches it on
cmfb_range. The planted range-select fault feeds tunestr's half-current sink from rng instead of
rng_b, and the model's cutoff at code 16 leaves the estimated untrimmed spread (row
model_untrimmed_1m). The planted logic fault resets the register to code 0, and the logic bench
catches it. The planted layout fault of `signoff/bdota.toml` is caught by LVS.

The open project rows are the MB margin on the 500 kHz range (17.6 mV at ff_hot against 50 mV,
held there for noise), MB leaving triode in two of ten seeds (-5.5 mV) and the unit offset. The
integrator phase error is -0.27 to +0.26 degree over the three corners (integrator bench,
extracted). The crossings of the ranges
(`make crossings`, outside CI, in `doc/crossings.md`) trim within 2.1 % on both ranges at all
eight, with ripple at most 1.41 dB.

What moved from the first cut and why:

- The ladder is now designed for 1.0 dB of ripple with the stopband edge at 1.94 fc (33.5 dB), and
  the cutoff is read at -1.0 dB, where that ripple band ends. The extracted wells carry 83 fF each,
  and the series resistors' lead that cancels their lag follows the resistor and MIM corners while
  the well lag does not, so the integrators kept -0.72 to +0.75 degree over the corners; with the
  0.9 dB prototype that took the 500 kHz range's attenuation to 29.98 dB at ff_hot. The series
  resistors are now n+ diffusion, whose lead follows the MIM alone. The ripple
  figure is now 1.0 dB at least, by its definition.
- The cutoff at code 16 fell 2.6 % at tt, because the capacitors were sized for the extracted g
  (MB drawn as 6.25 um fingers, 2.6 % above the schematic) together with the extraction's larger
  unit capacitance. Code 17 is picked. The 500 kHz range now sits near the 1 MHz range's code,
  since the string takes 0.59 of its current on that range.
- The regulate loop gained 16 to 19 degrees on the extraction from a 16 x 16 um MIM on each
  regamp's tail, which takes the NMOS mirror's pole out of the loop without touching its noise.
- THD improved by 7 dB at tt, because x0 now falls when hot and the larger level-shift source keeps
  the well current source in saturation.
- The dynamic range rose 1.2 dB at tt on the 1 MHz range with the larger, longer sinks and the lower
  vddl, and the regulate amplifiers still carry 79 % of the noise.
- The CMFB loop of node L, now with a faster follower, no longer sets the worst margin. Half of
  each node's integral capacitor goes to vdd, so the supply ramp starts vgi near its working point
  and the output common mode settles well inside the start-up limit at ss_cold.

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

A whole run of `.ci/run` on a clean clone took 13.5 minutes on 8 cores (810 s, the run behind the
table above, with nothing else on the machine), against the 30 minutes CI aims at. The two
configurations run side by side, ngspice uses its KLU solver, and the stab, model and start-up
benches run their decks at once. The cm bench's 64 operating points, each of which needs gmin
stepping, are the largest share: up to 281 s of wall time for one of its thirteen runs. Each
ngspice run of the whole filter takes about 0.5 GB, so a run of CI beside other simulation work
on a 24 GB machine was stopped by the kernel's out-of-memory killer.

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
