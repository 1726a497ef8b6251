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
- **Regulate loop at 41 degrees on the drawn cell (pm_regulate).** With the extracted cell in every
  slot the loop had 41.3 degrees at ss_cold, 43.3 at tt and 46.2 at ff_hot (stab), worst on the
  500 kHz range at code 31, where it crossed at 57.6 MHz at ss_cold. The extraction adds 46 fF of wiring
  to c1 and 35 to 39 fF to f1 and f2, so the mirror side's poles sit close above the crossing. Since vreg is quiet, xp drives one side of the
  pair alone, and half of its signal reaches the output through the mirror. A capacitor from the
  tail to vss holds the tail still above about 2 gm / C, so there M2 carries the whole signal
  straight to the output side and the mirror side carries none, while the total transconductance
  stays the same at every frequency. This removes the mirror pole from the loop without touching
  the mirror's size, and so without the noise that the W=1 L=1 mirror cost. The size was found with
  an ideal capacitor added to the extracted netlist and only the regulate probes of the stab bench
  on range 1, code 31 at ss_cold: 0.2 pF gave 50.3 degrees, 0.5 pF 58.0 and 1 pF 60.2, all between
  54 and 59 MHz. Each regamp now has a 16 x 16 um MIM (about 0.5 pF) on its tail. On the extraction
  of the drawn cell the loop has 60.0 degrees at ss_cold (57.7 MHz), 60.9 at tt (46.7 MHz) and
  62.1 at ff_hot (38.0 MHz), again worst on the 500 kHz range at code 31 (stab). At ss_cold it
  crosses at 57.7 MHz against 57.6 before, so the loop is no slower. The capacitor changes nothing
  at DC or in the band, and the noise bench gives 49.7 and 49.1 dB of dynamic range at tt on the
  two ranges, as before. The CMFB loops keep 65.2, 63.2 and 58.3 degrees at ss_cold, tt and
  ff_hot, the power bench gives 3.31 mW, and the op bench leaves the regamp output 11.6 mV above
  its floor at ss_cold and 12.3 mV below its ceiling at ff_hot. The integrator bench moved by
  +0.002 to +0.006 degree at every point (0.742 degree of lag at ff_hot against 0.737, and
  -0.734 of lead at ss_cold against -0.739). With the two tail capacitors taken out of the new
  extraction the lag at ff_hot is still 0.742, so the shift comes from the tail trunks' wiring
  (wellp rose from 81.4 to 81.7 fF), not from the loop.
- **Body-to-drain feedthrough.** About 70 fF from each MB well to its drain, against a body gm of
  23 uS at VSD 0.03 V, gave 1.1 degrees of lag. Cross-coupled 6 x 6 um MIM capacitors from each
  input to the opposite output cancel it.
- **Transconductance read low.** Taking g from the load currents alone read low wherever the
  output conductance is comparable to the load's admittance. The unit bench now adds the unit's
  own output admittance, measured with a test current.

- **Level-shift source out of saturation at the top of the well swing.** W=80 L=4 ran in moderate
  inversion with a Vdsat of 0.13 to 0.17 V, so the op bench's well headroom was 13.5 mV (ss_cold)
  to 14.6 mV (tt) against 30 mV. A first try at W=160 L=2 (W/L 80, Vdsat near 0.1 V) gave 42.6,
  50.2 and 34.8 mV at tt, ss_cold and ff_hot, but its output conductance on the node it reads rose
  to about 1.2 uS and took the 500 kHz range a further 4 % slow in the trim bench. W=240 L=3 keeps
  W/L 80 with 0.85 to 0.97 uS, and gives 43.5, 50.8 and 35.5 mV (op bench). Its larger drain
  loads the well, so the series resistors of the integrating capacitors were refit (see Filter).
- **Unit offset, first steps.** A DC sensitivity run of one unit at tt, with the per-device sigma
  from thirty copies of each device in one mismatch draw, puts the 1 MHz range's offset at one
  sigma at 7.8 mV from the MB pair (1.46 mV of threshold per device, times 3.8), about 5.5 mV from
  the two regamp input pairs (2.9 mV per mV of regamp offset), 3.0 mV from the core sinks, 2.2 mV
  from the level-shift sinks, 2.1 mV from the level-shift sources and 0.3 mV from RLS. RLS is now
  one straight res_high_po_0p69 strip of L=77 (36.8 kohm at tt, as before), the level-shift sinks
  are W=16 L=4 and the core sinks W=128 L=4 (with their references in bias). Over the ten seeds
  of the offset bench the unit offset went from 22.2 and 28.7 mV to 12.9 and 15.9 mV (1 MHz and
  500 kHz ranges, tt). An MB of four times the area (W=50 L=1) was tried and dropped: it added
  1.4 degrees of lag at the cutoff on the 1 MHz range (integrator bench, tt), which the series
  resistors cannot take back at every corner within 0.5 degree.
- **Output common mode slow after the supply ramp at ss_cold (startup).** On the drawn cell the
  500 kHz range had not settled by the end of the 61 us run (53.8 us on the 1 MHz range, startup
  bench, ss_cold, extracted). A separate deck of the same run, saving the shared nodes, shows why.
  The startup bench starts every node at zero, so each vgi starts at 0 V and must reach 0.82 V
  (0.82 to 1.40 V over the corners and ranges). While vgi is low the follower is off, and the
  proportional push alone must carry the 12.5 uA follower sink, which takes about 24.5 mV of
  common-mode error. At that error the integral copies leave only about 12 mV/us for vgi, so it
  took 55 us after the bias came up at 12 us. Larger integral copies would slew faster but also
  move the integral zero that pm_cmfb rests on, so they were left alone. C1 is now split into
  two 16 x 32 um halves, one to vss and one to vdd, so that the ramp lifts vgi to about
  0.48 vdd (0.77 V at ss_cold) before the bias starts. The node's small-signal capacitance is
  unchanged. The startup bench now gives 31.2 us at ss_cold (1 MHz range, 26.9 us on the
  500 kHz range), 14.8 us at tt and 14.1 us at ff_hot (extracted). Note that vdd ripple above the
  integral loop's bandwidth now reaches vgi at half its amplitude, which the common-mode loop sees
  as an input. A split of 14 um to vss and 18 um to vdd (vgi from 0.86 V at ss_cold) settled no sooner on the hand deck
  (38.0 us on the 500 kHz range, against 38.0 us for the even split on the same deck), so the even
  split was kept.
- **What now sets the start-up time.** With vgi near its working point the output common mode is
  within 3 mV by 12 to 16 us. It then swings by up to 55 mV for about 5 us when the level-shift
  servo comes up, because vgls slews from the supply down to about 0.5 V over the 7.2 pF MIM on
  vgls, and vgln only rises once it gets there (23 to 33 us after the ramp at ss_cold). The
  bias start itself moves between 4 and 13 us from one run to the next at ss_cold (two ranges in
  one session against the 500 kHz range alone), which is where the 38 us of the hand deck comes
  from. Both belong to the bias cell and were not changed.
- **Figures after the split (extracted).** The split changes no DC point and, with vdd an AC
  ground, no small-signal figure of the benches. pm_cmfb is 64.8 degrees at ss_cold and 58.5 at
  ff_hot (stab bench, as before). The op bench gives cmfb_range 327.7, 56.2 and 397.5 mV and
  integral_range 495.4, 499.7 and 397.5 mV at tt, ss_cold and ff_hot. The noise bench gives 49.7
  and 49.1 dB of dynamic range at tt. The cm bench gives 0.31 mV at tt, and over its ten seeds
  2.89 mV of sigma and 6.56 mV worst (2.4 and 4.7 mV before). Those seeds draw the mismatch in the
  netlist's device order, which the added capacitor shifts, so the change most likely comes from
  the draw and not from the circuit (this was not checked). The stab bench was not rerun at tt.

## Tuning string (tunestr)

- **VSD 0.63 % high at code 16.** The mirror copy that carries the string current sits at a higher
  Vds than its diode (0.96 against 0.74 V). Every string resistance was scaled by 0.99374.
- **vcm off by 3.3 mV in one mismatch draw.** The 0.35 um divider strips had too little area; the
  divider is now res_high_po_0p69 L=317 (1.6 mV on the same draw).
- **Code sources ignored by op.** The op point took a pulse source's initial value. The tunestr
  bench now sets each pulse to a constant level for its DC points.

- **Same code 16 on both ranges.** With the 500 kHz range's MB margin raised, its g at a code fell
  to about 0.45 of the 1 MHz range's instead of 0.5 (and to 0.37 at a 28 mV margin). The always-on
  sink now carries 0.59 of istr and the switched one 0.41, so the 500 kHz range's VSD is 0.59 of
  the 1 MHz range's at every code. Code 16 is then at +0.2 % on the 500 kHz range and -0.02 % on
  the 1 MHz range (trim bench, tt).
- **500 kHz range at the end of its codes.** Once both ranges held one MB margin, the 500 kHz
  range's g at a code rose to about 0.59 of the 1 MHz range's, so it ran fast: code 16 was 13.4 %
  high at tt, and the trim picked codes 13, 9 and 16 at tt, ss_cold and ff_hot (extracted). At the
  fastest crossing (ff, -40 C, 1.98 V, resistors high, capacitors low) it needed code 0 and at
  rhigh_clow_cold code 1, with no code left below (`make crossings`). The always-on sink now carries
  0.53 of istr (W=4.24 against 3.76, the switches with them). Both ranges then trim to code 16 at
  tt (-0.96 and -0.90 %, trim bench, extracted), and the crossings pick codes 3 to 28 on both
  ranges. The trimmed rows do not move, since the code only picks the VSD that the capacitors need.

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

- **x0 grew with the supply.** x0 = 0.075 vddl was 0.132 V at 1.98 V, and the thd bench's
  full-scale tone at the cutoff forward biased a well by 0.334 V at ff_hot. x0 is now 0.072 of the
  source-gate voltage of a diode-connected pfet_01v8 (MX, W=4 L=1, about 1.5 uA) at the foot of
  the servo's divider, so it holds with the supply and falls when the die is fast or hot: 85, 76
  and 69 mV of DC forward bias at ss_cold, tt and ff_hot (op bench). The tone now gives 0.232 V at
  ff_hot (thd bench).
- **Well headroom with the smaller x0.** With x0 at 69 mV the level-shift source needs more room
  at 1.98 V, so vddl is now 0.88 vdd (0.194 V below vdd at 1.62 V, 0.238 V at 1.98 V). This costs
  the CMFB output 14 mV at ss_cold, where cmfb_range is 63.7 mV against 50 mV (op bench).
