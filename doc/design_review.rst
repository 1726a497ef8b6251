Design review
=============

The plan of REELF was reviewed before design work by reviewers who had only the specification
and the plan, and again after the first cut changed it. Each finding below keeps its failing case,
its severity, what was done about it, and the test or run that covers it. R1 to R13 are the
findings of the first review, S1 to S4 the cases of a second reading of the plan, and F1 onwards
the faults shown against the changed plan of the first cut. Results are from the schematic, in
the run of ``signoff run signoff/reelf.toml`` whose figures the README lists; a row marked open
stands in ``signoff/pending``.

Changes to the plan
-------------------

The first cut changed the plan in these ways, which the F findings were worked against:

* The MB gate line vgmb is a port of bdota, joined between every unit that drives the same node.
* bdota takes more shared bias lines from bias: vcn for the NMOS cascodes, vbp and vcp for the
  regulate amplifier's PMOS sources and cascodes, and vgln for the level-shift sinks.
* vddl is 8/9 of vdd, from a divider and a regulator with a pfet_01v8_lvt pass device, and the well
  offset x0 is 0.075 of vddl. The level-shift servo holds its replica's input at vcm with one loop
  (vgln) and the replica well at vddl - x0 with another (vgls).
* The replica MB's gate sits one diode-connected pfet_01v8's source-gate voltage below its drain,
  so its overdrive is VSD plus about 60 mV on the 1 MHz range; the range pin cuts the margin to
  about 18 mV on the 500 kHz range.
* Nodes 1, L and 3 have one grounded cap_mim_m3_1 per side, each with a res_high_po_5p73 of 178 to
  189 ohm in series; C2 is one capacitor per side between nodes 1 and 3.
