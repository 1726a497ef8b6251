# Design notes

Each failure met while building the first cut, with its cause and what was done. Figures are from
the schematic at the corner named; the block benches are `benches/unit_op.sp`,
`benches/tunestr_dc.sp`, `benches/bias_op.sp` and `benches/bias_loops.sp`, and the filter benches are
those of `signoff/reelf.toml`.

## Transconductor (bdota, regamp, cmfbamp)

- **Core sink in triode at code 31.** At VSD 0.17 V the core current is 87 to 101 uA, 5.5 to
  6.3 uA/um in a W=16 sink, while vcn is made for 2.5 uA/um, so the L=2 device left saturation and
  the unit's DC gain fell to 37 to 40 dB. The core sink, its cascode and the ibn reference are now
  W=64 nf=16, which gives 59.5 dB or more at every code (integrator bench, tt).
- **Level-shift sink at the edge of triode.** W=4 at 15.6 to 21 uA left Vds 0.229 V against a Vdsat
  of 0.231 V at tt. Both devices of every level-shift sink, and the servo's replica, are now W=8.
- **CMFB integral sink.** A fixed stack of 4 x W=1 L=2 gave 0.50 uA instead of 0.61 uA and an
  output common-mode error of -18.8 mV. The integral path now balances mirrored copies of both
  sides.
- **Integral mirrors at unequal drain voltages.** Channel-length modulation gave 6 to 7 % of error,
  5.7 mV of output common mode at ff_hot. The mirror diode is referred to vgmb so that both drains
  sit one VGS above it (within 1 mV now).
- **CMFB follower sink in triode.** Biased at the ibcm density its Vdsat is 0.16 V, and vgmb sits at
  0.11 V at ss_cold, VSD 0.17 V. A local 0.25 uA/um mirror now biases it (margin +63 mV).
- **Regulate loop at 34 to 39 degrees.** With a 10 uA regamp tail the loop crossed at 98 to
  126 MHz. A 5 uA tail with 7.5 uA fold sources gives 46 to 85 MHz with 49 to 65 degrees.
- **CMFB loop zero too high.** With the zero at 5 MHz the unit's common-mode loop had 33 degrees at
  VSD 0.03 V. A 1.5x proportional push and 1/64 integral copies put the zero near 0.25 MHz.
- **MC gate above the regamp's ceiling at ff_hot.** With MC at W=40 L=0.5 the regamp output sat
  8 mV too high at VSD 0.03 V. W=44 L=0.55 leaves +10 mV there and +44 mV at ss_cold, VSD 0.17 V.
- **Node L's common-mode loop at 27 degrees (pm_cmfb, pm_cmfb_nodel).** The loop gain is the
  CMFB gain times the MB gate transconductance, beta times VSD, so its crossing moves 5.7 to 1 over
  codes and ranges. Node L has only its two writers on about 22 pF, and on the 500 kHz range at
  code 0 it crossed at 0.31 MHz, just above the integral zero (27.2 degrees at ff_hot, 41.2 at tt).
  The follower sink is now W=50 (12.5 uA), which leaves the follower about 5 uA against 12.5 uA
  before. Its lower gm raises the proportional gain and lowers the zero together, so their ratio
  moves by about 4. Node L then crosses at 0.41 MHz with 68.3 degrees at ff_hot. The worst node,
  code and range over the three corners is now 63.5 degrees (node 1 at ss_cold, code 31, 17 MHz).
  The integral copy current and capacitor are unchanged, so the integral node slews as fast as
  before.
- **Integrators of one node with no common equilibrium (F6).** Only vgmb was joined between the
  units of a node, and each unit kept its own 2 pF integral node. Under mismatch the copies of one
  node cannot all balance at one vgmb, so all but one integrator rail. The integral node is now a
  bdota port (vgi), joined per node like vgmb (vgi1, vgil, vgi3). The op bench prints the worst
  integral node's room between its two current sources (integral_mv, rows integral_range and
  integral_range_mismatch).
- **Output common mode spread under mismatch.** Ten seeds gave 15.3 mV worst and 9.2 mV rms of
  deviation, so three sigma was near 28 mV. The integral mirrors were the smallest devices of the
  DC path (M12, M13 at 2 um2 and M14, M15 at 1.25 um2, copying the W=8 L=1 loads at 1/64), and the
  sense pair was 4 um2. They are now 8 um2 (W=1 L=8), 5 um2 (W=1 L=5) and 16 um2 (W=16 L=1), and
  the shared integrator of each node averages its units' errors. The cm bench now also prints
  the signed worst deviation, whose sigma over the seeds is the row output_cm_sigma. Ten seeds at
  tt now give 2.37 mV of sigma and 4.38 mV worst, and the nominal deviation is 0.32, 0.25 and
  0.40 mV at tt, ss_cold and ff_hot (cm bench, schematic). The vcm divider in tunestr was not
  changed. The op bench's mismatch run (ten seeds, tt) leaves every shared integral node 448 to
  485 mV inside the range of its two current sources. The power bench gives 3.64 mW at tt.