- **500 kHz range margin against its noise.** With MB at the 1 MHz range's margin (about 55 mV) on
  both ranges, the dynamic range of the 500 kHz range fell from 48.9 to 45.9 dB (noise bench,
  tt), because gds/gmb, the gain of the regulate amplifier's noise, grows with the margin over
  VSD. At 41 mV it was 46.6 dB. The switched diode MDX is now W=1 L=1.2, which leaves 20 to 23 mV
  of margin (op bench) and 48.6 dB. mb_margin stays open at 19.7 mV (ff_hot): a margin of 50 mV on
  this range needs about 2.6 dB less regulate-amplifier noise.
- **Replica drain loop at 40.9 degrees.** CC is now 28 x 28 um (1.6 pF), which gives 52.8
  degrees at 1.2 MHz at ff_hot (stab bench).
- **A range change forward-biased the wells by 0.6 to 0.8 V.** Once rng raised the regulate
  amplifiers' current, the start-up bench's last load (code 6, from the 1 MHz to the 500 kHz range)
  gave 0.600, 0.695 and 0.789 V at ff_hot, tt and ss_cold, 0.6 to 0.8 us after the load
  (schematic). The switch on ibreg doubles every regamp tail within about 50 ns, but the matching
  3.2 uA out of vbp has to move the gates of every fold source, and vbp took about 1.5 us to fall
  its 66 mV at ff_hot. Until it does, each tail draws more than its fold sources give, so the
  folded nodes fell from 1.6 to 0.6 V and the regamp output pulled MC on. xp dropped to 1.36 V, and
  when the fold recovered the loop overshot until VSD was zero and MB carried nothing. The core
  sinks then pulled node 1 down to 0.19 V, each well followed its input through RLS, and vddl rose
  to 1.89 V as its load went away. The mirrors now see rng through RRG and CRG in the bias cell
  (0.44 Mohm and 2.1 pF at tt, a lag of 0.73 us at ff_hot and 1.09 us at ss_cold). The switches
  order themselves on a slow edge. The vbp switch has its source near vss, while the ibreg switch
  has its source on ibreg (0.8 V), so on hand decks vbp starts to move at 0.55 V of slowed rng and
  ibreg at 1.0 V (ff_hot), or 0.7 and 1.35 V (ss_cold). The fold current therefore rises before the
  tail current, and the tail current falls first. A 0.5 us lag of ideal parts already gave the same
  figure at ff_hot. Note that at ss_cold the tail reaches its 500 kHz current only about 5 us after
  the load, because the ibreg switch conducts fully only near the top of the edge. The bench's
  record had stopped at 61 us, 1 us after that load and before the nodes recovered, so it now runs
  to 70 us. Figures from the startup bench on the schematic, worse range:

  | Corner | startup | Start-up window | Code loads, before | Code loads, now |
  |---|---|---|---|---|
  | ff_hot | 26.4 us | 0.188 V | 0.600 V | 0.201 V |
  | tt | 28.3 us | 0.113 V | 0.695 V | 0.190 V |
  | ss_cold | 34.0 us | 0.085 V | 0.789 V | 0.160 V |

  The startup row read 26.4, 30.5 and 39.2 us before the change. The start-up window does not see a
  range change, and we have not traced the difference at tt and ss_cold, since the bias start moves
  by several microseconds from one run to the next (see the start-up time above).

  After this fix the worst load was the step from code 24 to 5 at 58 us. VSD halves, the MB currents
  fall at once while the core sinks follow the replica, so node 1's common mode dips by 0.12 V, and
  vddl rises by 40 mV as its load drops (ff_hot). The start-up window's 0.188 V at ff_hot comes at
  0.26 us, during the supply ramp itself.
- **A steep fall of VSD on a load forward-biased the wells by 0.53 V.** Ten mismatch seeds of the
  start-up bench at ff_hot gave 0.426 V in sample 7, whose register had missed the range at the
  first load, so that its load at 58 us went from code 24 on the 1 MHz range to code 5 on the 500
  kHz range. The nominal filter does the same on that load. A hand deck of the bench with that load
  taken to code 0 on the 500 kHz range gave 0.529 V at ff_hot (schematic). The string moved VSD
  from 0.122 to 0.031 V in 40 ns (10 to 90 %), so the MB currents fell at once while the core sinks
  followed the replica. The sinks pulled node 1's common mode down by 0.50 V, the wells followed
  through RLS, and vddl rose by 83 mV as its load dropped. CVR, a 10 pF MIM from vreg to vddl in
  the bias cell, now spreads the step over 0.35 us. On the same hand deck, with an ideal 10 pF,
  node 1 dips by 32 mV, vddl rises by 42 mV and the worst well sees 0.119 V, or 0.118 V for a load
  from code 31. The capacitor returns to vddl, so a vddl step still leaves VSD alone. The bench's
  second load now goes to code 0 on the other range, so the row covers the steepest fall a load can
  give from code 24. Figures from the startup bench on the schematic with both fixes and the new
  loads (Gear integration, see Benches):

  | Corner | startup | Start-up window | Code loads, 1 MHz deck | Code loads, 500 kHz deck |
  |---|---|---|---|---|
  | ff_hot | 26.4 us | 0.178 V | 0.129 V | 0.084 V |
  | tt | 30.5 us | 0.109 V | 0.112 V | 0.086 V |
  | ss_cold | 38.6 us | 0.086 V | 0.115 V | 0.093 V |

  Ten mismatch seeds at ff_hot give 0.176 to 0.183 V in the start-up window and 0.128 to 0.156 V
  on the loads, with every pin read right.

  Every pm row stays met with CVR (stab bench, schematic, degrees, before CVR and with it):

  | Row | ff_hot | ss_cold |
  |---|---|---|
  | pm_regulate | 60.2, 60.0 | 60.5, 60.1 |
  | pm_cmfb | 65.3, 67.0 | 67.4, 75.4 |
  | pm_vddl | 53.0, 56.3 | 67.0, 68.3 |
  | pm_replica | 47.0, 48.1 | 53.1, 48.8 |
  | pm_servo_input | 50.1, 50.5 | 65.2, 63.8 |
  | pm_servo_well | 93.1, 93.1 | 89.9, 90.4 |

  The kick bench's drifts stay at 1 uV or less at both corners, and the op bench at tt gives the
  same nominal rows to the printed digit (mb_margin 56.2 mV, cmfb_range 362.2 mV, well_headroom
  44.3 mV).

## Filter

- **Cutoff 11 % low at code 16.** The capacitors were first sized for an assumed 95 uS. They are now
  sized by `tclsh filter/ladder.tcl -g 83u -cin 182f -cout 155f -tau 3.75n` from the unit bench's
  figures at tt, VSD 0.102 V; the 1 MHz range then sits at +0.7 % at code 16.
- **Ripple 1.45 dB at 1 MHz.** The well pole (RLS with 105 fF, near 41 MHz) lags each integrator by
  1.35 degrees at 1 MHz. A res_high_po_5p73 of 178 to 189 ohm in series with each grounded MIM leads
  by w R Cmim^2 / Ctotal, which cancels it; the ripple is back to 0.90 dB on both ranges and the
  integrator's phase error is within -0.19 to +0.04 degrees.
- **500 kHz range 22.6 % slow at code 16.** The replica left MB only 17 to 20 mV of overdrive above
  VSD on the 500 kHz range, where its body transconductance falls. The string share above brings
  code 16 to +0.2 % (trim bench, tt).
- **Lag of the larger level-shift source.** The new source's drain moved the well pole, and the
  phase error at the cutoff rose to 0.82 to 0.85 degree (integrator bench, tt). A lag of 5.66 ns
  in ladder.tcl still left 0.546 degree at ff_hot. At 5.95 ns the error is -0.43 to +0.46 degree
  over the three corners.
- **Cutoff 4.5 % low at code 16 after x0 came down.** A smaller forward bias lowers the body
  factor and g. The capacitors are now sized for 79.3 uS (ladder.tcl), which puts code 16 at
  -0.02 % (trim bench, tt).

- **Trim span short of the crossings.** With the first cut's 3.38 % step the 32 codes span
  2.80:1, while the cutoff at code 16 ran from 0.61 of the target (ss, 85 C, 1.62 V, resistors low,
  capacitors high) to 1.63 (ff, -40 C, 1.98 V, resistors high, capacitors low), 2.68:1, on the
  1 MHz range (`make crossings` on the first cut, schematic). The fastest crossing needed code 2
  and the slowest code 29, which left about one code for mismatch and the extracted cell. The
  string step is now 3.70 % (3.08:1, quantization within 1.85 %), with code 16 at the same
  resistance, so the typical trim point stays put (tunestr_dc at tt: VSD 57.1, 102.0 and
  176.0 mV at codes 0, 16 and 31).