* The CMFB amplifier is proportional and integral: a source-follower output and 1/64 copies that
  charge a 2 pF capacitor, with the loop zero near 0.25 MHz.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and its result
   * - R1
     - The kit's pfet_01v8 threshold is 1.10 to 1.17 V slow and cold, so with the MB source 0.2 V
       below 1.62 V and the gate at 0.3 V, MB is in subthreshold at the largest code.
     - blocks
     - MB gate down to 0.1 V (lvt CMFB devices), VSD at most 0.17 V, core current from a replica
       MB whose overdrive is VSD plus a margin.
     - ``op`` bench, row ``mb_margin`` (at least 50 mV): met on the schematic with one margin on
       both ranges (B2), 53.7 mV at worst (ss_cold). The redrawn cell's extraction has not run.
   * - R2
     - MC with its body on its source needs its gate at -0.06 to 0.10 V slow and cold, below a
       folded cascode's output floor.
     - blocks
     - MC is a pfet_01v8_lvt, W=44 L=0.55.
     - ``op`` rows ``regamp_low`` (met, 39 mV at ss_cold) and ``regamp_high`` (open, -22 mV at
       ff_hot).
   * - R3
     - At 30 mV of VSD the regamp offset is multiplied by gds/gmb (about 27).
     - margin
     - Unit offset to stay within 5 mV at one sigma.
     - ``offset`` bench, ten seeds, rows ``unit_offset_1m`` and ``unit_offset_500k``: open, 22 and
       29 mV at one sigma.
   * - R4
     - An nfet_01v8 CMFB sense pair at 0.81 V leaves 0.11 V on its tail, cold.
     - margin
     - nfet_01v8_lvt sense devices.
     - ``op`` row ``cmfb_range`` (at least 50 mV): met, 75 mV at ss_cold.
   * - R5
     - The locked corners move resistors and capacitors together, which cancel in mu R / C, so the
       trim ends are never exercised in CI.
     - margin
     - The crossings run outside CI and their codes are recorded.
     - ``trim`` rows ``trim_code_1m`` and ``trim_code_500k`` (printed): 12 to 18 and 18 to 25 over
       the corners. The crossings are not run yet.
   * - R6
     - Noise of the regamp, the sinks and the level-shift sources is multiplied by gds/gmb,
       gm/gmb and 2 VLS/Vov; first-cut sizes were estimated at 45 and 40 dB of dynamic range.
     - blocks
     - Budget split by contributor; the ``noise`` bench prints each group's share.
     - ``noise`` rows ``dr_1m`` and ``dr_500k``: met, 48.5 and 48.9 dB at tt. The shares
       (``noise_share_*``) put 80 % of the output noise power in the regulate amplifiers, 9 % in
       the core sinks and 5 % in the level-shift sources on the 1 MHz range.
   * - R7
     - A 60 MHz well pole and a 20 MHz regulate loop lag an integrator by 1.7 to 2.2 degrees,
       which gives up to 1.9 dB of ripple.
     - blocks
     - A resistor in series with each integrating capacitor cancels the well pole's lag; the
       regulate loop crosses at 70 to 85 MHz.
     - ``integrator`` rows ``integrator_lag`` and ``integrator_lead``: met, -0.39 to +0.46 degrees
       over codes and corners.
   * - R8
     - The level-shift branches load the node they read through the pfet source's output
       resistance: a DC gain of 24 to 30 dB.
     - blocks
     - Long level-shift sources, cascoded sinks, core sinks at W=64.
     - ``integrator`` row ``integrator_dc_gain`` (at least 50 dB): open, 48.2 dB at ff_hot.
   * - R9
     - With the stopband edge at 2 fc the ladder gives 30.8 dB at 1.94 fc.
     - margin
     - Ap 0.9 dB, stopband edge 1.94 fc, 33.0 dB (``filter/ladder.tcl``).
     - ``trim`` rows ``atten_*``: met at every corner and in the mismatch run (30.96 dB least).
   * - R10
     - With four single gyrator units node L swings 2.45 times the output; node 1 still peaks at
       1.29 times.
     - blocks
     - Readers of node L doubled. The well window was sized for a 0.16 V input peak.
     - ``trim`` rows ``swing_*`` (printed): 1.35 to 1.46, so the window's 0.16 V is exceeded.
       ``thd`` row ``vfwd_hot``: open, 0.334 V at ff_hot against 0.3 V. ``op`` row
       ``well_headroom``: open, 13.5 mV at ss_cold against 30 mV.
   * - R11
     - One CMFB loop measured with the others closed never crosses 0 dB, and node 1 with four
       loops on 8 pF has 32 degrees.
     - blocks
     - Each node's combined loop is measured with all its units opened at once.
     - ``stab`` rows ``pm_cmfb_node1``, ``pm_cmfb_nodel``, ``pm_cmfb_node3`` and the locked
       ``pm_cmfb``: met, 63.5 degrees least (node 1 at ss_cold) since the CMFB follower runs at
       5 uA, which lifts the proportional gain and lowers the loop zero (``signoff sim``,
       schematic, tt, ss_cold and ff_hot).
   * - R12
     - A trim bench sweeping all 64 codes at five corners and ten seeds takes about 200
       CPU-minutes.
     - margin
     - Three corners; the trim search measures about five codes a range; each bench prints its
       CPU time.
     - Every command bench prints ``cpu_s``; the README lists the times of a whole run.
   * - R13
     - The plan's power sum was wrong, and ten units change it.
     - minor
     - Ten units and the bias, 4.35 mW budgeted.
     - ``power`` bench prints each branch: met, 3.56 mW at tt.
   * - S1
     - Each unit's CMFB drives only its own MB gates while five units share node 1, so an
       offset between their amplifiers moves one unit's gate far enough to take MB out of triode.
     - blocks
     - The MB gate line vgmb is a bdota port, joined between every unit that drives the same node.
     - ``filter/reelf.spice`` joins vgmb per node; ``op`` row ``mb_triode_mismatch`` (ten seeds,
       MB overdrive above VSD in every unit).
   * - S2
     - No bench measured the vddl regulator, the level-shift servo or the core-current replica,
       whose load changes 32 to 1 with code and range.
     - blocks
     - The ``stab`` bench opens all four bias loops in the whole filter, codes 0 and 31 of both
       ranges.
     - ``stab`` rows ``pm_vddl``, ``pm_replica``, ``pm_servo_input``, ``pm_servo_well`` and
       ``loops_negative``: at ff_hot the replica drain loop and the servo's well loop read
       positive at 0.1 Hz (F-note in the design notes); open.
   * - S3
     - The forward-bias figure taken with a 200 kHz tone misses node 1's peak at the band edge.
     - blocks
     - The ``thd`` bench measures the forward bias with a tone at the trimmed cutoff and 0.125 V
       peak per side at the input. The servo error, node common-mode error and offset must fit
       together within the window.
     - ``thd`` row ``vfwd_hot`` (at most 0.3 V at ff_hot): open, 0.334 V.
   * - S4
     - The start-up figure took vreg within 2 % of its own final value, which lets VSD be 30 % off.
     - blocks
     - VSD must enter and stay within 2 % of its value from a separate operating point, with the
       output common mode within 20 mV, on both ranges.
     - ``startup`` (locked row ``startup``): met, 35.2 us at ss_cold (extracted, clean-clone run).
   * - F1
     - With the margin cut to about 18 mV, the 500 kHz range's g at a code is 0.40 of the 1 MHz
       range's, not 0.50, so code 16 sits near -19 % at typical and code 31 reaches only 0.90 to
       0.94 of the target at the hot crossing (resistors low, capacitors high).
     - blocks (at the crossing)
     - Open. Suggested: a string current of 0.6 of 10 uA on the 500 kHz range, and the replica
       diode's 0.43 uA returned to ibn.
     - ``trim`` row ``cutoff_untrimmed_500k`` (printed): -22.6 % at tt, -32.8 % at ff_hot; the
       locked corners still trim to within 2 %. The crossings are not run yet.
   * - F2
     - The level-shift source (W=80 L=4) is in moderate inversion with Vdsat 0.115 to 0.169 V;
       with the drain 0.178 vdd below vdd it has 18 mV to spare at ss_cold and is 23 mV short at
       fast, hot and 1.62 V, which compresses the well by 46 mV at the peak (unit HD3 -43.5 dB).
     - margin
     - Open. Suggested: W=320 L=4, or vdd - vddl of at least 0.20 V at low supply.
     - ``op`` row ``well_headroom``: 13.5 mV at ss_cold against 30 mV. ``thd`` (locked): -42.7 dB
       at ff_hot, met.
   * - F3
     - x0 = 0.075 vddl is 0.132 V at 1.98 V, so a band-edge peak takes the well to about
       0.29 V of forward bias before the well's own 4 mV and the node's 8 mV of offset.
     - margin
     - Open. Suggested: x0 capped near 0.12 V at the high supply.
     - ``thd`` row ``vfwd_hot``: 0.334 V at ff_hot with the tone at the trimmed cutoff.
   * - F4
     - MB (1.66 mV per device), RLS (5.0 mV per pair), the level-shift sources, core sinks and
       regamp give about 10.6 mV of unit offset at one sigma against 5 mV.
     - margin
     - Open. Suggested: MB of four times the area, RLS in res_high_po_0p69.
     - ``offset`` rows ``unit_offset_1m`` and ``unit_offset_500k``: 22 and 29 mV at one sigma.
   * - F5
     - Two level-shift sources load every node they read with 0.63 to 1.24 uS, G/g up to 6.7 %
       on the 500 kHz range, which costs about 3 dB of stopband at fast, hot and 1.62 V with the
       cutoff 2 % high.
     - blocks (at the crossing)
     - Open. Suggested: the larger level-shift source of F2, or the loss designed into the
       ladder.
     - ``trim`` rows ``atten_*``: met at the locked corners (32.3 dB least). ``integrator`` row
       ``integrator_dc_gain``: 48.2 dB at ff_hot. The crossings are not run yet.
   * - F6
     - Only vgmb is joined per node; each unit keeps its own CMFB integral node, so under
       mismatch the integrators of one node have no common equilibrium and all but one go to a
       rail.
     - minor
     - The integral node is the bdota port vgi, joined per node like vgmb.
     - ``op`` rows ``integral_range`` and ``integral_range_mismatch``; ``cm`` rows
       ``output_cm_mismatch`` and ``output_cm_sigma``.
   * - F7
     - RLS is 36.8 kohm at typical, not 34 kohm, and the series resistor, RLS and the MIM track
       differently over the corners, leaving about 0.2 degree of error.
     - minor
     - None needed now: the series resistors were fitted to the lag measured on the unit
       (3.75 ns), not to RLS times a capacitance.
     - ``integrator`` rows ``integrator_lag`` and ``integrator_lead``: -0.39 to +0.46 degrees.
   * - F8
     - The 6 x 6 um neutralization capacitor is about 76 fF against about 20 fF of MB
       well-to-drain coupling, which leads by 0.23 degree.
     - minor
     - Open. The device model gives 18.4 to 19.6 fF of well-to-drain capacitance over the corners
       and VSD against 65 to 87 fF of MIM; the capacitor was not resized, since its lead is folded
       into the series resistors' lag. See N1: the capacitor cancels the whole feedthrough.
     - ``coupling`` bench at every corner, printed row ``neutralization_ratio``: 3.2 to 4.4.