- **Regamp and MC change taken back (dynamic range).** With the 7.5 uA regamp tail, the W=1 L=1
  mirror and MC at W=52 L=0.65 the noise bench gave 47.3 dB of dynamic range at tt on both ranges
  (48.5 and 48.9 dB before), with 85 % of the noise power in the regulate amplifiers. Every regamp
  and MC size is back to the first cut, so pm_regulate (44.1 degrees at ss_cold) and regamp_high
  (-22.3 mV at ff_hot) stay open. The noise bench was not rerun after the change was taken back.
- **Regulate loop at 44 degrees at ss_cold (pm_regulate).** The regamp's NMOS mirror (W=2 L=2)
  put a pole near 130 MHz under a 100 MHz crossing. At W=1 L=1 the mirror pole moves about four
  times higher, and the loop had 52.0 degrees at ss_cold (range 1, code 31, 111 MHz, stab bench
  on that case alone). The mirror now runs at 5 uA/um, with 87 mV of room on its drain at ss_cold.
- **Regamp output above its PMOS cascode's ceiling (regamp_high).** At ff_hot on the 500 kHz range
  at code 0, MC carries 6 uA in weak inversion with a threshold of 0.29 V, so its gate sat 22 mV
  above the ceiling, while at ss_cold and code 31 the regamp floor left only 39 mV. A longer MC at
  the same W/L raises the threshold more at the small, hot current than at the large, cold one
  (L=0.75: +43 mV against +24 mV of VSG). The larger gate slows the regulate loop and adds
  integrator lag at ff_hot, so each try was checked on the integrator bench at ff_hot:
  1. MC W=60 L=0.75, enough for regamp_high by a sweep of MC alone at the two corner points: the
     regulate loop fell to 22 to 45 MHz and the integrator lag rose to 1.03 degrees (limit 0.5).
  2. The same MC with a 7.5 uA regamp tail (fold sources W=9, every other device scaled to keep
     its density): 0.68 degrees.
  3. MC W=56 L=0.7 with the 7.5 uA tail: 0.56 degrees.
  4. MC W=52 L=0.65 with the 7.5 uA tail: 0.45 degrees (0.46 before any change), regamp_high
     +10.9 mV at ff_hot and regamp_low +20.9 mV at ss_cold. It was later taken back for its noise (below). The faster
     tail alone, with the old MC, gave 43.4 degrees at ss_cold (155 MHz), so the longer MC is also
     what keeps the regulate loop below its mirror pole. The regulate loop now has 53.3 degrees
     at ss_cold, 59.3 at tt and 64.0 at ff_hot, and the longer MC lifts the unit's DC gain on
     node L's capacitor to 53.6 dB at ff_hot (48.2 dB before).
- **Body-to-drain feedthrough.** About 70 fF from each MB well to its drain, against a body gm of
  23 uS at VSD 0.03 V, gave 1.1 degrees of lag. Cross-coupled 6 x 6 um MIM capacitors from each
  input to the opposite output cancel it.
- **Transconductance read low.** Taking g from the load currents alone read low wherever the
  output conductance is comparable to the load's admittance. The unit bench now adds the unit's
  own output admittance, measured with a test current.

## Tuning string (tunestr)

- **VSD 0.63 % high at code 16.** The mirror copy that carries the string current sits at a higher
  Vds than its diode (0.96 against 0.74 V). Every string resistance was scaled by 0.99374.
- **vcm off by 3.3 mV in one mismatch draw.** The 0.35 um divider strips had too little area; the
  divider is now res_high_po_0p69 L=317 (1.6 mV on the same draw).
- **Code sources ignored by op.** The op point took a pulse source's initial value. The tunestr
  bench now sets each pulse to a constant level for its DC points.

## Bias

- **vcp too low for a saturated sink at ss_cold.** pfet_01v8 cascodes need vcp near 0.10 V there;
  a weak-inversion sink (W=20 L=1 nf=2) now makes it.
- **istr low.** First 9.1 uA, because a triode device was sized for twice its branch current, then
  5 % low from channel-length modulation against a plain diode. Its width was halved and every
  internal PMOS copy now comes from a low-voltage cascode reference (10.00 uA at tt).
- **Near-zero-current state.** vcn cascodes the copy that feeds the PMOS reference, which feeds
  vcn, so vcn sat below 0.3 V for 40 us after the ramp. A trickle of 0.08 to 0.21 uA into vcn now
  starts it (settled in 11 to 20 us).
- **MB gate margin spread.** The diode sink of the replica's gate generator varied 0.36 to 0.48 uA;
  W=1 L=12 holds 0.43 to 0.44 uA (L=24 has no model bin).