- **Integrator lag of the drawn unit.** Each extracted well carries 81 fF (the W=240 level-shift
  source's drain, spread over two rows), against the 12 fF wire load the capacitors were sized for,
  and the integrator bench read +0.28 to +1.67 degrees on the extraction with the series resistors
  of 5.95 ns. The resistors are now sized for 9.17 ns. The lead of a series resistor follows the
  resistor and capacitor corners (R Cmim^2 / Ctotal is 1.27 times typical at ss_cold and 0.76 at
  ff_hot) while the well lag does not, so no single lag centres all three corners: the best, 9.17 ns,
  leaves -0.74 to +0.74 degree (integrator bench, extracted), and the rows integrator_lag and
  integrator_lead stay open. A smaller well was tried next (below).
- **Capacitors for the extracted g.** The extracted unit's g at code 16 is 2.6 % above the
  schematic's (MB drawn as 6.25 um fingers), so the ladder is sized for 81.4 uS.

- **Smaller well at twice the level-shift current (taken back).** To cut the well pole at its
  cause we tried M5 and M25 at W=160 L=1 (W/L 160) carrying 33 uA from an RLS of 18.4 kohm
  (L=37.93), with the level-shift sinks and the servo's replica doubled to match and the sources
  drawn in one row. The extracted well fell from 81.4 to 53.2 fF of wiring, the schematic well
  from 157 to 109 fF (unit bench, tt), and with the series resistors refit for 3.34 ns the
  integrator bench read -0.434 to +0.474 degree over tt, ss_cold and ff_hot on the extraction.
  The trim bench at tt on the extraction then failed: the 500 kHz range sat 49 % slow untrimmed and 15.7 %
  slow at code 27, with atten_500k at 9.3 dB and atten_1m at 27.9 dB. The cause is M5's output
  conductance, which reaches the filter node through RLS as the unit's input conductance. The
  unit bench at tt reads 2.82 uS of input conductance against 0.66 uS for W=240 L=3, and node L
  carries four reader inputs, so its resonance loses its Q, worst on the 500 kHz range, where g
  is smallest. Other sources at 33 uA gave 1.40 uS (unit bench, tt, W=480 L=3) and 1.86 uS (pfet_01v8_hvt, W=320
  L=2), so none keeps the input conductance near 0.7 uS.
  The short source also upset the bench fixtures, whose diode-connected copy of it runs about
  2 % above the unit's source at the well's lower drain voltage: unit_well read -20.9 mV on the
  schematic at tt. A copy with its drain held at vddl - x0, as the servo holds its own, read
  -0.03 mV (+0.52 mV extracted), and both fall outside the row's window of -12.5 to -2.6 mV.
  At a fixed output conductance L must grow with the current, and W (so the drain capacitance)
  with the current times L. The source's share of the well lag then grows with the current while
  the rest of the well's share falls with it, so the total cannot drop much below 3 degrees at
  1 MHz on the extraction (the best case, about 0.64 of today's current, saves about 0.3 degree
  by estimate from edited netlists). Every size went back to W=240 L=3 and RLS L=77. The well
  lag needs a cure that does not load the node, such as a source whose output conductance is
  cancelled, or a lead that follows the well instead of the MIM and resistor corners.
- **Series resistors for more lead at ff_hot.** With 9.6 ns in ladder.tcl the integrator bench
  gave -0.93 to +0.61 degree, and atten_500k at ff_hot moved only from 29.98 to 29.996 dB (trim
  bench, extracted, code 21 with the cutoff 1.15 % high), so the resistors stay at 9.17 ns.
- **A ladder for 1.0 dB of ripple.** Designed for 1.0 dB instead of 0.9 dB, ladder.tcl gives
  33.5 dB at 1.94 times the cutoff instead of 33.0 dB. With the series resistors at 9.17 ns, the
  capacitors refit and the cutoff still read at -0.9 dB, the trim bench gave 30.49 dB for
  atten_500k at ff_hot and 30.21 dB at the worst of ten seeds (extracted). The cutoff is now read
  at -1.0 dB, where this prototype's ripple band ends, so the trim places the ripple band's edge
  on the target. On the drawn cell with the regamp tail capacitors and the split integral
  capacitor (trim bench, extracted):

  | Corner | atten_1m | atten_500k | ripple_1m | ripple_500k | cutoff error, 1 MHz / 500 kHz |
  |---|---|---|---|---|---|
  | tt | 33.14 dB | 31.98 dB | 1.12 dB | 1.00 dB | +1.40 / +1.34 % |
  | ss_cold | 32.65 dB | 33.37 dB | 1.00 dB | 1.00 dB | +1.82 / -2.07 % |
  | ff_hot | 33.21 dB | 30.51 dB | 1.17 dB | 1.00 dB | +0.95 / +1.55 % |
  | tt, ten seeds, worst | 32.42 dB | 31.16 dB | 1.20 dB | 1.12 dB | |

  The ripple figure cannot fall below 1.0 dB by its definition, so the ripple row keeps 0.5 dB of
  margin where the 0.9 dB prototype kept 0.6 dB; the review table weighs the trade (W1).

### Integrator phase error on the redrawn tile

The integrator bench puts one unit on node L's MIM and series resistor and reads the phase at
the cutoff, lag positive. We split that figure into its parts with a copy of the bench's own deck
(same header, cells and unit, run by hand), in which 0 V sources sit at each MB drain, each MC
drain and the output end of each neutralization MIM (C41, C42). Each point runs three AC
analyses: the bench as it is, where the current into the MIM gives the series branch's
admittance; the outputs held by 1 F, which gives the unit's short-circuit transconductance, the
well voltage and the three currents; and the inputs at zero with 1 A pushed into each output,
which gives the unit's output admittance. A copy of MB on sources at the solved operating point
gives MB's own admittance from the well. The parts are then:

| Part | What it is measured from |
|---|---|
| Well pole | phase of the well voltage over the input (RLS and the well's capacitance) |
| MB well-to-drain | phase of MB's own well admittance (its 19 fF of well-to-drain capacitance against gmb) |
| Regulate loop | MB's channel current against the MC drain current; the drain moves with the loop's finite gain and MB's gds carries that to the output |
| Neutralization and wiring | C41, C42 and the extracted input-to-output couplings, as their share of the output current |
| Series resistor | real part of the MIM branch's admittance over the node's imaginary part (a lead) |
| Node conductance | G/(omega C), the unit's own output conductance (a lead) |

The parts add up to the bench's figure within 0.001 degree at every point. The table gives each
part at code 0 and at code 31 (degrees, lag positive), with the bench's res_high_po_5p73 of
449 ohm (L=6.65 um) on a MIM of 103.21 um, 9.5 ns of lead:

| View, corner, range | Well pole | MB well-to-drain | Regulate loop | Neutralization and wiring | Series resistor | Node conductance | Bench |
|---|---|---|---|---|---|---|---|
| extracted, tt, 1 MHz | +2.62, +2.60 | +0.15, +0.04 | +0.59, +0.24 | -0.63, -0.19 | -3.41, -3.41 | -0.01, -0.04 | -0.68, -0.77 |
| extracted, tt, 500 kHz | +1.32, +1.30 | +0.15, +0.04 | +0.42, +0.14 | -0.63, -0.18 | -1.71, -1.71 | -0.01, -0.03 | -0.47, -0.43 |
| extracted, ss_cold, 1 MHz | +2.91, +2.88 | +0.12, +0.03 | +0.36, +0.14 | -0.55, -0.17 | -4.22, -4.22 | -0.01, -0.06 | -1.39, -1.40 |
| extracted, ss_cold, 500 kHz | +1.46, +1.45 | +0.11, +0.03 | +0.26, +0.08 | -0.53, -0.15 | -2.11, -2.11 | -0.01, -0.04 | -0.83, -0.74 |
| extracted, ff_hot, 1 MHz | +2.31, +2.27 | +0.18, +0.05 | +0.90, +0.36 | -0.69, -0.21 | -2.67, -2.67 | -0.01, -0.03 | +0.02, -0.23 |
| extracted, ff_hot, 500 kHz | +1.18, +1.15 | +0.18, +0.05 | +0.66, +0.22 | -0.69, -0.20 | -1.34, -1.34 | -0.03, -0.02 | -0.04, -0.14 |
| schematic, tt, 1 MHz | +2.08, +2.06 | +0.16, +0.05 | +0.46, +0.21 | -0.64, -0.20 | -3.42, -3.42 | -0.01, -0.04 | -1.36, -1.35 |
| schematic, tt, 500 kHz | +1.04, +1.03 | +0.16, +0.04 | +0.31, +0.11 | -0.63, -0.18 | -1.71, -1.71 | -0.01, -0.03 | -0.84, -0.73 |
| schematic, ss_cold, 1 MHz | +2.31, +2.27 | +0.13, +0.04 | +0.27, +0.12 | -0.56, -0.18 | -4.23, -4.23 | -0.01, -0.07 | -2.09, -2.04 |
| schematic, ss_cold, 500 kHz | +1.16, +1.15 | +0.12, +0.03 | +0.19, +0.07 | -0.54, -0.15 | -2.12, -2.12 | -0.01, -0.04 | -1.20, -1.06 |
| schematic, ff_hot, 1 MHz | +1.85, +1.80 | +0.20, +0.06 | +0.70, +0.31 | -0.69, -0.21 | -2.68, -2.68 | -0.01, -0.03 | -0.64, -0.75 |
| schematic, ff_hot, 500 kHz | +0.94, +0.92 | +0.19, +0.05 | +0.49, +0.18 | -0.69, -0.20 | -1.34, -1.34 | -0.03, -0.02 | -0.43, -0.42 |

The well pole and the series resistor's lead are delays (they halve on the 500 kHz range), while
MB's feedthrough and the neutralization go as omega/g and are the same on both ranges at one
code. The node conductance gives 0.07 degree at most, since G is at most 0.2 % of g. Each part
follows its own corner:

- The well pole follows RLS alone, a res_high_po strip at 1.11 times typical at ss_cold and 0.88
  at ff_hot. The well's capacitance (about 198 fF drawn, of which 156 fF is in the devices, since
  the schematic has no wiring and no well junction) hardly moves.
- The series resistor's lead follows the resistor and the MIM together, 1.24 and 0.78 times
  typical.
- The regulate loop lags 0.6 times typical at ss_cold and 1.5 times at ff_hot, with the
  transistors and against the resistor corner.
- MB's feedthrough (19 fF) and the neutralization MIMs (72 fF each) go as omega C/g. At a fixed
  code g rises by a third at ss_cold and falls by a fifth at ff_hot, so MB's part moves 0.77 and
  1.23 times typical and the neutralization, whose MIM follows the capacitor corner, 0.86 and
  1.09 times. The neutralization outweighs MB's own coupling by about 0.5 degree at code 0 and
  cancels most of the regulate loop's lag.

The unit's lag without the series resistor is therefore nearly flat over the corners: 2.65 to
2.73 degrees at tt, 2.82 to 2.86 at ss_cold and 2.44 to 2.69 at ff_hot on the 1 MHz range
(extracted). A lead that moves 24 % with the corners cannot centre it. On the schematic the well
pole is 0.54 degree lower at 1 MHz (the drawn well's 19.6 fF of wiring and 18.8 fF of junction,
times RLS), and every other part is within 0.15 degree of the extraction.

The series resistors are now n+ diffusion (res_generic_nd, 120 ohm/sq). Its +1.42e-3/K
temperature coefficient cancels its own corner of plus or minus 10 % at both locked corners: a
W=5 um strip is 0.990 times typical at ss_cold and 0.985 at ff_hot (ngspice, the kit's combined
models), against 1.106 and 0.882 for res_high_po_5p73. The lead then follows the MIM alone, 1.11
and 0.88 times typical, which is close to the unit's own lag. `filter/ladder.tcl -fit` reads the
integrator bench's logs at the three corners, adds back to each point the lead of the bench's own
MIM and resistor at that corner, and picks the resistance on node L's MIM that makes the largest
lag left equal to the largest lead left. For today's unit it gives 7.47 ns of lag and predicts
-0.26 to +0.26 degree. Node L then takes 374 ohm (W=5 um, L=15.62 um), node 1 345 ohm and node 3
367 ohm.

| Bench, corner | Figure | res_high_po, 449 ohm | res_high_po refit, 366 ohm | res_generic_nd, 374 ohm |
|---|---|---|---|---|
| integrator, tt | phase error (degree) | -0.77 to -0.43 | -0.13 to 0.00 | -0.16 to -0.06 |
| integrator, ss_cold | phase error | -1.40 to -0.74 | -0.56 to -0.32 | -0.27 to -0.17 |
| integrator, ff_hot | phase error | -0.23 to +0.02 | +0.13 to +0.56 | -0.02 to +0.26 |
| integrator, tt, ss_cold, ff_hot | DC gain (dB) | 63.0, 60.6, 54.8 | 63.0, 60.6, 54.8 | 63.0, 60.6, 54.8 |

All figures are extracted. The middle column is the best that res_high_po can do by the same fit
(it predicted plus or minus 0.56 degree) and was taken back. The node conductance and the DC
gain do not change, since the resistor carries no DC current. On the schematic the diffusion
resistors give -0.73 to -0.41 degree at tt (integrator bench), 0.54 degree short of the drawn
well's lag, as the split above shows.

The trim bench on the extraction with the diffusion resistors (before: res_high_po, the same
capacitors):

| Corner | atten_1m | atten_500k | ripple_1m | ripple_500k | cutoff error, 1 MHz / 500 kHz, codes | untrimmed, 1 MHz / 500 kHz |
|---|---|---|---|---|---|---|
| tt | 33.24 dB | 31.27 dB | 1.01 dB | 1.00 dB | -1.90 / +2.11 %, 16 / 17 | -1.90 / -2.18 % |
| tt, ten seeds, worst | 32.97 dB | 31.08 dB | 1.08 dB | 1.11 dB | -1.32 to +1.48 / -1.59 to +1.90 % | |
| ss_cold | 33.16 dB | 33.31 dB | 1.07 dB | 1.00 dB | +0.10 / -0.51 %, 12 / 11 | +16.86 / +23.53 % |
| ff_hot | 33.28 dB | 29.77 dB | 1.00 dB | 1.00 dB | +0.62 / +1.49 %, 20 / 21 | -14.72 / -19.20 % |
| tt, before | 33.25 dB | 31.35 dB | 1.00 dB | 1.00 dB | -0.33 / +0.67 %, 17 / 17 | -4.17 / -3.71 % |
| ff_hot, before | 33.30 dB | 29.80 dB | 1.00 dB | 1.00 dB | -0.36 / +0.89 %, 20 / 21 | -15.34 / -19.69 % |

Every row at tt is met. With less lead the untrimmed cutoff at tt rose by 2.3 % and 1.5 %, so the
trim now lands on other codes; the capacitors will be resized for the new unit in any case. The
500 kHz range at ff_hot misses its 30 dB on the redrawn tile with either resistor (29.80 dB before,
29.77 dB after). Its worst point is the edge of the band at twice the target (1.007 MHz), not the
stopband floor (33.2 dB at 1.95 MHz), and it moves with where the 4.3 % code step leaves the
cutoff. Near twice the target the response falls about 0.7 dB per 1 % of cutoff, so at the same
cutoff error the diffusion resistors would give about 0.4 dB more (an estimate, not a run). The
ss_cold and ff_hot runs had no seeds.

At tt the func bench gives 33.31 dB and the noise bench 49.37 and 49.13 dB of dynamic range
(49.85 and 49.15 dB before, extracted). The 1 MHz range now trims to code 16 instead of 17, and
that is most of the difference: the noise bench's own deck, run by hand at fixed codes, integrates
613.3 and 587.7 uV from 10 kHz to 1.06 MHz at codes 16 and 17 with res_high_po, and 619.7 and
593.5 uV with the diffusion resistors (0.09 dB more at one code, from the slightly higher Q).

Note the following about the diffusion resistor:

- The kit's model gives it `tref = 30`, which ngspice ignores with a warning on every run, so
  its temperature coefficient runs from 27 C. `ladder::resistance` follows ngspice. Every run
  also warns that the resistor's junction diodes have IKR too small. Both are harmless here.
- Its junction to the substrate sits at zero bias and adds about 55 fF at the MIM's bottom plate,
  which moves the lead by less than 0.01 %.
- The model has no head resistance. When the filter is assembled, the drawn contacts (the kit's
  n+ contact resistance is 182 ohm per contact at typical, 296 high and 70 low) must be taken off
  the length, and each head needs enough contacts that it stays a few ohms, or its own corner
  comes back into the lead.

To refit after the unit changes:

1. Size the capacitors for the new unit with `filter/ladder.tcl` as before.
2. Run the integrator bench on the extraction at tt, ss_cold and ff_hot with whatever series
   resistor it holds (`signoff sim signoff/reelf.toml integrator --corner CORNER -j 2 --out
   build/run/NAME_CORNER`). The fit reads the corner from the log's folder
   (`spec/integrator/CORNER`), as the sign-off writes it, and the bench's MIM and resistor from
   the `run.sp` beside the log.
3. Run `tclsh filter/ladder.tcl -g G -cin CIN -cout COUT -series nd -fit "LOG_TT LOG_SS LOG_FF"`
   with the same sizing options and the three `spec/integrator/CORNER/run.log` files. It prints
   the lag it fitted, the phase error it leaves, and every node's MIM and resistor.
4. Put node L's MIM and resistor into `benches/integrator.sp` and every node's into
   `filter/reelf.spice`, then run the integrator bench at the three corners and the trim bench at
   tt.

The lag to fit is the unit's own lag without the series resistor, which is the bench's phase
error plus the lead of the bench's resistor at that corner. It is best fitted as a minimax over
all 18 points with the new resistor's own corners, not as one tau at tt. A diffusion resistor
suits any unit whose lag lies between flat and RLS's own corners (1.09 and 0.90 times typical),
since its lead follows the MIM (1.12 and 0.89). A lag that moved more than that would need some
res_high_po in series with it.

The bench differs from node L in the filter in two small ways, which we did not run. It holds one
unit's output on the MIM (21.1 pF in all) where node L holds 22.0 pF, so its lead reads 4 %
(0.1 degree at 1 MHz) above the filter's. The filter's node also carries the readers' inputs,
each RLS in series with its well, which lead by about 0.02 degree each at 1 MHz, about 0.1 degree
for node L's four readers. The two nearly cancel (both figures are estimates).

## Both ranges alike

The 500 kHz range halves g by lowering VSD through the string. The first design also let the range
pin cut MB's margin on that range, to about 22 mV, because gds/gmb of MB sets how much of the
regulate amplifiers' noise reaches the input. On the extracted cell that left MB 17.6 to 20.4 mV
above VSD, two of ten seeds out of triode at tt, THD 3 to 5 dB worse than on the 1 MHz range at the
same fraction of the cutoff, the passband 0.46 to 0.81 dB low, and 29.5 dB of attenuation in two
of ten seeds at ff_hot. The fix keeps one margin on both ranges and pays for it in the regulate
amplifier:

- The replica MB's gate sits one diode below its drain on both ranges. The diode is four
  pfet_01v8 of W=2 L=0.62 at 0.48 uA each, fed from a fixed line, and its length tracks MB's
  threshold over the corners. The range pin no longer switches a second diode.
- The replica's drain is held at vreg by a regamp of the units' own design, so the replica's VSD
  carries the same systematic offset as each unit's.
- rng raises ibreg from 5 to 10 uA, which takes each regamp tail from 8 to 16 uA on the 500 kHz
  range, and draws 3.2 uA more from the vbp reference so the fold sources follow the tail.
- In the unit, MB is W=24 L=0.3, MC W=84 L=0.55 with a MIM from its gate to vddl, the core sinks
  W=192 L=3.5, and the regamp devices are sized for offset. Every length sits off the model's bin
  edges.

The figures below are from single runs of `signoff sim signoff/reelf.toml BENCH --schematic` with
the schematic unit in every slot, since the extraction in the build folder is of the old drawing.
Seeded runs are ten seeds. The redrawn cell's extraction has not been simulated yet.

| Bench | Corner | Figure | Value |
|---|---|---|---|
| op | tt, ss_cold, ff_hot | mb_margin, worst of both ranges (1 MHz, 500 kHz) | 56.2 (56.2, 56.6), 53.7 (53.7, 55.4), 56.6 (56.6, 56.8) mV |
| op, seeds | tt, ss_cold, ff_hot | least MB margin | 35.6, 35.8, 30.5 mV |
| op | tt, ss_cold, ff_hot | regamp_low, regamp_high | 361.0 and 272.3, 20.1 and 562.9, 701.9 and 30.4 mV |
| op | tt, ss_cold, ff_hot | cmfb_range, well_headroom | 362.2 and 44.3, 63.8 and 51.5, 341.8 and 42.6 mV |
| regamp, seeds | tt | regamp offset at one sigma, p and n, 1 MHz and 500 kHz | 1.12, 1.10, 1.01, 1.08 mV |
| thd | tt, ss_cold, ff_hot | thd_db (200 kHz, 1 MHz range) | -50.3, -56.5, -50.1 dB |
| thd | tt, ss_cold, ff_hot | vfwd_max_v, full-scale tone at the cutoff | 0.240, 0.251, 0.232 V |
| thd, seeds | ff_hot | worst vfwd_max_v | 0.253 V |
| thd500k | tt, ss_cold, ff_hot | thd_500k_db (100 kHz) | -50.0, -55.1, -48.3 dB |
| thd500k, seeds | ff_hot | thd_500k_db, worst and best seed | -40.7, -47.5 dB |
| trim | tt, ss_cold, ff_hot | passband gain, 1 MHz and 500 kHz | -0.18 and -0.33, -0.14 and -0.24, -0.25 and -0.46 dB |
| trim | tt, ss_cold, ff_hot | attenuation, 1 MHz and 500 kHz | 33.14 and 33.17, 33.12 and 33.20, 33.14 and 33.10 dB |
| trim | tt, ss_cold, ff_hot | cutoff error after trim, 1 MHz and 500 kHz | -0.82 and +1.00, -0.14 and +1.22, +0.92 and -0.09 % |
| trim, seeds | ff_hot | least attenuation, 1 MHz and 500 kHz | 33.03, 32.42 dB |
| noise | tt, ss_cold | dr_1m, dr_500k | 53.0 and 51.5, 54.5 and 52.6 dB |
| stab | ss_cold, ff_hot | pm_regulate, pm_cmfb | 60.5 and 67.4, 60.2 and 65.3 degrees |
| stab | ss_cold, ff_hot | pm_replica, pm_vddl | 53.1 and 67.0, 47.0 and 53.0 degrees |

No row missed in these runs. The 500 kHz range now has the 1 MHz range's margin, and its THD at
the same fraction of the cutoff is within 2 dB of the 1 MHz range's at every corner. The regulate
amplifiers carry 81 % of its output noise power at tt (64 % on the 1 MHz range).

A few things seen in these runs are not judged by any row, but a new colleague should know them:

- **Untrimmed 500 kHz range fast.** Code 16 on the 500 kHz range sits 13.8 % high at tt and
  32.6 % high at ss_cold (trim), so the trim picks codes 13, 9 and 16 at tt, ss_cold and ff_hot,
  where the 1 MHz range picks 16, 13 and 19. The string's 0.59 share on that range was set while
  its margin was about 22 mV, and the larger margin raised the range's g at every code. The ratio
  of the two ranges' cutoffs at code 16 is 1.12 to 1.19 over the corners, so a share near 0.51
  should bring code 16 back near the target. The share was later set to 0.53 (see the tuning
  string), after the crossings showed the 500 kHz range at code 0.
- **Seeds away from tt.** The op bench's seeds at ss_cold put the regamp output below its NMOS
  cascode's floor in three of ten seeds (-13.3, -11.2 and -2.1 mV, against 20.1 mV in the nominal
  run). At ff_hot the level-shift source's room at the 0.16 V peak falls below 30 mV in six seeds
  and to -1.8 mV in one (42.6 mV nominal), and at tt the least is 4.2 mV. The rows regamp_low and
  well_headroom are judged on the nominal run. The spread was not broken down by device.
