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
     - ``op`` bench, row ``mb_margin`` (at least 50 mV): open. The 1 MHz range has about 60 mV,
       the 500 kHz range only 16 to 21 mV, because the range pin cuts the replica's margin.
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
     - ``startup`` (locked row ``startup``): met, 36.4 us at ss_cold.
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
     - Open. To be resized against the extracted coupling once bdota is drawn.
     - ``integrator`` rows ``integrator_lag`` and ``integrator_lead``.