- **500 kHz core current.** At 80 mV of overdrive MB is in moderate inversion, so halving the margin
  gave 0.30 of the 1 MHz current, not a quarter. A larger switched diode gives 0.27 to 0.29.
- **vgls loop at -13 degrees.** Without the units' level-shift gates (31 pF) the loop was unstable.
  A 7.2 pF MIM on vgls keeps it at 59 degrees alone and 89 to 92 degrees with the units.
- **Servo amplifier offset 3.4 mV.** The symmetric OTA's output sat far from its mirror node with
  L=2 mirrors; L=4 mirrors give about 2 mV.

## Filter

- **Cutoff 11 % low at code 16.** The capacitors were first sized for an assumed 95 uS. They are now
  sized by `tclsh filter/ladder.tcl -g 83u -cin 182f -cout 155f -tau 3.75n` from the unit bench's
  figures at tt, VSD 0.102 V; the 1 MHz range then sits at +0.7 % at code 16.
- **Ripple 1.45 dB at 1 MHz.** The well pole (RLS with 105 fF, near 41 MHz) lags each integrator by
  1.35 degrees at 1 MHz. A res_high_po_5p73 of 178 to 189 ohm in series with each grounded MIM leads
  by w R Cmim^2 / Ctotal, which cancels it; the ripple is back to 0.90 dB on both ranges and the
  integrator's phase error is within -0.19 to +0.04 degrees.
- **500 kHz range 22.6 % slow at code 16 (open).** The replica leaves MB only 17 to 20 mV of
  overdrive above VSD on the 500 kHz range, so MB works near the edge of saturation where its body
  transconductance falls. The trim still finds code 22 at tt, but the range has little room left.

## Benches

- **Probes tied to instance names.** stab edited the cmfbamp and regamp instance lines, and op read
  devices by fixed paths (xm1, x1.xm8), none of which survive extraction. Both now find devices by
  their connections (tcl/netlist.tcl), in the schematic and in a flat extracted cell alike. The
  CMFB sense inputs are every MOSFET gate on outp or outn plus, in the schematic, the cmfbamp
  pins. The regulate probe sits at the gate of MC, the device between outp and xp. Each fails
  with a message when it finds no match or more than it expects.
- **Node probe did not open the CMFB loop.** Each unit's CMFB senses its own outputs, so a probe
  between the unit outputs and the node left every CMFB loop closed on the driver side. The stab
  bench's probed copy has every unit sense on the load side of its node's probe, as it senses the
  node itself.
- **A right-half-plane pole in the replica loop.** The replica drain loop's gain rises in phase
  from 8 degrees to +225 degrees at unity, which unwrapped from DC read as 405 degrees. The margin
  is now taken at the crossing with the phase in (-360, 0], which is its distance from -180.
- **Bias loops read positive below 1 kHz.** Opened at its feedback port, the servo's well loop
  read a gain of -3690 at DC, while a 20 nA kick into the well of the whole filter recovered to
  within 0.1 uV. A DC probe showed why: with the loop opened, the well still reaches the
  amplifier's reference through vddl and the divider on it, and that path sets the residual at the
  probe. The stab bench now judges only the units' loops by their low-frequency sign, and the kick
  bench kicks all four bias loops at every corner, codes 0 and 31 of both ranges.
- **Noise band short of the 500 kHz target.** A decade sweep stops at its last point below the stop
  frequency, 473 kHz here, so the integral had no data up to 500 kHz. The noise sweep now runs to
  1.06 times the target and the integral stops at the target.
- **Run times missing under the sign-off.** The plain decks' post scripts first read ngspice's
  "Total elapsed time" line, which `rusage time` does not print in the sign-off's runs, and its
  "Total analysis time" restarts at every reset. They now take the wall time of the run from the
  times at which its deck and log were written.
- **Garbled and stale figures.** ngspice notes on stderr split an echoed line in a shared log, and a
  failed `let` kept its old value, which the error scan missed because `\b` is a backspace in Tcl's
  regular expressions. Command benches now keep stdout and stderr apart and scan both with `\y`.

## Open

- **Every operating point needs gmin stepping.** Each of the cm bench's 64 points costs about
  3.6 s. The separate CMFB integrators were not the cause: with vgi joined per node the stab and
  op runs still step gmin at every point. The unit bench (bdota alone on ideal bias lines) needs it
  too, while the bias bench alone does not. With vgi, vgmb, gcp and gcn held by sources at their
  solved values it still steps, and only with the outputs held as well does Newton converge from
  its zero start, so the high-impedance cascoded outputs are what it cannot find. A .nodeset of
  the outputs and of those four nodes did not help. No option settings were tried.
- **Unit offset.** The offset bench gives 22 mV (1 MHz range) and 29 mV (500 kHz range) at one sigma
  over ten seeds, against 5 mV. The regamp offset times gds/gmb, the level-shift source and RLS
  matching and the MB threshold each add several mV.