- **Passband gain with seeds.** At ff_hot the 500 kHz range's gain at 10 kHz is -0.46 dB in the
  nominal run and -0.13 to -0.67 dB over the ten seeds (trim). The row judges the nominal run.
- **THD with seeds.** At ff_hot the 1 MHz range's THD is -50.1 dB in the nominal run and -39.8 to
  -49.2 dB over the ten seeds (thd), with seed 3 above -40 dB. The locked THD rows judge the
  nominal run. The harmonics of that bench's own 200 kHz records show the third harmonic rising
  from -50.5 dB in the nominal run to -40.2 dB in seed 3, with the second at -56.3 dB, so it is a
  compression and not the even-order distortion of an offset. Seed 3 also has the lowest
  passband gain (-0.35 and -0.67 dB on the two ranges), while its output offset at code 16 is
  only 11.6 mV. The
  500 kHz range is no different here. Its THD over the same seeds is -40.7 to -47.5 dB (thd500k),
  and seeds 3, 5 and 10 are the worst three on both ranges. No unit leaves its DC window in seed
  3. The op bench's deck, run by hand at its trimmed codes (17 and 19 on the 1 MHz range, 16 and
  14 on the 500 kHz range), leaves every MB at least 61.8 mV in triode, every level-shift source
  at least 33.8 mV of room and every regamp output at least 105 mV inside its range. We did not
  find which unit compresses.

