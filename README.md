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
res_high_po in series whose phase lead cancels the lag of the units' well pole.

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

All figures come from the schematic netlists (the drawn bdota is not yet in the filter) in one run of
`signoff run signoff/reelf.toml`; the bench that made each is named. Corners: tt is 1.8 V,
27 C; ss_cold is slow, 1.62 V, -40 C with resistors and capacitors high; ff_hot is fast,
1.98 V, 85 C with them low. Mismatch rows are ten fixed seeds at tt. The current verdict is
SIGNOFF OPEN: every row that is not met stands in `signoff/pending` with its reason.

| Figure (specification limit) | tt | ss_cold | ff_hot | Bench | Met |
|---|---|---|---|---|---|
| Stopband tone rejection, 4 MHz against 100 kHz (at least 30 dB) | 32.7 | 32.6 | 32.9 | func | yes |
| Cutoff error after trim, 1 MHz range (within 3 %) | +0.72 | -0.35 | -1.39 | trim | yes |
| Cutoff error after trim, 500 kHz range (within 3 %) | -1.25 | +0.99 | -1.97 | trim | yes |
| Cutoff error at code 16, 1 MHz range (printed) | +0.72 | +14.4 | -8.3 | trim | printed |
| Cutoff error at code 16, 500 kHz range (printed) | -22.6 | -6.9 | -32.8 | trim | printed |
| Attenuation from twice the target, 1 MHz (at least 30 dB) | 32.68 | 32.67 | 32.66 | trim | yes |
| Attenuation from twice the target, 500 kHz (at least 30 dB) | 32.56 | 32.32 | 32.47 | trim | yes |
| Attenuation, mismatch, worst seed (at least 30 dB) | 32.07 / 30.96 (1 MHz / 500 kHz) | | | trim | yes |
| Passband ripple, 1 MHz range (at most 1.5 dB) | 0.90 | 0.90 | 0.91 | trim | yes |
| Passband ripple, 500 kHz range (at most 1.5 dB) | 0.90 | 0.90 | 0.90 | trim | yes |
| Passband ripple, mismatch, worst seed (at most 1.5 dB) | 0.98 / 0.97 | | | trim | yes |
| THD, 0.5 Vpp at 200 kHz, 1 MHz range (at most -40 dB; -46 dB stretch) | -44.5 | -46.7 | -42.7 | thd | yes (stretch no) |
| Output common mode from mid-supply, every code and range (within 20 mV) | 0.79 | 0.67 | 1.01 | cm | yes |
| Output common mode, mismatch, worst seed (within 20 mV) | 15.3 | | | cm | yes |
| Dynamic range, 1 MHz range (at least 48 dB; 54 dB stretch) | 48.5 | | | noise | yes (stretch no) |
| Dynamic range, 500 kHz range (at least 48 dB; 54 dB stretch) | 48.9 | | | noise | yes (stretch no) |
| Power at 1.8 V (at most 4.8 mW) | 3.56 | | | power | yes |
| CMFB loop phase margin, worst node, code and range (at least 45 degrees) | 41.2 | 66.4 | 27.2 | stab | no |
| Regulate loop phase margin (at least 45 degrees) | 49.3 | 44.1 | 53.7 | stab | no |
| Start-up after a 1 us supply ramp (at most 50 us) | 27.5 | 36.4 | 26.1 | startup | yes |

The model, the trim register and its flow rows are not built yet. The rows of the project's design
review are in `signoff/reelf.toml` and in the same run; the ones not met are listed in
`signoff/pending`, and the review table in `doc/` gives the finding behind each.

![Typical response of both ranges at code 16](doc/response.png)

The plot is the response at code 16, before trim, from `make response` (tt, schematic). The
1 MHz range sits at 1007 kHz and the 500 kHz range at 387 kHz there; the trim brings both within
the specification's 3 %.

## Use

    make            # netlists of every cell from the xschem sources, then the typical response
    make test       # the Tcl tests, then signoff run on each configuration in signoff/

`make test` is the test command of CI (`.ci/run`, which also installs the Debian packages it
needs). It needs ngspice, xschem, the SKY130 PDK in `$PDK_ROOT` and the `signoff` command, which
is the project's sign-off tool: it builds nothing, runs the benches listed in
`signoff/reelf.toml` at every corner, and judges each figure against the specification. Only a
last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
the pending list.

A whole run takes about 13 minutes on 8 cores (about 95 CPU-minutes). Each command bench prints
the CPU time of its ngspice runs as `cpu_s`, and each plain deck's post script prints the wall
time of its single-threaded run as `wall_s`. In seconds, from the CI run on a clean clone (the
plain decks' times are wall times with eight runs sharing the cores):

| Bench | tt | ss_cold | ff_hot | Measured as |
|---|---|---|---|---|
| func | 222 | 239 | 254 | wall_s |
| cm | 158 | 248 | 161 | wall_s |
| startup | 79 | 107 | 83 | wall_s |
| integrator | 12 | 19 | 13 | wall_s |
| kick | 41 | 53 | 35 | wall_s |
| trim | 45 | 60 | 50 | cpu_s |
| thd | 128 | 140 | 132 | cpu_s |
| noise | 50 | 75 | 59 | cpu_s |
| stab | 220 | 324 | 220 | cpu_s |
| power | 19 | 26 | 25 | cpu_s |
| op | 15 | 22 | 17 | cpu_s |

The trim and cm benches also run once for each of ten seeds at tt.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells bdota, tunestr and bias with their subcells, one block a schematic, netlisted by `make netlist` |
| `layout/` | `bdota.tcl`, which draws bdota in Magic from the kit's device procedures (`make layout` writes `build/layout/bdota.gds`), and `png.py`, which renders it (`make layout-png`) |
| `filter/` | `reelf.spice`, the ladder of ten units, and `ladder.tcl`, which prints the prototype and sizes the capacitors |
| `benches/` | the filter benches, the block benches (`unit_op.sp`, `tunestr_dc.sp`, `bias_op.sp`, `bias_loops.sp`) and the post-run scripts |
| `tcl/` | measurements (cutoff, ripple, attenuation, THD, noise, dynamic range), `trim::pick`, loop gain, plots |
| `tests/` | tcltest cases; inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the filter, and the drawn bdota on its own), the locked limits and the pending list |
| `doc/` | design review table, design notes, plots |