Corners, mismatch and the drawn cell
------------------------------------

The second stage of work changed the plan again, and one reviewer who had only the specification
and the plan worked the changes through at the worst corners by calculation and single-device
operating points. The changes:

* x0 is 0.072 of the source-gate voltage of a diode-connected pfet_01v8 (W=4 L=1) instead of a
  share of vddl, and vddl is 0.88 vdd.
* The level-shift source is W=240 L=3, RLS is one res_high_po_0p69 strip of L=77, and the
  level-shift and core sinks are L=4.
* On the 500 kHz range the string takes 0.59 of the string current and the replica's MB margin is
  held near 22 mV.
* The CMFB integral node is the bdota port vgi, joined per node like vgmb; the CMFB follower sink is
  W=50 and the sense pairs W=16 L=1.
* The trim step is 3.70 % (3.08:1 over the 32 codes).
* bdota is drawn (layout/bdota.tcl). Every filter slot simulates Magic's extraction with its fingers
  merged back to one device per schematic device, and the integrating capacitors' series resistors
  are sized for the extraction's 9.17 ns of lag.

C1 to C11 are the cases found by reading the first cut's netlists, pending list and waveforms, L1,
L4 and L5 are the findings of the plan's second review on the drawn cell, and V1 to V3 are the
reviewer's faults against the changes above. Figures are from the run the README names, on the
merged extraction unless marked schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and its result
   * - C1
     - Node L's common-mode loop had 27.2 degrees at ff_hot: its crossing moves 5.7 to 1 with
       beta VSD while the integral zero stays near 0.25 MHz.
     - blocks
     - CMFB follower sink W=50 (about 5 uA in the follower), which raises the proportional gain
       and lowers the zero together.
     - ``stab`` locked row ``pm_cmfb`` and rows ``pm_cmfb_node1``, ``_nodel``, ``_node3``.
   * - C2
     - Each unit kept its own CMFB integrator, with no common equilibrium under mismatch (F6).
     - blocks
     - Port vgi joined per node.
     - ``op`` rows ``integral_range`` and ``integral_range_mismatch`` (at least 50 mV from a
       rail). Every operating point still needs gmin stepping, in bdota alone on ideal bias too,
       so the separate integrators were not its cause (open in the design notes).
   * - C3
     - The output common mode's ten-seed rms of 9.2 mV made three sigma near 28 mV.
     - margin
     - Larger sense pairs and integral mirrors, the shared integrator.
     - ``cm`` row ``output_cm_sigma`` (at most 6.7 mV at one sigma).
   * - C4
     - The regulate loop had 44.1 degrees at ss_cold, and the regamp output rose 22 mV above its
       cascode's ceiling at ff_hot.
     - margin
     - A 16 x 16 um MIM from each regamp's tail to vss holds the tail still near the crossing, so
       the mirror's pole leaves the loop without the noise of a smaller mirror (four earlier sizings
       are in the design notes).
     - ``stab`` locked row ``pm_regulate``: 60.9, 60.0 and 62.1 degrees at tt, ss_cold and ff_hot
       (extracted); ``op`` row ``regamp_high``.
   * - C5
     - 0.334 V of forward bias at ff_hot with the tone at the cutoff (F3).
     - blocks
     - x0 from a diode voltage, which falls when hot.
     - ``thd`` row ``vfwd_hot`` (schematic 0.232 V). The mismatch run's node offsets are not
       budgeted in: the worst well's DC forward bias reaches 150 mV in the ten-seed op run against
       69 mV nominal, about 0.31 V in all.
   * - C6
     - The level-shift source had 13.5 mV to spare at ss_cold against 30 mV (F2).
     - margin
     - W=240 L=3 and vddl at 0.88 vdd.
     - ``op`` row ``well_headroom``. See V1 for the fast, hot crossing.
   * - C7
     - The 500 kHz range's g was 0.40 of the 1 MHz range's, code 16 22.6 % slow at tt (F1).
     - blocks
     - The string takes 0.59 of the string current on that range, which puts code 16 near the
       target. Its MB margin is held near 22 mV, not the 1 MHz range's 43 to 57 mV, because
       gds/gmb multiplies the regamp noise (45.9 dB of dynamic range at 55 mV).
     - ``trim`` printed rows ``cutoff_untrimmed_500k``; ``op`` rows ``mb_margin`` and
       ``mb_triode_mismatch``. The 22 mV margin was replaced by the 1 MHz range's (B2), after
       which code 16 on the 500 kHz range sat 13.8 % high at tt (schematic) and the fastest
       crossing needed code 0; the share is now 0.53, and both ranges trim to code 16 at tt
       and to codes 3 to 28 at the crossings (``make crossings``).
   * - C8
     - The trim range must span process, supply and temperature, and was never run at the
       crossings.
     - blocks
     - ``make crossings``. On the first cut the 1 MHz range's cutoff at code 16 spanned 0.61 to 1.63
       of the target (2.68:1 against the string's 2.80:1), so the step is now 3.70 %.
     - ``doc/crossings.md``: all eight crossings ran on the final design and trimmed to within
       2.1 % on both ranges (ripple at most 1.41 dB, attenuation at least 31.2 dB).
   * - C9
     - Unit offset 22 and 29 mV at one sigma against 5 mV (F4).
     - margin
     - Larger level-shift and core sinks; 12.9 and 15.9 mV (schematic). An MB of four times the
       area added 1.4 degrees of lag. Open. A later split of the offset bench's own seeds by
       device group put the regulate amplifiers' input pair, fold sources and mirror at about 7,
       9 and 9 mV and the MB pair at 6 mV (1 MHz range, schematic); four times the area of every
       one of them gave 6.9 and 7.4 mV but took the regulate loop to 3.6 degrees and MB out of
       triode, and was taken back (design notes). The filter's output offset is printed
       (``trim`` row ``out_offset_mismatch``).
     - ``offset`` rows ``unit_offset_1m`` and ``unit_offset_500k``.
   * - C10
     - Integrator DC gain 48.2 dB at ff_hot; the replica drain loop 40.9 degrees at ff_hot.
     - margin
     - L=3 level-shift source and L=4 sinks; a 1.6 pF drain-loop capacitor.
     - ``integrator`` row ``integrator_dc_gain``; ``stab`` row ``pm_replica``.
   * - C11
     - 80 % of the output noise comes from the regulate amplifiers, and the dynamic range sat 0.5 dB
       above 48 dB.
     - margin
     - No change above was kept that took either range below 48 dB.
     - ``noise`` locked rows ``dr_1m`` and ``dr_500k``.
   * - L1
     - The stab bench's probes, the power bench's branches, the noise bench's groups and the op
       bench's device reads named schematic instances that the extraction renumbers.
     - blocks
     - stab and op find devices by their connections (tcl/netlist.tcl); power and noise match
       every device to a schematic device by model and connections (tcl/unit.tcl) and fail on one
       that matches nothing.
     - ``stab``, ``power``, ``noise`` and ``op`` at every corner on the merged extraction.
   * - L4
     - A split or bent RLS adds 1.6 to 1.9 % that the replica lacks, 8 to 12 mV of well offset.
     - margin
     - One straight res_high_po_0p69 strip per side with a dummy strip beside each.
     - ``signoff/bdota.toml`` row ``unit_well`` at every corner on the extraction (-12.5 to
       -2.6 mV).
   * - L5
     - Magic extracts one device per finger.
     - margin
     - One AC sweep took 42 s per finger, 17.6 s merged and 14 s on the schematic, and the two
       extractions agree within 0.002 dB, so the filter simulates the merged copy
       (``make extracted``).
     - CI wall time in the README.
   * - V1
     - At fast, 85 C and 1.62 V with resistors low, vdd - vddl is 0.194 V and x0 0.070 V, so the
       level-shift source keeps 0.104 V at a 0.16 V peak against the 0.15 V it needs; the well then
       rises 0.142 V for 0.16 V.
     - blocks (at the crossing)
     - Open. Suggested: x0 held between 0.116 and 0.14 V when hot.
     - ``doc/crossings.md``, fast_hot_low: ``well_headroom_mv`` 24.1 mV against 30 mV (schematic).
   * - V2
     - With the 3.70 % step, code 31 at ss_cold with resistors high asks VSD 0.195 V and an MB gate
       near 0.06 to 0.10 V, at or below the CMFB output floor.
     - margin
     - Open. The 3.38 % step covers 0.61 to 1.63 with no code to spare; the wider step was kept
       for the extraction's 2.6 % and mismatch.
     - ``op`` row ``cmfb_range`` at ss_cold, codes 0 and 31.
   * - V3
     - A residual of -0.74 to +0.74 degree exceeds the 0.5 degree budget of each integrator,
       because the series resistors' lead follows the MIM and resistor corners and the well lag
       does not.
     - margin
     - Fixed. A level-shift source of W=160 L=1 at twice the current met the phase rows (-0.43 to
       +0.47 degree) but its output conductance took atten_500k to 9.3 dB, and 9.6 ns in the series
       resistors gave -0.93 to +0.61 degree; both were taken back (design notes). On the redrawn
       tile the unit's lag without the series resistor is nearly flat over the corners, so the
       series resistors are now n+ diffusion, whose temperature coefficient cancels its own
       corner, fitted over all three corners by ``filter/ladder.tcl -fit``.
     - ``integrator`` rows ``integrator_lag`` and ``integrator_lead`` (-0.27 to +0.26 degree,
       extracted); ``trim`` ripple and attenuation rows; ``tests/ladder.test``.

Ripple, regulate loop and start-up
----------------------------------

The third stage changed the plan again:

* The ladder prototype is designed for 1.0 dB of passband ripple with the stopband edge kept at
  1.94 fc (33.5 dB of stopband attenuation), and the cutoff is read where that ripple band ends,
  1.0 dB below the gain at 10 kHz. With the drawn unit's wells the integrators keep a phase error
  of -0.72 to +0.75 degree over the corners, which took the 500 kHz range's attenuation at ff_hot
  to 29.98 dB with the 0.9 dB prototype.
* Each regulate amplifier has a 16 x 16 um MIM from its input pair's tail to vss.
* The CMFB integral capacitor on vgi is split into two 16 x 32 um halves, one to vss and one to vdd.

One reviewer who had only the specification and the plan worked these changes through with an
ideal model of the ladder, the kit's resistor and MIM corners and single-device operating points.
The W rows are its findings. A second look at the neutralization capacitor (F8) is in N1.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and its result
   * - W1
     - The 1.0 dB prototype trades lag tolerance for lead tolerance: with the cutoff trimmed 1.85 %
       high, the ripple reaches 1.5 dB at a 0.91 degree lag on every integrator (1.12 degrees with
       the 0.9 dB prototype), and attenuation at twice the target reaches 30 dB at a 1.06 degree
       lead (0.90). At a crossing of slow transistors with resistors and capacitors low, the lag
       could reach about 0.95 degree (ideal model).
     - margin
     - Kept, because the drawn cell's figures clear both rows at the corners and in the mismatch
       run: ripple at most 1.20 dB and attenuation at least 30.5 dB. Ap 0.9 dB with a stopband edge
       at 1.87 to 1.90 fc would clear both tolerances at 0.6 to 1.1 dB less ideal attenuation; it
       was not tried. The crossings are the test.
     - ``trim`` rows ``ripple_*`` and ``atten_*`` at every corner and over ten seeds; ``make
       crossings`` (``doc/crossings.md``).
   * - W2
     - With the cutoff read at -1.0 dB the ripple figure cannot fall below 1.0 dB, so the ripple
       row keeps at most 0.5 dB of margin, not the 0.6 dB the plan states.
     - minor
     - Accepted. The ripple spread includes the gain at the interpolated cutoff.
     - ``trim`` ripple rows: 1.00 to 1.20 dB.
   * - W3
     - The regamp tail capacitor removes the mirror path only while the tail pole, 2 gm / C, sits
       well below the 45 to 60 MHz crossing, which is worst cold with the MIM low.
     - minor
     - The margin was measured with the capacitor swept (0.2, 0.5 and 1 pF gave 50.3, 58.0 and
       60.2 degrees at ss_cold); 0.5 pF is on the flat part of that curve.
     - ``stab`` row ``pm_regulate`` at every corner; the crossings do not run stab.
   * - W4
     - Half the supply on vgi sits outside the MB gate's working range at both corners, so MB
       starts nearly off and the CMFB must slew vgi by 0.56 to 0.71 V through 2 pF, about 1.4 us
       at 1 uA.
     - minor
     - None needed: the slew is short against the start-up budget.
     - ``startup``: 14.9, 35.2 and 14.6 us at tt, ss_cold and ff_hot (extracted, clean-clone run).
   * - W5
     - vdd ripple above the integral loop's bandwidth reaches vgi at half its amplitude, where it
       came through in full with all of the capacitor on vss.
     - minor
     - The specification has no supply-rejection row; the output common-mode row is a settled
       figure.
     - None.
   * - N1
     - The neutralization capacitor was four times the device model's well-to-drain capacitance
       (F8).
     - minor
     - 3 x 3 um MIMs matching the model's 19 fF widened the integrator's phase spread over codes
       at tt from 0.15 to 0.49 degree and over the corners to -0.62 to +1.27 degree, so the lag
       that the 6 x 6 um MIM cancels is the unit's whole input-to-output feedthrough, about three
       times the device's own. The 6 x 6 um MIMs stay.
     - ``integrator`` bench at every corner; ``coupling`` printed row ``neutralization_ratio``.

Model, trim register and flow
-----------------------------

The third stage adds the real-number model, the trim register with its flow, and the register in
transistors on the filter's pins. Its plan, given with the specification to one reviewer who had
no part in it before any of it was written:

* The model's state is the differential voltage of nodes 1, L and 3. Each node's capacitance is
  its MIM plus the output capacitance of its writers and the input and well capacitance of its
  readers, and its conductance the writers' output and the readers' input conductance. Unit
  figures come from one bdota with tunestr and bias at codes 0, 16 and 31 of each range at the
  corner of the run, g interpolated in log between them; the MIMs from a run of the filter's own
  instances at that corner.
* The model bench compares the model's -3 dB frequency at code 16 with the transistor filter's
  AC response on both ranges, at every corner.
* The trim register holds code and range with an asynchronous reset to code 16 on the 1 MHz
  range. The logic bench loads every code on both ranges through it into the model and checks
  that the model's gain just above the cutoff rises with every code step.
* The stock OpenROAD flow runs the register at a 20 ns clock with a 5 % derate.
* The register's synthesised netlist, in the kit's standard cells as transistors, drives the
  start-up bench's code and range pins, loads code 24 after reset, and the bench checks the pins
  and the settled VSD against a static run of tunestr and bias at that code.

The reviewer worked these through with Yosys, Icarus, single-device operating points and a
state-space model of the planned equations. L2 and L3 are the earlier review's findings on the
model and the register, M1 to M8 this one's. Figures are from single-bench runs of
``signoff sim`` on the merged extraction unless a row names the clean-clone run.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and its result
   * - L2
     - Parameters from one unit at a fixed VSD miss the MIM's corner (plus or minus 11.5 %), so
       the model would be 10.9 % off at ss_cold and ff_hot.
     - blocks
     - The model bench takes the unit through tunestr and bias at codes 0, 16 and 31 of each
       range, and the filter's MIMs and series resistors from their own run, at every corner.
     - ``model`` locked row ``model_f3db``: -0.30, -0.17 and -0.97 % at tt, ss_cold and ff_hot
       (the worse range of each).
   * - L3
     - The code pins were ideal sources, so a reversed bit order passed every bench.
     - blocks
     - The register's synthesised netlist, as the kit's transistor-level cells, drives the code
       and range pins of the start-up bench.
     - ``startup`` rows ``startup_pins`` and ``startup_vsd_follow``: 0 pin errors and VSD within
       0.001 % of the reference at every corner. On copies outside the project, a reversed bit
       order gave 20 pin errors, a VSD 53.4 % off and no settling, and code[0] swapped with
       code[1] gave 8 pin errors.
   * - M1
     - Yosys's write_spice writes four nodes per instance in a guessed order, or with the kit's
       power-pin blackbox the Verilog pin order against the .subckt's (Q on CLK) with the
       supplies on _NC nets, which ngspice accepts.
     - blocks
     - A writer (tcl/cellnet.tcl) takes each cell's pin order from the kit's .subckt line and
       connects by pin name, VPWR and VPB to vdd, VGND and VNB to vss, and fails on an unknown
       cell, a pin count that differs, an open pin, a constant or a rail the netlist drives.
     - ``tests/cellnet.test`` (12 cases); ``startup`` pin reads after reset.
   * - M2
     - A body-driven half inverts (-22.7 uS at one operating point). A signed g in the
       parameters puts the model's poles in the right half-plane while its DC gain stays +1.
     - blocks
     - g is a magnitude, and the ladder's wiring sets its sign. The parameter extraction fails
       on a unit whose Norton current does not invert, and the model refuses a g that is not
       positive.
     - tcltests ``unit-2`` and ``model-4``.
   * - M3
     - Leaving out the units' residual lag moves the -3 dB frequency by about 1.7 % and the
       cutoff at -1 dB by about 3 %, one trim code.
     - margin
     - The model keeps each unit's excess delay, from the phase of its Norton current at the
       range's cutoff (8.4 to 9.9 ns), as a transcapacitance g tau, and each MIM's series
       resistor as a state of its own, integrated by the trapezoidal rule. A row at 1.5 % on the
       cutoff was not made a gate, since the model's cutoff differs from the transistors' by
       up to 2.8 % (ff_hot, 500 kHz).
     - ``model`` locked row ``model_f3db`` (within 1 % at every corner) and printed row
       ``model_cutoff_agreement``; tcltest ``model-3``.
   * - M4
     - Reading -3 dB on a grid of ten points a decade is off by up to 3.8 %, depending on where
       the grid falls.
     - margin
     - The model runs its tones at exactly the frequencies of the transistors' AC run, 2 % apart
       from 0.55 to 2 times the target, so the interpolation errors cancel.
     - ``model`` bench, which fails when the two grids differ.
   * - M5
     - Codes 16 and 24 leave code[2:0] at 000 and rng may never change, so a swap of code[0]
       and code[1], code[2:0] tied low or an open rng pass.
     - margin
     - Two more loads after code 24, codes 5 and 6, with rng toggled on one, read at the pins.
     - ``startup`` row ``startup_pins``; the code[0] and code[1] swap gave 8 pin errors on a copy.
   * - M6
     - An unknown code runs the model silently at code 0, and a register declared with rst_n low
       from time zero sees no reset edge.
     - minor
     - The model drives NaN on both outputs and reports an error while code or rng is unknown.
       The logic bench starts rst_n high and asserts it at 1 ns. Icarus 13 was found to report a
       concatenation of known bits as unknown, so each vector is tested on its own.
     - ``logic`` reset checks (row ``logic_bench``); planted fault ``reset_code_zero``, caught.
   * - M7
     - No single Liberty file is slowest: dfrtp_1 is slower at ss_n40C_1v60 and mux2_1 at
       ss_100C_1v60. The kit has no 1.98 V file.
     - minor
     - The flow takes four corners (ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95, ff_100C_1v95) and
       each row the worse of its pair; 1.60 and 1.95 V are the kit's nearest to 1.62 and 1.98 V.
     - ``flow`` rows: setup 9.88 and 9.96 ns, hold 0.93 and 0.26 ns at slow and fast,
       0 violations.
   * - M8
     - The logic bench would run the model on a committed parameter file that nothing keeps
       current.
     - minor
     - The logic bench makes its own unit runs at typical and compares them with the committed
       model/reelf_tt.params (``make model-params`` writes it).
     - ``logic`` row ``model_params_current`` (at most 0.1 %): 0 %. tcltest ``drift-2``.

Both ranges, start-up and the redrawn tile
------------------------------------------

Three readers who had no part in the design read the signed-off design (the drawn cell with its
script, GDS and extraction; the benches and netlists, with reruns of the trim, THD and start-up
benches; the changed plan), and the plan was fixed. B1 to B3, D1 to D5, P2 and P5 are their
findings on the ranges, the start-up and the drawing; B4, B5, P1, P3 and P4 belong to power-down
and offset correction, which are not built yet. The work then changed the plan in these ways:

* MB is pfet_01v8 W=24 L=0.3 (four 6 um fingers, two in each of its wells), and the bias replica's
  MB gate is held by the regulate amplifier as the replica's drain amplifier, so both ranges keep
  one MB margin. MC is W=84 L=0.55 with a 4 x 4 um MIM from its gate to vddl, the core sinks are
  W=192 L=3.5, and the level-shift sink and its cascode are L=3.5 and L=0.6, off the model's bin
  edges.
* The regulate amplifier's input pair is W=16 L=1.2, its fold sources W=24 L=5 and its mirror
  W=4 L=6; its tail carries 8 uA on the 1 MHz range and 16 uA on the 500 kHz range (ibreg and vbp
  switched by rng). rng reaches the bias mirrors through an RC of about 1 us, and a 10 pF MIM from
  vreg to vddl spreads a code step over about 0.35 us.
* At start-up the level-shift sources are held on (vgls at vss) until a comparator sees the
  level-shift replica's input near vcm with its current present; only then do vgls and vddl come
  up.
* bdota is a mirror-image tile of 182 x 161 um. The MB wells hold two-finger islands without
  dummies; the merged extraction carries each well's whole ps2nw junction as two capacitors.
* The integrating capacitors' series resistors are 20 um wide n+ diffusion strips, fitted to the
  lag of the drawn unit's extraction (7.72 ns).

One further reviewer, who had only the specification, the plan and this list, worked the changes
at the worst corners with small ngspice decks of the kit's devices. G1 to G6 are its findings.
Figures are from single-bench runs of ``signoff sim`` on the merged extraction of the redrawn
tile unless a row says schematic or names the clean-clone run.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and its result
   * - B1
     - The locked mismatch rows run at tt only. At ff_hot two of ten seeds gave 29.52 and 29.49 dB
       of attenuation on the 500 kHz range, because the regamp offset spreads each unit's g by
       d/VSD.
     - blocks
     - Regamp sized for offset, with a 2 mV budget at one sigma, and attenuation rows with seeds at
       ff_hot.
     - ``regamp`` rows ``regamp_offset_*``, 1.01 to 1.12 mV at tt (schematic); ``trim`` rows
       ``atten_1m_mismatch_hot`` and ``atten_500k_mismatch_hot``, 33.03 and 32.42 dB at the worst
       seed (schematic).
   * - B2
     - MB only 17.6 to 20.4 mV above VSD on the 500 kHz range, THD 3 to 5 dB worse than the 1 MHz
       range's, the passband 0.46 to 0.81 dB low, and a cutoff measure that would read 0.45 fc on a
       drooping passband.
     - blocks
     - One margin on both ranges; rng raises the regamp current instead. ``measure::cutoff``
       fails on a passband that droops through -1.0 dB before its band edge.
     - ``op`` row ``mb_margin``, 53.9 mV at tt (55.0 on the 500 kHz range) and 53.7 mV at worst
       (ss_cold, schematic); ``thd500k`` row ``thd_500k``, -48.3 dB at worst (ff_hot, schematic);
       ``trim`` rows ``passband_gain_trimmed_*``, -0.18 and -0.32 dB at tt; tcltests cutoff-12 to
       cutoff-14.
   * - B3
     - At ff_hot the wells sat 0.647 V forward 4.6 us after the ramp and beyond 0.3 V until
       19.9 us, because a MIM from vgls to vdd held the level-shift sources off while vddl rose;
       at ss_cold vgls settled after the start-up row said settled.
     - blocks
     - The level-shift sources are held on until the replica's input is near vcm, and only then
       do vgls and vddl come up. Settled includes every MB well within 20 mV of its DC point. A
       range change first starved the regamp fold (0.6 to 0.8 V forward), fixed by the RC on rng,
       and a steep code load dropped VSD before the sinks followed (0.53 V), fixed by the vreg
       MIM.
     - ``startup`` rows ``startup_forward`` (at most 0.3 V at every corner) and ``startup``:
       0.178 V and 26.4 us at ff_hot, 0.115 V and 38.6 us at ss_cold (schematic).
   * - D1
     - The regamp and CMFB input pairs were single islands with the reference device on both
       diffusion ends, 6.6 mV of drawn stress that no simulation saw.
     - blocks
     - Identical one- or two-finger islands in ABBA order with a dummy at every diffusion end; a
       unit bench with every finger's drawn sa and sb.
     - ``signoff run signoff/bdota.toml`` row ``stress_offset``, 0.119 mV at worst (ff_hot).
   * - D2
     - Magic gives an n-well its area term only, 9 fF where the ps2nw junction gives 25 fF.
     - margin
     - The finger merge puts each well's whole junction, area and perimeter, into the simulated
       extraction as capacitors (the sign-off takes no diode there; pending
       ``well_junction_diode``).
     - tcltests in ``tests/fingers.test`` against the kit's diode (within 0.3 % at three corners);
       ``integrator`` rows.
   * - D3
     - The wells were wired out to a trunk field, 83 fF each.
     - blocks
     - Each well wired locally to its RLS end and its MB pair.
     - ``bdota.toml`` row ``well_wiring``, 19.45 fF; ``integrator`` rows ``integrator_lag`` and
       ``integrator_lead``, -0.43 to +0.43 degree over the three corners after the ladder refit.
   * - D4
     - The halves were not mirror images (12.95 against 0.45 fF on one twin coupling, 15 % on the
       core sink nets).
     - margin
     - Mirror halves about the centre line, each half's inner nets in their own channel.
     - ``bdota.toml`` rows ``twin_total``, 2.01 %, and ``twin_coupling``, 1.79 %.
   * - D5
     - MB drawn at 6.25 um fingers against 5 um in the schematic, MB on a bin edge, no ring
       around the MB quad.
     - margin
     - The schematic holds every drawn W and nf, lengths off the bin edges, a ptap ring around the
       quad. The bias replica copies MB as drawn.
     - LVS in ``bdota.toml``, and a count of the extraction's fingers against the schematic;
       ``op`` rows on the extraction.
   * - P2
     - A 50 mV margin at the 500 kHz range's smallest VSD raises gds/gmb to about 6, so the regamp's
       noise and offset count about 2.5 times more there.
     - blocks
     - The regamp tail doubles on the 500 kHz range and its offset is budgeted at 2 mV. Forward
       bias with the tone runs with seeds at ff_hot.
     - ``noise`` rows ``dr_1m`` and ``dr_500k``, 53.0 and 51.5 dB at tt (schematic); ``thd`` row
       ``vfwd_hot_mismatch``, 0.253 V at the worst seed (schematic).
   * - P5
     - vgmb and vgi join five, two and three units per node, so they cannot run through ten
       abutting tiles; the cell was 150 x 358 um.
     - blocks
     - Only the global lines run through; vgmb, vgi and the signal ports leave on the top or
       bottom edge; at most 30,000 um2.
     - ``bdota.toml`` row ``area``, 29,302 um2. LVS of the assembled filter waits for the
       assembly.
   * - G1
     - The drawn stress of M5's shared diffusion lowers both wells by 92.8 mV against an
       unstressed replica source; with the tone at ff_hot a well would reach about 0.37 V forward.
     - blocks
     - None yet: the bias cell is not drawn. Its replica source must be drawn as M5 is, and the
       stress bench must show the wells in their window with both drawn.
     - Open, pending ``bias_replica_stress``; ``stress`` bench prints the shift
       (``stress_well_shift_mv``).
   * - G2
     - At ff_hot on the 500 kHz range at code 0 the regulate amplifier's output has about 0.4 V
       below vdd, which its fold source nearly uses up, so the loop gain falls (12 to 93 in the
       reviewer's deck, with cascodes of its own choice).
     - margin
     - None: the project's unit keeps its output in range and its gain there.
     - ``op`` row ``regamp_high``, 30.4 mV at ff_hot (schematic); ``integrator`` row
       ``integrator_dc_gain``, 60.4 dB at ff_hot over codes 0 and 31 of both ranges.
   * - G3
     - The regulate loop's unity gain may fall below 35 MHz at ff_hot (22 to 31 MHz in the
       reviewer's deck); MC's own gate capacitance, not the 4 x 4 um MIM, sets its pole.
     - margin
     - None: the margin is judged on the unit.
     - ``stab`` row ``pm_regulate``, 60.0 degrees at ff_hot and 60.1 at ss_cold (schematic).
   * - G4
     - The kit's diffusion resistor has no contact heads. Two heads of one contact row on a 5 um
       strip add 27, 44 and 10 ohm at tt, ss_cold and ff_hot, 0.12 to 0.61 degree of lead.
     - margin
     - The strips are 20 um wide, which quarters the heads; the drawn body is to be shortened by
       the typical head when the filter is assembled.
     - Open, pending ``series_resistor_heads``.
   * - G5
     - A 20 mV vddl step with a 1 ns edge moves VSD by 3.9 to 6.5 mV before the loop recovers.
     - minor
     - The MC gate capacitor's comment now claims only steps slower than the loop.
     - None.
   * - G6
     - The ladder's MIMs take about 107,000 um2 against the plan's 69,000 um2, so ten tiles and
       the MIMs reach 0.40 mm2 before tunestr, bias and dcoc.
     - minor
     - None yet: the budget is judged when the filter is assembled.
     - None.