The integrator, offset, cm, func, power, model and start-up benches were not run on this unit,
and neither were the crossings.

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
- **Whole run over half an hour.** The clean-clone run took 37 to 50 minutes on 8 cores, with the
  func transient at about 1280 s for each corner. The func record is now 40 us at a 5 ns step
  (20 us of settling, then two periods of the 100 kHz tone and eighty of the 4 MHz tone), which
  reads the same 32.787 dB at tt on the extraction in 277 s. ngspice's KLU solver
  (`[spice] options = "klu"`) takes func to 181 s with the same figure, and the power bench
  reads the same currents with it. The two configurations now run side by side. The next clean-clone
  run took 34.6 minutes, with the stab bench at ss_cold (909 s) started late and ending last, so every
  run now skips the first Newton attempt
  (`option noopiter`). ngspice has no noise analysis under KLU, so the noise bench, which failed
  to run in that clean-clone run, selects its own solver with `.option sparse`. The sign-off starts the
  benches in the order of the specification's rows, not of the configuration's benches, so the
  stab bench still started 14.5 minutes in; its four cases (both ranges at codes 0 and 31) now
  run side by side as four single-threaded ngspice runs (91 s wall at tt alone, same margins). A cm bench that
  set the pins with alter instead of alterparam and reset was tried and dropped: every operating
  point still needs gmin stepping, so it was no faster, and its alter lines did not parse.
- **Start-up deck stopped at ss_cold.** With CVR in the bias cell, ngspice stopped the 500 kHz deck
  at 6.27 us at ss_cold with its timestep too small at the body node of an iref mirror (MR3),
  while the bias was still starting. The same deck ran through with CVR at 71 um instead of 70, or
  with Gear integration, so it is the trapezoidal rule's step control and not the circuit. Both
  start-up decks now use `method=gear`.
- **Whole run over half an hour again.** The rows with ten seeds at ff_hot and the 500 kHz THD row
  took a clean-clone run to 42 minutes, with other simulations on the machine. Summed over the
  ngspice runs the spec check needed about 15,600 CPU seconds, 33 minutes on 8 cores at best. Two
  thirds of each seeded THD run went into the full-scale tone at the cutoff, a 33 us record at a
  2.5 ns step. The well forward bias with that tone is now a bench of its own (`wells`), so the
  seeded runs skip the THD tone, and it takes a step of a hundredth of a period: on a seed at
  ff_hot the worst forward bias and the least headroom agree within 10 uV with four hundred points
  a period, and the tone takes 110 instead of 300 CPU seconds. The cm bench sets the code and range
  pins with `alter @vcode0[dc]` and the like instead of `alterparam` and a reset per point, which
  took a third off each of its 64 operating points by hand; every point still needs gmin stepping,
  also as the points of a DC sweep, so a sweep gains nothing.
- **Model tests tied to the live ladder.** The passives tests read `filter/reelf.spice` and expected
  its exact capacitor sizes, so every ladder refit failed them. They now read a filter netlist of
  their own in `tests/cases/model_filter.spice`.
- **Garbled and stale figures.** ngspice notes on stderr split an echoed line in a shared log, and a
  failed `let` kept its old value, which the error scan missed because `\b` is a backspace in Tcl's
  regular expressions. Command benches now keep stdout and stderr apart and scan both with `\y`.

- **Breakdowns on a flat cell.** The power bench's branch currents and the noise bench's groups
  named schematic devices (xm1, x1.xm3), which the extraction renumbers, and the noise bench would
  have filed them all as "other". Both now match every device of the simulated bdota to a
  schematic device by its model and connections (tcl/unit.tcl, drain and source in either order),
  sum the fingers of one device, and fail on a device that matches nothing, except a shorted dummy.
  On the merged extraction at tt the power bench gave 3.56 mW with the same branch sums as the
  schematic, and the noise bench 48.3 dB with every entry in a group.
- **Planted CMFB sense fault gave no value on the drawn cell.** The patch crossed the sense
  inputs in the schematic alone, so the extraction in every slot no longer matched it and the op
  bench printed no cmfb_range. The patch now makes the same slip in the device table of
  `layout/bdota.tcl` (M1 and M3 on vcm, M2 and M4 on the outputs), and the fault's build remakes
  the netlists, the layout and the merged extraction. On a patched copy of the tree, built that
  way, the op bench gives cmfb_range -179.6, -134.1 and -218.7 mV at tt, ss_cold and ff_hot
  (extracted), where the clean tree gives 327.7, 56.2 and 397.5 mV.

- **Cutoff read on a drooping passband.** `measure::cutoff` took the frequency where the gain fell through -1.0 dB,
  so a passband that sagged through the ripple band (0.46 to 0.81 dB low on the 500 kHz range at
  some corners) gave a cutoff near 0.45 fc with no error. It now looks for a shelf first: a fall of
  2 dB or more spread over more than 1.5 times in frequency, followed by 10 dB more within 1.5
  times, fails with "droops through", and the trim search records such a code as a droop instead of
  a cutoff. Writing its tests also showed that the interpolation between two sweep points divided
  two integer frequencies, so a sweep on whole hertz rounded the ratio down; the ratio is now taken
  in floating point (tests cutoff-11 to cutoff-14).

## Layout

bdota is drawn by `layout/bdota.tcl` (`make layout`) as a tile of 182 x 161 um (29,302 um2,
`bdota.area_um2` of `signoff run signoff/bdota.toml`) that abuts its neighbours on the left and the
right. The p half sits left of the centre line and the n half is its mirror image on the right;
what both halves share (the CMFB amplifier, the MB quad, vgmb) straddles the line. The script
places the kit's devices through Magic's own sky130 procedures and wires them at computed
coordinates. Its tables come first: the sizes as drawn, the connections of the core, the regamp
and the CMFB amplifier, the twin map that names each n-half device and net for its p-half image,
and the floorplan. Its procedures then draw each island of shared diffusion, put islands into
groups over one tap strip, place the rows from the centre line outwards and mirror them, and
join everything through channels of metal2 tracks between the rows, metal1 stubs down from the
diffusion and up from the gates, metal3 risers between channels, and the global lines. New sizes
are an edit of the sizes table (and of the floorplan where a finger count changes) and a rerun;
the script stops if a device is not placed exactly as often as it has fingers, if a finger sits
in the wrong well, or if two stubs of different nets meet.

The rows, bottom up, and what each holds in each half:

| Row | Contents |
|---|---|
| MIM | C42 (C41) at the centre, the CMFB integral capacitors, the regamp tail capacitor, C5 (C25) on the MC gate outermost, on their own with nothing under them |
| sinks | M4 (M24) as one island of 16 fingers between dummies, three rows |
| cascodes | the CMFB sense pairs (M1 M2 M2 M1, mirrored M3 M4 M4 M3) and tail, M6, M7, M3 |
| regamp NMOS | the regamp input pair as two-finger islands (M1 M2 M2 M1), tail, cascodes, mirror; the CMFB amplifier's single devices at the centre |
| regamp fold | the fold sources as two-finger islands (M3 M4 M4 M3) |
| PMOS | regamp cascodes, the CMFB loads (M7 M8 M8 M7), the three M9 fingers, M12 and M17 |
| MB quad, M5, MC | the quad's lower wells, M5 as 12 fingers between dummies on either side, MC (M2) as one island of six fingers outside it |
| level shift | RLS of each side, one straight strip between two dummy strips, its well end next to the quad |
| MB quad, M5 | the quad's upper wells and the other 12 fingers of M5 |

Matched devices are identical islands. The regamp and CMFB input pairs, the CMFB loads and the
regamp's fold sources, cascodes and mirror each use islands of one or two fingers, the input
pairs and loads in ABBA order with a dummy at each diffusion end (a dummy ties its gate and both
strips to the strip it shares, since LVS drops only a device on one net). The regamp pair's
two-finger islands share their drain in the middle, so the dummies sit on the tail and neither
fold node carries one. M9 is drawn as the loads are, one finger between two dummies, so the
mirror from M7 to M9 sees the same stress on both sides. Its dummies on the output side tie to
vgmb, where each adds little more than its junction, since its gate, drain and source are one
node. The sinks and the level-shift sources share diffusion within their own islands, and the two
halves' islands are mirror images, so the drawn stress moves both sides alike. MB is the
cross-quad of four wells (TL p, TR n over BL n, BR p), each well a two-finger island of 6 um
fingers and a tap column beside it, with a substrate tap ring around the quad. MC sits in the
quad's lower row outside M5, so its source (xp) stays close to the MB drains, and its gate runs
in the channel above that row, away from the well tracks at the centre. A side's two wells meet
in the gap between the quad's rows, wellp and welln crossing on separate tracks.

The NMOS band has a substrate tap ring joined in li to every row's tap strip. The two twin pairs
whose devices sit in the other half, the MB drains and wells and the feedthrough capacitors'
outputs, cross the centre line on tracks of their own. The outputs' crossing above the MIM row is
stacked as outp, then inp and inn, then outn, so that each output runs beside its own side's input.

| Port | Where |
|---|---|
| vreg vcm vgls vgln ibn vcn ibreg ibcm vbp vcp | metal2 lines from edge to edge, 0.4 um |
| vdd vss vddl | metal2 lines from edge to edge, 2 um |
| inp inn outp outn vgmb | metal3 at the top edge |
| vgi | metal4 at the bottom edge, on the centre line, where the CMFB integral capacitors' top plates join |

Each unit's supply current is about 220 uA, and a 2 um metal2 strap carries the ten units' 2.2 mA
within its current rating. Note that a strap has about 11 ohm across one tile (91 squares of
metal2), and vddl sets each unit's VSD against vreg, so the assembly must feed vddl from both ends
or strap it on a thicker metal above the row.

### The well junction in the filter's simulation

Magic's extraction gives each n-well its area capacitance only (120 aF/um2), while the kit's
ps2nw junction between the substrate and an MB well has 0.58 fF/um of perimeter as well. The merge
(`make extracted`, `tcl/fingers.tcl`) therefore takes the area term off each well's capacitor to
vss and adds the whole junction, with the drawn area and perimeter of each well read from the
geometry file that the layout script writes (`build/layout/bdota.geometry`).

The sign-off refuses a diode in a project's extraction, and the combined model library that it
loads has no ps2nw model, so the junction goes in as two capacitors per well, area and perimeter,
each the ps2nw card's capacitance at the well's DC reverse bias (vdd - 0.32 V, vddl 0.20 V below
vdd and the well x0 = 0.12 V below vddl) at 27 C and the typical corner. A corner moves them by
`scale`, an expression of vdd and of sw_nw_pw_cj, the combined library's own n-well junction
parameter. The ngspice library's corner multipliers are straight lines in sw_nw_pw_cj within
0.4 % over its five corners, and the merge fits them from the kit's files and stops if the fit is
worse than 1 %. Temperature enters through tc1 and tc2, fitted to the card's cta, ctp, tpb and
tphp from -40 to 85 C. Against the kit's own diode (the ngspice library's model with that
corner's multipliers) the capacitors agree within 0.3 % at tt 27 C 1.8 V, ss -40 C 1.62 V and
ff 85 C 1.98 V, which `tests/fingers.test` checks in ngspice. Each drawn well of 17.5 um2 and
18.8 um of edge gives 8.7 fF at tt, so each side carries 17.4 fF of junction.

### Stress of the drawn fingers

Magic writes no sa or sb, so the layout script records every finger's distance from its gate to
both ends of its diffusion in the geometry file. The stress bench (`benches/stress.tcl`) gives
each finger of the per-finger extraction its drawn sa and sb, matching fingers by model, size,
gate, body and the pair of drain and source, and runs the unit on the well bench's fixture with
and without them. It prints the shift of each half's VSD (the regamp's offset), of the output
common mode (the CMFB amplifier's) and of the two wells apart.

The same run shows a large common shift that no offset row sees. The level-shift source M5 at
L=3 sits in islands of 12 fingers, and the kit's pfet stress terms move its threshold enough that
both wells fall by 92.8 mV at tt (89.1 mV ff_hot, 101.7 mV ss_cold) on the well bench's ideal
replica. In the filter the level-shift servo holds a replica M5 in the bias cell, so the wells
stay where the servo puts them only if that replica is drawn with the same islands (or carries
the same sa and sb in its schematic). The core and level-shift sinks against their references
carry the same kind of shift.

### Rows of the drawn cell

`signoff run signoff/bdota.toml` passes DRC (the kit's KLayout deck and Magic's full rules), LVS,
the planted fault and these rows (extracted, Magic capacitance only):

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| unit_well (mV) | -12.5 to -2.6 | -7.51 | -9.93 | -5.63 |
| well_wiring, wellp and welln (fF) | at most 20 | 19.45, 19.21 | | |
| twin_total (%) | at most 5 | 2.01 (xp, xn) | | |
| twin_coupling (%) | at most 5 | 1.79 (xp to outp) | | |
| stress_offset (mV) | at most 0.5 | 0.105 | 0.096 | 0.119 |
| area (um2) | at most 30,000 | 29,302 | | |

The well wiring counts all of the node's extracted capacitance less Magic's area term of its
wells. Of wellp's 19.5 fF, 6.3 fF to vgls and 4.0 fF to vdd come mostly from M5: its drain
contacts, the metal2 bus that joins them across the islands, and that bus's crossing of the gates
and source contacts. Another 4.2 fF goes to vss and 2.4 fF to vddl. The twin
coupling row compares a net's coupling to another net with its twin's coupling to that net's twin,
for every net that carries a signal; couplings to the global lines, which are AC grounds, count in
the totals only.

The worst twin total is the MB drain pair, xn with 61.1 fF against xp's 59.9 fF. Both drains
cross the centre line in the channel below the quad on tracks of their own, stacked first in that
channel, and each couples 10 to 12 fF to its own output there.

The stress row is the largest of three shifts. Each half's VSD moves by 0.005 mV at tt, 0.014 mV at
ss_cold and 0.017 mV at ff_hot, the output common mode by 0.105, 0.096 and 0.119 mV, and the wells
apart by 0.00 mV. The common shift of both wells is -92.8 mV at tt (-101.7 mV ss_cold,
-89.1 mV ff_hot), as on the previous tile, since M5 is drawn as before.

### In the filter

With the merged extraction of the resized tile in every slot (`make extracted`) and tunestr and
bias on their schematics, `signoff sim signoff/reelf.toml BENCH --corner tt` gives:

| Bench, corner | Figure | Resized tile, extracted | Resized schematic |
|---|---|---|---|
| integrator, tt | phase error, least to largest (degree) | +0.19 to +0.78 | -0.09 to +0.13 |
| integrator, tt | DC gain (dB) | 63.1 | 62.9 |
| op, tt | mb_margin, cmfb_range, well_headroom (mV) | 53.9, 364.8, 44.1 | |
| op, tt, ten seeds | mb_triode_mismatch (mV) | 36.9 | |
| stab, tt | pm_regulate, pm_cmfb (degree) | 56.4, 56.4 | |

The integrator bench prints lag as positive, and integrator_lag (at most 0.5 degree) is missed by
0.28 degree on the extraction. The ladder's series resistors were fitted to the schematic unit,
whose wells carry neither the junction nor the wiring, while each drawn well node has 17.4 fF of
junction and about 19.3 fF of wiring. Their lead must be refitted on this extraction. No other
bench and no other corner was run on this tile.

The ladder was then refitted on this extraction by the method under Filter. The unit bench
(`benches/unit_op.sp` run by hand with the merged extraction in place of the schematic cell, tt,
code 16) gives g = 127.17 uS, cin = 302.6 fF and cout = 311.4 fF, where the schematic gives 124.4
uS, 231 and 238 fF; the extra capacitance is the wells' junction and wiring and the drawn output
nets. The fit to the integrator bench's logs at the three corners gives 7.72 ns of lag. With 5 um
strips the integrator bench read -0.41 to +0.41 degree. The strips are now 20 um wide (233 to
250 ohm, L = 38.95 to 41.75 um), because the kit's diffusion resistor has no contact heads, and a
head of one contact row across a 5 um strip is 27 ohm at tt and 44 ohm at ss_cold for the pair,
about 0.3 degree of lead that moves with the process corner (pending `series_resistor_heads`). At
20 um the heads are a quarter of that. The refit with 20 um strips reads (integrator bench,
extracted):

| Corner | Phase error, least to largest (degree) | DC gain (dB) |
|---|---|---|
| tt | -0.25 to +0.04 | 63.1 |
| ss_cold | -0.43 to -0.24 | 60.4 |
| ff_hot | -0.09 to +0.43 | 60.4 |

The spread is wider than on the previous tile (-0.27 to +0.26) because the unit's lag now moves
more with the corner: the regulate loop's part grows at ff_hot with the shorter MB and the larger
MC, and the diffusion resistor's lead cannot follow it. The trim bench at tt with the 5 um strips gave -0.95 and
+0.49 % of cutoff error at codes 16 and 13, 33.02 and 33.14 dB of attenuation, and -0.18 and
-0.32 dB of passband gain (extracted).

The previous tile, at the earlier sizes, gave these figures with its own ladder:

| Bench, corner | Figure | First drawing | Previous tile |
|---|---|---|---|
| integrator, tt | phase error, least to largest (degree) | -0.11 to +0.04 | -0.77 to -0.43 |
| integrator, ss_cold | phase error | -0.72 to -0.40 | -1.40 to -0.74 |
| integrator, ff_hot | phase error | +0.17 to +0.75 | -0.23 to +0.02 |
| integrator, tt, ss_cold, ff_hot | DC gain (dB) | | 63.0, 60.6, 54.8 |
| trim, tt | atten_500k (dB) | 31.98 | 31.35 |
| trim, tt | atten_1m (dB) | | 33.25 |
| trim, tt | ripple_1m, ripple_500k (dB) | | 1.00, 1.00 |
| trim, tt | fc_err_1m, fc_err_500k (%), codes | | -0.33, +0.67, codes 17 and 17 |
| trim, tt | fc_untrimmed_1m, fc_untrimmed_500k (%) | | -4.17, -3.71 |
| op, tt | mb_margin (mV) | 19.0 | 18.96 |
| stab, tt | pm_regulate, pm_cmfb (degree) | | 56.0, 60.0 |

On the previous tile each well node carried about 19 fF of junction and 19.6 fF of wiring where the
first drawing had 83 fF, so the series resistors' 9.6 ns lead, fitted to the old lag, exceeded it
everywhere: integrator_lag was met and integrator_lead was missed by 0.9 degree at ss_cold. No
res_high_po refit closed a spread of 1.4 degrees, and n+ diffusion resistors left -0.27 to +0.26
degree (see Integrator phase error on the redrawn tile, under Filter).

### Failures met while drawing

- **Every device at the origin.** The kit's procedures draw at the origin of the edit cell
  whatever the box, so each geometry is drawn once in its own cell and placed, at the 2.5 nm grid
  of the kit's own shapes (a pfet's diffusion sits 0.1775 um off its origin, and a 5 nm rounding
  left slivers of metal1 at the dummies' gate ties).
- **Dummies kept by LVS.** A dummy with its gate on a rail and its strips on the neighbouring net
  is a device on two nets, which LVS does not drop. A dummy now ties its gate to its outer strip
  with metal1, and both strips take the net of the strip it shares.
- **Stubs past long gate contacts.** At L=3 the kit's gate contact spans the gate, so a strip's
  stub cannot pass the contact row. M5's sources now leave on the side away from its gates.
- **Notches of 25 nm in metal2.** Via pads of 0.36 um on 0.3 um tracks left notches where a via sat
  near a track's end or beside another via. Tracks are 0.4 um wide and run 0.4 um past their last
  via.
- **MIM spacing.** Unrelated metal3 must stay 1.2 um from a bottom plate and 1.34 um from the
  capacitor, so a top plate rises 1.6 um on metal4 before it drops to metal3, and the channel above
  the MIM row starts 1.8 um above the plates.
- **Well wiring 24.5 fF.** M5's 12 drain strips a side, each with full-length li and metal1 beside
  two gates, gave 39 fF to vgls and vdd. The drain contacts are now 5 % of the strip and joined by
  a metal2 bus across the islands (21.0 fF). A bus on metal4 with via stacks gained 0.04 fF and
  broke metal3's minimum area, and was taken back.
- **Wells of 43 um2.** Tap strips across the MB islands, contacted at both ends, made the wells
  large and ran under the gates' stubs. One short tap at the named end, then a tap column beside
  the island, took the well to 32 um2.
- **Dummies on the MB wells.** A dummy pfet beside MB, its gate on vddl over the well, is
  accumulated (the well sits 0.12 V below vddl) and puts 16.3 fF on the well node (ngspice, tt), so
  four a side would have added 65 fF to a node of about 40 fF, and the integrator read 0.25 to 0.79
  degree of lag at ff_hot. The dummies also gave the op bench two devices matching MB. The MB halves
  are identical two-finger islands without dummies, so both sides carry the same stress; the well
  went to 21 um2 and the wiring to 19.5 fF.
- **Bias tracks across the quad.** A shared line whose terminals lie on both sides ran one track
  over the quad's gap beside the well tracks. A global line now rises to its line near its
  terminals in each channel, a mirrored pair where they lie on both sides, and its tracks outside
  its own channel stop short of the centre line.
- **Asymmetric couplings at the centre.** The CMFB amplifier's single devices, the outputs'
  crossing to the feedthrough capacitors and vgi's track across the MIM channel put 14 % of
  difference on the regamp mirror node and 7.9 % on the outputs. The feedthrough capacitors moved
  to the centre of the MIM row, the crossing is stacked around the inputs, vgi's track splits above
  the MIM row (its plates join below it), and the CMFB mirrors are identical islands.
- **CMFB common mode shifted 0.6 mV by stress.** The loads as one island of eight fingers and the
  output mirrors as shared islands gave different stress to matched devices. They are identical
  islands now (0.36 mV at ss_cold).
- **Same-net risers 0.3 um apart.** Two risers of one global line, placed for different channels,
  stood closer than metal3's spacing. A net's risers now coincide or keep the pitch.
- **One PMOS row too wide.** At the resized schematic the regamp fold sources alone take 47 um a
  side (eight fingers at L=5), so they and the CMFB PMOS devices needed 102 um against the 88 um
  that the level-shift row sets for every row. The fold sources now have a row of their own.
- **Tile 30,212 um2.** With the third sink row and the second PMOS row, MC's 14 um fingers set a
  PMOS row 15.7 um tall and the tile came to 182 x 166 um. MC now sits in the quad's lower row
  outside M5, whose 10 um fingers already made that row 11.6 um tall, and the tile is 182 x 161 um.
- **MB drains 4.4 % apart.** The MB drains' crossing below the quad was stacked above the vdd
  track of M5's taps, so xp ran beside it for 54 um and xn a slot away. xp took 2.4 fF more to
  vdd. The crossing now takes the lowest slots of that channel (2.0 %).
- **Well wiring 19.8 fF.** With MC in the quad's lower row, that row grew 4 um and M5 sat at its
  bottom, so the stub from M5's well bus to the channel above grew by as much. M5 there now hangs
  from the row's top with its tap strip above it (19.45 fF).
- **A perimeter of 1.09184k.** Magic writes a value above 1000 with a scale suffix, and the finger
  merge stopped on the merged dummy strips of vdd (ps of 1092 um). The merge now reads k and meg,
  and a smaller scale still fails, since in an extraction in um it would be a unit slip.

The first drawing's notes that still hold: a finger width other than the schematic's moves the
extracted unit (M5 as 20 um fingers moved the well by 18 mV), so every finger keeps the schematic's
width; and the filter simulates the finger-merged extraction, since the per-finger netlist took
three times as long (42 s against 17.6 s for one AC sweep at tt, responses within 0.002 dB).

### Neutralization capacitors, on the first drawing

- **Four times the coupling (open).** The coupling bench puts 18.4 to 19.6 fF of well-to-drain
  capacitance in the device model's MB over the corners and VSD, against 65 to 87 fF in the
  6 x 6 um MIM, so the neutralization overshoots by 3.2 to 4.4 times. The first cut's 70 fF had
  been read from the unit's whole input-to-output feedthrough.
- **At the model's coupling (taken back).** With 3 x 3 um MIMs the integrator bench read +0.01 to
  +0.50 degree at tt, -0.62 to -0.07 at ss_cold and +0.32 to +1.27 at ff_hot (extracted, first
  drawing), against -0.11 to +0.04, -0.72 to -0.40 and +0.17 to +0.75 with the 6 x 6 um MIMs. The
  lag that the larger capacitor cancels grows as g falls, as a feedthrough's does, so the 6 x 6 um
  MIMs stay, sized against the unit's whole feedthrough.

### Open on the layout

- **Lengths on bin edges.** M6 (M26) at L=0.5 and M7 (M27) at L=4 sit on the model's bin edges.
  They copy the vgln references of the bias cell and keep the schematic's sizes until both are
  resized together.
- **Replicas in the bias cell.** The drawn stress moves M5, and with it both wells, by about 93 mV
  against the schematic's replica; the bias cell's replicas of M5 and of the sinks must be drawn
  alike when that cell is drawn.

## Model and logic

- **Model 7.6 % slow against the transistors.** The first model run at tt gave a -3 dB frequency
  of 0.969 MHz against the transistors' 1.049 MHz on the 1 MHz range. Giving the units 7 to 8
  times less input capacitance moved it by only 2 %, so the capacitances were not the cause. The
  units' excess delay enters the node equations as a transcapacitance g tau, and the two entries
  of node L's column had the wrong sign (a unit reading node L adds -2 g tau to node 1's row and
  +2 g tau to node 3's, not the reverse). With them fixed the model is within 0.11 % at tt, and a
  tcltest now checks that the lag alone raises the -3 dB frequency and the series resistors'
  lead alone lowers it.
- **The lag and lead do not cancel exactly.** With the ladder design's own parasitics, lag and
  series resistors (filter/ladder.tcl), and no node conductance, the model's -3 dB frequency is
  1.1 % above the prototype's; with neither lag nor resistor it is within 0.07 %. The first-order
  cancellation leaves the difference between a delay on every unit and a lead on every node. The
  transistor filter shows the same, so the model keeps both.
- **Icarus reads a concatenation of known bits as unknown.** `$isunknown({code, rng})` returned 1
  for code 3 and rng 0 in Icarus 13, so the model ran nothing and the logic bench reported 252
  load failures. Each vector is now tested on its own.
- **A tone's frequency list.** Reading -3 dB off two responses on different grids moves the figure
  by up to 3.8 % at ten points a decade (a worked case of the design review, M4). The model runs
  its tones at exactly the frequencies that the transistors' AC run wrote, so the interpolation
  errors cancel.
- **Model bench without a figure under the range-select fault.** The grid first ran from 0.55 to
  2 times the target in 2 % steps. With the planted fault the 500 kHz range at ss_cold has its
  -3 dB point near 2.2 times the target, so the bench stopped with no value at that corner and the
  sign-off could not count the fault as caught (a crash is no catch). The grid now runs from 0.3
  to 3 times the target in 3 % steps; the clean figures moved by less than 0.02 %.
- **Passband droop at the lowest codes.** The first trim-curve record stopped at ff_hot: on the
  500 kHz range at codes 0 to 7 the gain at 10 kHz is 1.7 dB down and the passband sags through
  -1.0 dB below it before the band edge, because the node conductances weigh more against the
  smallest g. Those codes have no cutoff by the specification's definition. The record now marks
  them and picks over the codes that have one; the trim never reaches them at that corner.
- **Flow raced under make test.** The flow bench passed alone and failed in the clean-clone run
  with "No rule to make target 2_1_floorplan.sdc": make test runs the two configurations with -j2,
  and the stock flow's make inherited that job server through MAKEFLAGS. The flow script now
  clears the make variables it inherits and runs the flow with -j1.
- **Parameter check judged at every corner.** The row that compares the logic bench's fresh
  parameters with the committed typical file had no corner list, so the bench ran at ss_cold and
  ff_hot as well and read 61.6 % against the typical file. The row is judged at tt.
- **Clean-clone run killed for memory.** One run of CI made beside the model records (24 Icarus
  and several ngspice runs) lost eleven ngspice runs to the kernel's out-of-memory killer; each
  whole-filter ngspice takes about 0.5 GB. CI runs alone.

## Open

- **Bias start at ss_cold.** On the start-up bench's 500 kHz deck at ss_cold, vddl is released at
  about 8 us in one run (trapezoidal, without CVR) and at 26 to 29 us in runs that differ from it
  only by CVR (70 or 71 um) or by Gear integration (schematic, hand decks). In the late runs vcn creeps up on the trickle at
  about 17 mV/us and the mirrors take over only near 0.45 V. The startup row at ss_cold has read
  34.0 to 39.2 us on the 1 MHz deck and 17.7 to 36.7 us on the 500 kHz deck, so a start that
  waits on the trickle leaves about 11 us of the 50 us row.

- **Register pins under mismatch.** The start-up bench with ten seeds at ff_hot (schematic, with the
  range lag, before CVR, trapezoidal integration and the loads 24, 5 and 6) read wrong bits at the
  filter's pins in eight seeds, 1 to 6 bits each, while the nominal run read none. In sample 10 the
  load at 58 us left bits 2 and 0 low where code 5 sets them, and in sample 7 the first load left
  the 1 MHz deck at the reset code. The same ten seeds with CVR, Gear integration and the loads 24,
  0 and 7 read every pin right. We have not traced which change took the errors away, and
  startup_pins judges the nominal run only.

- **Unit offset.** The offset bench gives 14.8 mV (1 MHz range) and 18.2 mV (500 kHz range) at
  one sigma over its ten seeds on the present schematic, against 5 mV (12.9 and 15.9 mV were
  recorded after the first steps). The mismatch run also moves the DC forward bias of the worst
  well to 150 mV at ff_hot (op bench, ten seeds), 81 mV above the nominal 69 mV, so with the
  tone's 0.232 V the budget is 0.313 V against 0.3 V. The filter's output offset in the same kind
  of run is 2.2 to 48.4 mV (trim bench, ten seeds, tt, code 16, worse range).

  We split the offset by drawing one group of devices at a time on the bench's own ten seeds, in
  runs on a copy of the netlist. The kit's models use `mult` only to divide the mismatch term by
  its square root, so a large `mult` on the other devices turns their mismatch off, and `mult=4`
  on a group gives its Pelgrom figure at four times the area without moving any operating point. The regulate amplifiers set the offset, and
  their fold sources and mirror weigh as much as their input pair (2.8 mV at the unit's input for
  each mV at a regamp input, gds/gmb of MB). The table gives the figure
  of each group now, the area factor of a split that reaches 5 mV on both ranges (4.5 and 4.7 mV
  as the root sum of squares, W and L each scaled by the square root) and what that factor costs.
  Costs are from the schematic's operating point at tt with every device below at four times its
  area, scaled on to the factor.

  | Group (per half) | Device now | 1 MHz (mV) | 500 kHz (mV) | Factor | Cost at that factor |
  |---|---|---|---|---|---|
  | MB | pfet W=25 L=0.5 | 6.1 | 5.9 | 6 | well 22 fF to about 140 fF (93 fF at 4x), which with RLS is 4.3 ns more lag (1.6 degrees at 1 MHz), and gate load on vgmb 76 fF to 0.43 pF |
  | Regamp input pair | nfet W=10 L=1 | 7.0 | 9.5 | 25 | gate on xp 44 fF to 1.1 pF (181 fF at 4x), inside the regulate loop |
  | Regamp fold sources | pfet W=6 L=2 | 8.8 | 12.0 | 36 | drain on f1 and f2 2 fF to about 0.1 pF (10 fF at 4x), in the regulate loop |
  | Regamp mirror | nfet W=2 L=2 | 8.7 | 11.6 | 36 | gate on c1 2 x 23 fF to 2 x 0.8 pF (2 x 92 fF at 4x) |
  | Core sinks | nfet W=128 L=4 | 2.4 | 2.2 | 4 | 2048 um2 each, and gate on ibn 2.7 to 10.5 pF per device |
  | Level-shift sinks | nfet W=16 L=4 | 1.6 | 3.0 | 9 | gate on vgln 0.36 to 3.2 pF per device (1.44 pF at 4x) |
  | Level-shift sources | pfet W=240 L=3 | 2.2 | 1.1 | 1 | none (a larger drain loads the well as MB does) |
  | RLS | res_high_po_0p69 L=77 | 3.1 | 3.1 | 9 | three times wider and longer, with its substrate capacitance on the well |
  | Cascodes, regamp tail, CMFB amplifier | | 0.5 | 0.7 | 1 | |

  With one factor for every unit device, `mult=8` gives 5.3 and 6.6 mV and `mult=16` gives 3.8
  and 4.7 mV, so about 9 and 13 times the area would be needed on the two ranges.

  The fourth attempt came with both ranges' single MB margin: the regulate amplifiers sized for a
  2 mV offset (input pair W=16 L=1.2, fold sources W=24 L=5, mirror W=4 L=6, 1.0 to 1.6 mV at one
  sigma on the regamp bench) and core sinks of W=192 L=3.5. On the redrawn tile the offset bench
  gives 10.4 and 15.3 mV at one sigma at code 16 (clean-clone run, extracted), 12.6 and 11.3 mV on
  the schematic with the string's earlier 0.59 share. The 500 kHz figure rose with the 0.53 share,
  since its VSD at code 16 is smaller and gds/gmb larger. The rows stay open.

  A third attempt put the MB pair (with its replica in the bias cell), the regamp input pair, fold
  sources (with their vbp reference) and mirror, the core sinks and the level-shift sinks (with
  their references) at four times their area, W and L each doubled: MB W=50 L=1, pair W=20 L=2,
  fold sources W=12 L=4, mirror W=4 L=4, core sinks W=256 L=8, level-shift sinks W=32 L=8. The
  level-shift sources and RLS, which load the well, were left alone. The series resistors were not
  refit, because on the schematic the phase error came out centred and a refit for the drawn cell
  needs the cell redrawn. Figures are from the schematic:

  | Bench, corner | Figure | Before | Attempt |
  |---|---|---|---|
  | offset, tt, ten seeds | unit_offset_1m, unit_offset_500k | 14.8, 18.2 mV | 6.9, 7.4 mV |
  | integrator, tt | largest and least phase error, DC gain | -0.73, -1.36, 62.8 dB | +0.04, -0.17, 67.5 dB |
  | integrator, ss_cold | largest and least phase error, DC gain | -1.07, -2.09, 60.2 dB | -0.35, -0.74, 65.3 dB |
  | integrator, ff_hot | largest and least phase error, DC gain | -0.41, -0.75, 54.9 dB | +0.65, +0.14, 53.0 dB |
  | trim, tt | atten_1m, atten_500k | 31.88, 31.85 dB | 32.93, 33.10 dB |
  | trim, tt | ripple_1m, ripple_500k | 1.07, 1.03 dB | 1.05, 1.00 dB |
  | noise, tt | dr_1m, dr_500k | 50.1, 49.1 dB | 53.8, 54.4 dB |
  | op, worst of tt, ss_cold, ff_hot | mb_margin | 19.2 mV | -28.2 mV |
  | op, worst of the three | regamp_high | 12.5 mV | -18.7 mV |
  | stab, worst of the three | pm_regulate | 57.4 degrees | 3.6 degrees |
  | stab, worst of the three | pm_vddl, pm_servo_input, pm_servo_well | 57.8, 47.5, 91.3 degrees | 37.6, 30.6, 24.9 degrees |
  | stab, worst of the three | pm_cmfb | 62.0 degrees | 49.7 degrees |

  The integrator bench prints lag as positive. integrator_lead is missed before and after (-2.09
  and -0.74 degree at ss_cold), and integrator_lag is missed after (+0.65 degree at ff_hot). The
  offset fell further than Pelgrom alone gives (8.5 and 9.7 mV with `mult=4` on the same devices).
  MB's margin is set against the replica's L=1 gate diode (MD), and at L=1 MB no longer has the
  lower threshold of the shorter device, so its overdrive fell by 25 to 47 mV over the corners.
  That took gds/gmb from 2.8 to 1.7 at tt, and with it the regamps' share of offset and noise.
  It is the same loss that takes MB out of triode (mb_margin -28.2 mV at ff_hot). Each group alone at four
  times its area, on the schematic at ss_cold and ff_hot, shows where the rows went:

  | Group at 4x | Offset, tt (mV) | Rows broken |
  |---|---|---|
  | MB and its replica | 10.2, 12.9 | mb_margin -28.2 mV, regamp_high -19.7 mV (ff_hot) |
  | Regamp pair, fold sources, mirror, vbp reference | 10.6, 11.7 | pm_regulate 9.8 degrees (ss_cold) |
  | Core and level-shift sinks and references | 14.2, 17.4 | pm_vddl 44.4, pm_servo_input 35.9, pm_servo_well 30.0 degrees (ff_hot) |

  The attempt was taken back: it meets neither row, and it breaks the regulate loop, the three bias
  loops and regamp_high. With MB's margin kept it would sit near 8.5 and 9.7 mV. Since the
  regamps need 25 to 36 times their area on nodes inside the regulate loop, area alone cannot
  reach 5 mV with this unit. The regamps' offset reaches the input times gds/gmb of MB, which
  falls with MB's margin, so the offset trades against mb_margin just as the noise does.

- **Every operating point needs gmin stepping.** Each of the cm bench's 64 points costs about
  3.6 s. The separate CMFB integrators were not the cause: with vgi joined per node the stab and
  op runs still step gmin at every point. The unit bench (bdota alone on ideal bias lines) needs it
  too, while the bias bench alone does not. With vgi, vgmb, gcp and gcn held by sources at their
  solved values it still steps, and only with the outputs held as well does Newton converge from
  its zero start, so the high-impedance cascoded outputs are what it cannot find. A .nodeset of
  the outputs and of those four nodes did not help. On the whole filter at tt (extracted), a
  .nodeset of every net two levels down took the first point to 1.3 s, but the next code still
  stepped gmin; a DC sweep of the code does not continue from the last point either (it stepped
  gmin at every point, 272 s for 32 codes); `option noopiter` saved 1 s of 5 s; `itl1=400` and
  `gminsteps=3` were slower; with gmin and source stepping off, ngspice's transient operating
  point returned an output 0.9 V off. KLU takes the gmin-stepped point from 5.0 to 3.6 s.
  With `option noopiter` beside KLU, which skips the first direct Newton attempt that always
  failed, the cm bench at ss_cold gives the same 64 points to the last digit printed.
