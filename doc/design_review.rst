.. ------------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. ------------------------------------------------------------------

=======================
Chunorm design review
=======================

The architecture was reviewed before design work by reviewers who had no part
in it. A second read of the architecture added cases C1 to C5, and the changes
made while designing the first transistor cut are listed as A1 to A6.
Every figure below is from the schematic, in the sign-off run named
(``signoff run signoff/chunorm.toml``) or in a block testbench under
``benches/blocks``.

1. Findings on the architecture
===============================

The table below gives each finding, its severity, the fix, and the run
that covers it with its result.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run and result
   * - R1
     - D loop at 1 uA: a single gain stage into the gate line leaves 25 to 40 degrees.
     - serious
     - The gate line is now 30 to 42 pF. A degenerated lvt pair with gain 2.5 drives a 4 uA lvt NMOS follower, and CD is 70 pF.
     - loop_conveyor, D loop at 1 nA to 1 uA, every corner: 65 to 69 degrees at 1 uA. settle on ss_cold: 36.4 us, missed (A3). power at tt: 62.0 uW.
   * - R2
     - Drain-induced shift on (1000, 1, 1, 1) nA reads the small shares 3 to 6% high.
     - serious
     - Matched cascodes in their own wells, gates at CI and CO.
     - share at tt and ff_hot, grid with (1000, 1, 1, 1): 2.67% at tt. core bench with Y2 forced from 0.2 V to 0.5 V: output 2 moves 0.38% at tt and 0.53% at ff_hot.
   * - R3
     - Moderate inversion at IC 0.003 gives 2 to 3% loop error.
     - serious
     - Sized by measurement. The 0.98 criterion is not reachable on this card (design notes, section 1), so the size minimises the loop error instead.
     - make gmid at tt and ss (recorded in the design notes). share at tt and ss_cold with (100, 1, 1, 1), (31.6, 1, 1, 1) and (1000, 1000, 1000, 1): 2.67% and 4.32%.
   * - R4
     - Rail follower at 4 nA total has about 10 degrees.
     - serious
     - Miller capacitor 4.5 pF with a series resistor, in a folded follower.
     - loop_rail at 4 nA and 4 uA, every corner: 48.0 to 58.4 degrees at 4 nA.
   * - R5
     - IN loop at 1 nA has about 12 degrees.
     - moderate
     - OTA of about 2 nA with 3.6 pF.
     - loop_conveyor, IN loop at 1 nA: 58.4 degrees on ss_cold, 62.9 on ff_hot.
   * - R6
     - Start-up with a 1 nA input takes about 5 ms to discharge CD.
     - serious
     - CD is returned to VSS, so D starts at 0 V and rises to its level on Min's current. No clamp was needed.
     - startup at every corner: 4.64 ms at tt, 5.70 ms at ff_hot, missed through the output tail (A3), not through D.
   * - R7
     - A step from 1 uA to 1 nA leaves the channel more than 5% off for up to 0.5 ms.
     - moderate
     - No row bounds it. The steps bench prints the recovery. The open-detector phase is not built.
     - steps at every corner: recovery printed as recovery_ms, 4.5 ms at tt. Falling outputs are slower still (A3).
   * - R8
     - VDD - VR of 0.50 V at 70 C leaves the Itot cascode 2 mV short.
     - moderate
     - The rail sets VDD - VR to one long PMOS diode's VSG less one NMOS diode's VGS.
     - rail block bench: 0.606 to 0.631 V at every corner and at ff, 1.62 V, 70 C. share_low prints VDD - VC.
   * - R9
     - Drain leakage of wide devices adds 1 to 3% to a 0.33 nA output at 70 C.
     - moderate
     - Junction areas set on every device from the kit's templates, drains shared between fingers.
     - share at ff_hot: 8.34%, missed. The leakage is about 5% of it (failures, entry 10).
   * - R10
     - Gate and capacitor area exceed the IP budget.
     - moderate
     - Not drawn yet. The translinear gate area is now 0.066 mm2.
     - Not run: layout is pending.

2. Second read of the architecture
==================================

The following cases came from a second read of the architecture and the
specification.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run and result
   * - C1
     - A PMOS follower cannot pull the gate line to VR - 0.45 V at ss, 0 C, 1.62 V.
     - serious
     - The follower is an nfet_01v8_lvt, and its gate comes from resistor loads to VDD.
     - row d_above_in, share.d_min_v >= 0.32 V at every corner: 0.36 to 0.45 V. share at ss_cold: 4.32%, lowest gate line 0.215 V.
   * - C2
     - The flipped follower's M1 leaves saturation over its load range at 0.6 V below VDD.
     - serious
     - Folded flipped follower, M1's drain through an NMOS common-gate stage to M2's gate.
     - row rail_m1_saturated, loop_rail.m1_vsd_min_v >= 0.1 V at every corner: 0.94 to 1.30 V. loop_rail as R4.
   * - C3
     - A fixed VD0 and a gain of 2.5 move D out of its window.
     - serious
     - Vsh lowered to 0.45 V, and the driver's balance level tracks VDD and the follower's threshold. The input drain regulator then held Min's drain at XR, which moved the window (section 7).
     - row d_window, share.cascode_margin_v >= 0.1 V at every corner: 0.19 to 0.64 V in the last sign-off run.
   * - C4
     - share_typ is judged on the schematic core, not the extracted one.
     - serious
     - The core and the Itot source are drawn, and both configurations simulate their extracted netlists.
     - share_typ in signoff/chunorm.toml and core_share_typ in signoff/core.toml, both on the extracted core: 2.52% at tt.
   * - C5
     - The model's constant share offsets cannot follow the pattern-dependent error.
     - serious
     - The model's pair law carries an offset current and an exponent that moves with ln(sum), fitted on nine operating points off the share grid (section 8, M1).
     - row model_agreement, model.gap_pct <= 1.5 points at tt over all 41 share patterns: see section 8.

3. Changes made while designing
===============================

The first transistor cut changed the architecture in the ways below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Change or failing case
     - Severity
     - Fix or reason for none
     - Covering run and result
   * - A1
     - pfet_01v8_hvt translinear devices at W/L 30 000, gate lines of 30 to 42 pF.
     - serious
     - The driver was redesigned around the gate line (R1).
     - loop_conveyor and settle as R1.
   * - A2
     - The biasgen branch that made VBP was cascoded by VBP, a zero-current state at power-up.
     - serious
     - That branch is no longer cascoded.
     - startup at every corner: all outputs start.
   * - A3
     - A falling output discharges its 7 pF drain node through its own current, a tail of n UT C / t.
     - serious
     - None yet. A regulated output cascode is the candidate.
     - settle: 26.0 to 36.4 us against 10 us. startup: 5.7 ms at ff_hot. steps dwells 40 ms on the 0.33 nA phase.
   * - A4
     - Vsh of 0.45 V from lvt followers instead of 0.5 to 0.6 V.
     - moderate
     - Needed by C3.
     - share at every corner.
   * - A5
     - The output mirror copies sub-nA currents 1.3 to 3.2% high.
     - moderate
     - None yet.
     - mirror block bench at tt, ss_cold and ff_hot.
   * - A6
     - Output currents below 1 nA ring in the transient with default tolerances.
     - moderate
     - reltol 1e-4, abstol 1e-15 and gear integration in the configuration.
     - steps, settle and startup at every corner.

4. Review of the changes
========================

The changes A1 to A6 were reviewed in the same way, by a reviewer who
had no part in them, with short runs at the crossings that the
specification's ranges allow.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run and result
   * - B1
     - ss, 1.62 V, 70 C, inputs (1, 10, 10, 10) nA: the driver's load-side device went into triode and G stopped 80 mV short of what a 1 nA input needs. OUT1 read 187 nA against 32 nA (share 588%).
     - serious
     - MD1's drain now returns straight to VDD. Its load resistor served no node.
     - row share_ss_warm (ss_cold corner at 40 C and 70 C): 4.08% and 8.74%, the rest being B2. loop_conveyor at every corner: 58 degrees or more.
   * - B2
     - The input cascode leaves saturation at low inputs, so Min's VSD follows D and the cascode cancellation is lost. tt, 1.62 V, 70 C reads 9.75% on a 0.33 nA output.
     - serious
     - None yet. A Vsh made from a replica of the lvt cascode and a driver gain near 10 that holds D within 0.40 to 0.50 V are the candidates.
     - row d_window (share bench, every corner): 8 to 20 mV against 0.1 V, missed. Listed in signoff/pending.
   * - B3
     - The active area is 0.109 mm2 before wiring (translinear gates 0.066, CD 0.040), beyond the 0.08 mm2 budget.
     - moderate
     - None yet. The area is restated when the core is drawn.
     - Not run: layout is pending.

5. Review of revision 2
=======================

The revised architecture was read again by a reviewer who had no part
in it. Each finding below is covered by the run named, on the schematic
blocks with the extracted core and Itot source (``signoff run
signoff/chunorm.toml`` unless another run is named).

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run and result
   * - D1
     - Gate-line loop at 1 uA with CD cut for a 3.5 Mrad/s crossover: Min's drain pole near 1.7 times the crossover leaves 29 to 36 degrees.
     - serious
     - CD cut only to 40 pF, with a 10 kOhm zero on the follower's pole, and Min's drain held by a regulator. Min's drain node is about 8 pF at L = 0.5 um, so the crossover stays near 0.3 Mrad/s at 250 nA (failures, entry 16).
     - loop_conveyor at every decade and corner: crossover 0.73, 0.71 and 0.64 Mrad/s at 1 uA (tt, ss_cold, ff_hot) and a tenth of that at 100 nA, with 54.5 to 70.4 degrees at every decade; the input regulator's own loop 90 to 92 degrees. settle: 17.9, 15.8 and 21.5 us, missed (S1).
   * - D2
     - Only the output drains regulated: the 1 nA shares of (1000, 1, 1, 1) nA read 3 to 5% low.
     - serious
     - Both drain rows regulated, the input row in the conveyor and the output row in the mirror cell.
     - share at tt with (1000, 1, 1, 1) nA: -0.09% on the 1 nA shares at tt, -0.38% at ss_cold, +0.68% at ff_hot. Row drain_levels (share bench, spread of each row): 0.59 mV at tt, 1.3 mV at ss_cold, 8.9 mV at ff_hot, missed at ff_hot and listed in signoff/pending.
   * - D3
     - A flipped-follower driver cannot cover Gi from VR - 0.8 V to VR - 0.2 V.
     - serious
     - The driver stays a plain lvt NMOS follower, with its gate from resistor loads to VDD.
     - conveyor block bench at every crossing: G from 0.245 V (1 uA, ss, res low) to 1.133 V (1 nA, ff, res high), D at 0.31 V or more. share at every corner: 2.52% at tt, 3.44% at ss_cold, 1.77% at ff_hot, lowest gate line 0.214 V at ss_cold.
   * - D4
     - One shared VBN: the 0.33 nA copy stays about 3% high or the 1 uA stack collapses.
     - serious
     - Each mirror biases its cascode from a tenth of its own current.
     - mirror block bench: 0.51% at tt, 0.38% at ss_cold, 0.73% at ff_hot, 0.58% at ff, 1.62 V, 70 C, Y at 1 uA 0.553 to 0.626 V. share at ff_hot: 1.77% at ff_hot.
   * - D5
     - Falling outputs with a 3 pF drain node and 1 pF on Y add about 5 us to the loop's settling.
     - moderate
     - Output drains regulated, the regulator capacitor returned to the gate line so the cascode gate follows a step. Y carries about 0.8 pF.
     - settle at every corner, falling outputs printed as t_fall_us: the falling outputs set the figure at every corner (17.9, 15.8 and 21.5 us), and the step back down reads 54, 48 and 66 us.
   * - D6
     - Leakage at ff, 70 C: about 11.5 pA from each output device against a 7 pA budget.
     - moderate
     - L = 0.5 um devices of two 750 um fingers with shared drains, and equal small VSD on Min and Mout. A plain deck of one Mout at ff, 70 C gives 8.3 pA at 0.2 V of VSD (5.9 pA of junction and 2.4 pA of gbmin) against 12.5 pA at the 0.55 V of a passive cascode.
     - share at ff_hot: 1.77% at ff_hot. row share_ss_warm (ss, 1.62 V, 40 and 70 C): 2.26% at 40 C and 1.65% at 70 C. share_low at 70 C: 8.7%, 8.2% and 9.5% at 70 C (stretch, missed).

6. First sign-off run
=====================

The first cut's sign-off run showed the cases below. Each is covered
by the run named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run and result
   * - S1
     - Settling 26 to 36 us against 10 us. The gate-line loop's crossover is proportional to the input current, so the step follows a logistic that needs 5.2 / wc(250 nA), and the falling outputs add a drain-node tail.
     - serious
     - Drain nodes held by regulators, the gate-line loop as fast as its three poles allow at no more power. Still missed.
     - settle at every corner: 17.9 us at tt, 15.8 us at ss_cold, 21.5 us at ff_hot against 10 us, missed. Listed in signoff/pending with the attempts of failures entries 16, 18 and 20.
   * - S2
     - Leakage at 70 C: share_corners 8.3% at ff_hot, share_ss_warm 8.7%, the 300 pA stretch row 27.7%.
     - serious
     - As D6.
     - share at ff_hot: 1.77% at ff_hot. share_ss_warm: 2.26% at 40 C and 1.65% at 70 C. share_300pA_hot (stretch): 8.7%, 8.2% and 9.5% at 70 C (stretch, missed).
   * - S3
     - The output mirror copies 0.33 nA 1.3% high at tt and 3.2% at ff_hot.
     - serious
     - As D4.
     - As D4.
   * - S4
     - The input cascode kept only 8 to 20 mV at 1 nA (d_window).
     - serious
     - Min's drain is held 0.21 V below VR by the input regulator, so the cascode's source no longer falls with the input.
     - row d_window at every corner: 0.42 V at tt, 0.19 V at ss_cold, 0.64 V at ff_hot, met.
   * - S5
     - The start-up bench pulled IREF with an ideal current source, which drove the pin to about -7 V before VDD rose.
     - moderate
     - The fixture's reference sink is powered from VDD and needs headroom, as a reference on a chip does. It draws 1 uA to within 1 ppm once VDD is above 1.4 V.
     - startup at every corner: 3.79 ms at tt, 0.84 ms at ss_cold, 4.71 ms at ff_hot, met.
   * - S6
     - Power was 62.0 uW of 65, most of it in the four gate-line followers.
     - moderate
     - Followers cut from 4 uA to 2.5 uA. The regulators draw a fraction of their channel's current. The power bench prints each block's share.
     - power at tt: 52.4 uW, of which bias 15.9, conveyors 31.1, mirrors and their regulators 0.4 and buffer 5.0 uW.
   * - S7
     - Area: 0.066 mm2 of translinear gate and 4 x 10 000 um2 of CD gate.
     - moderate
     - The translinear gate stays at 0.066 mm2 (L = 0.35 um bent 1.4 points more). CD is 5 000 um2 per channel. The drawn core is 0.146 mm2 against a budget of 0.12 mm2 (failures, entry 17).
     - make layout: core 0.146 mm2, Itot source 0.0035 mm2.

7. Changes of this revision
===========================

The changes of this revision were reviewed in the same way, by a
reviewer who had no part in them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run and result
   * - E1
     - tt, inputs (1, 10, 100, 1000) nA, supply ramp: the input regulator's 5 pF capacitor, then returned to VSS, is charged by a tail of 0.1 nA at about 22 mV/ms, so the 1 nA output drifts from -1.1% at 5 ms to +11% at 20 ms and stays within 5% only after 24.6 ms. The start-up bench stopped at 8 ms, where the output was still inside its band, and read a pass.
     - serious
     - The capacitor returns to the gate line, so the cascode gate follows the gate line at power-up. The start-up bench runs to 20 ms, four times the limit.
     - startup at every corner: 3.79 ms at tt, 0.84 ms at ss_cold, 4.71 ms at ff_hot within the 20 ms run.
   * - E2
     - ss: the mirror's cascode bias device MBI (nfet_01v8, W 0.42 um, L 20 um) falls in a model bin whose card gives Pclm = -0.0043, and plain ngspice stops. The sign-off simulator runs on with the check off, and the operating point at ss_cold met a singular matrix at MBI's source. The conveyor's OTA tail MPT (pfet_01v8, same size) has the same fault.
     - moderate
     - MBI is W 0.45 um and MPT L 18 um, which the card accepts at ss, tt and ff (failures, entry 21).
     - plain ngspice model check of both sizes at ss, tt and ff: no fault. startup, rssi and loop_rail at ss_cold: figures at ss_cold (start-up 0.84 ms, RSSI 0.18 dB, rail 66.7 degrees).
   * - E3
     - ff, 70 C, 1.62 V, inputs (1000, 1000, 1000, 0.3) nA: output 4 reads 7.6% high and the XO spread is 18 mV.
     - minor
     - None. Only the 300 pA stretch row is affected.
     - share_300pA_hot (stretch, 70 C at every corner): 8.7%, 8.2% and 9.5%.
   * - E4
     - The output regulator's tail is a copy of Y, so a channel whose output cascode is off has no tail and stays off. With a stronger pull-up the 1 nA and 10 nA channels stuck near 10 pA after power-up (found while designing).
     - serious
     - None yet. With the pull-up of twice the tail the leakage balance between the pair and its load lets every channel start at every corner, but a tail floor that does not depend on Y is the candidate.
     - startup at every corner, every output within 5% of its operating point: 3.79 ms at tt, 0.84 ms at ss_cold, 4.71 ms at ff_hot within the 20 ms run.

The reviewer also found these sound: the input regulator at ff, 70 C,
1.62 V from 0.3 nA to 1 uA (XI within 1.5 mV of XR, the four XI within
0.2 mV), the headroom of both regulators and the lvt cascodes at ss,
0 C, 1.62 V, the output regulator's loop at ss_cold (62 degrees or
more), the mirror at ff, 70 C, 1.62 V (VDS of M1 0.10 V at 0.33 nA, Y
0.556 V at 1 uA) and the uncancelled leakage with the extracted
instance counts (about 2.7 pA against the 8 pA budget).

8. Model, faults and run time
=============================

The model, its bench, the second circuit fault and the run-time
changes were checked case by case in the same way.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run and result
   * - M1
     - tt, schematic: with alpha taken from two spreads, the model reads -3.57% on the 1 nA channel of (1 uA, 1 nA, 1 uA, 1 uA) against -1.37% on the transistors, a gap of 2.20 points (found while designing).
     - serious
     - The offset current and the exponent line are fitted by least squares over nine operating points off the share grid (failures, entry 22).
     - model_agreement at tt, extracted core: 0.81 points over the share patterns (sign-off run).
   * - M2
     - signoff/chunorm.toml simulates the extracted core without LVS. A drawing slip that takes one unit out of Mout2 (its drain on the VC strap) reads -6.4% on output 2 at equal inputs, and the model then fits delta2 = -6.4% without complaint. Only core.toml's LVS would see it.
     - serious
     - Row share_offsets (systematic offset at every input 100 nA, at most 1%, every corner) in both configurations, and the slip is the planted fault tests/faults/output_unit_on_source.patch of signoff/core.toml, which simulates Magic's netlist of the patched layout even where LVS refuses it.
     - offsets at tt: 0.00% clean, 6.38% with the patch (signoff sim of the patched copy, where the model bench also read delta2 = -6.38%). The fault entry of signoff/core.toml.
   * - M3
     - ngspice falls back to source stepping when gmin stepping fails. With gmin stepping turned off, source stepping returned 53 nA on out1 at four equal 1 nA inputs, against 250 nA, a second operating point of the circuit (the zero-current state of E4).
     - serious
     - No change to the options, which keep gmin stepping. The model bench fails on any note of source stepping, a transient operating point or a failed one, so a wrong state cannot set a parameter.
     - The last sign-off run, every bench at every corner of both configurations: no source stepping and no transient operating point in any log.
   * - M4
     - The model's tau (0.82 us at tt) is the small-signal lag at the settled point, while a 25 to 250 nA step settles in 17.9 us on the transistors.
     - minor
     - None. The agreement row is on share error, and the datasheet gives both figures.
     - model and settle at tt.
   * - M5
     - The two configurations in sequence took 38 to 46 minutes against the 30 minutes aimed at, 13 of them in the drawn cells' checks after the whole circuit. Side by side they still took 34 minutes, because an operating point with Magic's per-finger netlist of the core takes about 15 s.
     - moderate
     - ``make check`` runs both configurations at once, and signoff/chunorm.toml simulates the drawn core with each device's fingers merged (failures, entry 23).
     - The CI run of this revision (README, section 2).
   * - M6
     - tt, inputs (100, 1, 1, 1) nA: the simulator's gmin of 1 pS on every transistor instance puts 20 to 24 pS on each translinear device of Magic's netlist, which reads a 1 nA output +2.49% against +2.77% with gmin at 1e-15 S (plain ngspice runs of the share deck at tt, extracted core, schematic blocks).
     - moderate
     - The whole-circuit configuration simulates the merged netlist, one instance per device, which reads +2.83%. signoff/core.toml keeps Magic's netlist, so core_share_typ reads about 0.3 points low.
     - share at tt, merged netlist: 2.86% against 2.52% with Magic's (failures, entry 23).
   * - M7
     - tt: the model's long sweep over 50 000 patterns finds its worst share error, 3.03%, at (1, 1, 39.8, 1) nA, between the grid points of the share bench, whose worst was 2.86%. On the transistors the 1 nA outputs read 2.93% at (1, 1, 39.8, 1) nA and 2.96% at (1, 1, 50, 1) nA, against the 3% of share_typ.
     - serious
     - The share bench gains (50, 1, 1, 1) and (1, 1, 50, 1) nA, so share_typ, share_corners, core_share_typ and the model's agreement hold the worst case found. No change to the circuit: it meets the limit there.
     - share_typ at tt with the two patterns: 2.96% (sign-off run); core_share_typ 2.61%; ngspice run of the share deck at (1, 1, x, 1) nA for x from 25 to 63 nA: 2.76 to 2.96%.

9. Review of revision 3
=======================

Revision 3 of the architecture measured the settling floor with the
isolating bench and was read by a reviewer who had no part in it. The
findings F1 to F5 and the closing of E4 and M4 are below, with the run
that covers each. Figures are from the sign-off run of this revision
(``signoff run signoff/chunorm.toml``, extracted core, schematic
blocks) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run and result
   * - F1
     - Falling channels of the 25 to 250 nA step: XO tracks VC, and its 0.31 pC (7 pF, 44 mV) leaves through the output cascode into the output, so the falling outputs reach 5% at about 4.1 tau_VC. Driving the cascode gate from VC only makes XO overshoot.
     - serious
     - XO keeps tracking VC, and a drain neutralizer in the mirror cell drives a capacitor onto XO that carries the charge of XO's capacitance to the gate line, so it stays out of the output (design notes, sections 4 and 9).
     - settle_core at every corner (row settling_core): falling outputs 6.7, 5.7 and 8.4 us against 13.7, 12.9 and 15.0 us before, stepped output 5.8, 5.1 and 7.1 us, met.
   * - F2
     - The gate-line target of 0.9 Mrad/s at 250 nA, and Min's drain pole, which scales with current like the crossover, so a gain schedule leaves it at 0.5 to 0.9 times the crossover below the knee.
     - serious
     - Not built in this revision. A gain schedule, with a copy of Min on the driver output so that the driver's gain falls above about 200 nA and a sense of XI in the driver against Min's drain pole, was tried on the conveyor. Every variant that sped up the loop missed start-up at tt or ff_hot, or slowed the falling outputs (failures, entry 27). The conveyor is unchanged.
     - loop_conveyor at every decade and corner: crossover 0.10 Mrad/s at 100 nA and 0.64 to 0.73 Mrad/s at 1 uA, margin 54.0 degrees or more, met. settling missed (pending).
   * - F3
     - The sign-off settling figures were the falling outputs' times, and the loop's cost fell on them.
     - serious
     - The settle bench prints the falling outputs, the stepped output and the step back apart, and the isolating bench gives each floor.
     - settle at every corner: falling 22.3, 21.7 and 16.6 us, stepped 15.8, 14.8 and 18.1 us, step back 54.0, 47.8 and 65.7 us.
   * - F4
     - ff_hot: the VC floor on the isolating bench leaves no room for the loop, and the ff, 70 C, 1.62 V crossing was never run on the settle bench.
     - serious
     - The capacitance on VC is broken down (design notes, section 9). Its non-device part is 9.5 pF of about 79 pF, the VC well and the gate fingers' own wiring, which the layout script cannot cut without changing the device. The crossing was run on both benches.
     - vc_cap block bench at tt; settle_core and settle at ff, 70 C, 1.62 V (design notes, section 9).
   * - F5
     - A follower bias that grows with the channel current costs about 10 uA a follower at 1 uA, 106 uW at the power row's condition.
     - serious
     - Not used. The followers stay at 2.5 uA.
     - power at tt: 55.3 uW (bias 15.9, conveyors 31.1, mirrors with regulators and neutralizers 3.2, buffer 5.0 uW), met.
   * - E4
     - Zero-current state of the output regulator, whose tail is a copy of Y.
     - serious
     - Closed. A start-up path in the mirror cell gives the regulator a tail, capped by its clamp, only while the output cascode carries no current. A detector on the mirror input, sized so that the smallest channel of 0.33 nA holds it off, switches it.
     - startup_zero at every corner, from every output cascode held off and then from the two smallest channels held off: 2.9, 3.7 and 3.4 ms, met. start_path (share bench, every pattern): largest 0.022, 0.0019 and 0.40 pA, met against 1 pA.
   * - M4
     - The model's single tau (0.82 us) was the small-signal lag at the settled point, while the transistors settle in 17.9 us.
     - minor
     - Closed. The model has a gate-line lag of qgate / I, VC's lag and a drain-node lag of qdrain / Iout, each taken from transistor AC runs by the model bench, which also runs the settle step on both.
     - model_settle_gap at tt: 22.7%, met against 25%. model_agreement at tt: 0.81 points, met.

These cases were found while building this revision and are kept with
their covering runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run and result
   * - N1
     - The isolating bench printed its figures under ``signoff sim``, but the sign-off run left it out, because no row used its figures.
     - moderate
     - Row settling_core holds the isolating bench to the 10 us of the settling row at every corner.
     - settling_core: 6.7, 5.7 and 8.4 us, met; 8.5 us at ff, 70 C, 1.62 V (``signoff sim``).
   * - N2
     - With the drains neutralized, the whole circuit's settle bench read 22.3 and 21.7 us at tt and ss_cold against 17.9 and 15.8 us before. The falling outputs now follow VC's overshoot from the stepped channel's gate-line loop and XO's sag behind its slow regulator.
     - serious
     - None that keeps the isolating bench's gain. Three regulator capacitors were tried (failures, entry 25). The cost sits in the gate-line loop (F2).
     - settle and settle_core at every corner (design notes, section 9).
   * - N3
     - ff, 70 C, 1.62 V, mirror at 0.33 nA: the mirror's input-side cascode MC1 has 57 mV of VSD against the 4 UT + 50 mV (about 168 mV) of the plan's headroom table. The cell before this revision reads the same 57.3 mV.
     - minor
     - None yet. The copy error there is 0.58% (design notes, section 6), and the share rows hold at every corner, so it is listed in signoff/pending as a budget miss.
     - ``benches/blocks/mirror.sp`` at ff, 70 C, 1.62 V; share_corners at ff_hot: 2.05%.

10. Review of revision 4
========================

Revision 4 of the architecture budgets the gate-line loop and was read
by a reviewer who had no part in it. Its findings G1 to G5 concern the
gate-line loop, which this revision does not change, and stay open
with the settling row in signoff/pending. The table below gives each
finding with the run that covers it, G6 closed by this revision and
G1 to G5 open. Figures are
from the sign-off run of this revision (``signoff run
signoff/chunorm.toml``, extracted core, schematic blocks).

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run and result
   * - G1
     - The gate-line loop's integrated current error over the step is CD times D's settled change, 1.9 pC at tt (47 mV on 40 pF), worth about 8 us, against 225 fC for a first-order response of 1 us.
     - serious (settling)
     - Open. CD times D's change from 25 to 250 nA is to be held to 225 fC at ff_hot by the conveyor of the gate-line loop work.
     - settle at every corner: 22.2, 21.8 and 18.2 us, missed (pending). A conveyor block bench printing D at 25 and 250 nA is not built yet.
   * - G2
     - The 2.5 uA follower slews the 42 pF gate line at 59.5 mV/us at ff_hot, worth about 1.1 us of the step's error by itself.
     - serious (settling)
     - Open. A driver with at least 10 uA of pull-down and its pole at 5 Mrad/s or more.
     - settle at ff_hot: 18.2 us, missed (pending). The driver block bench is not built yet.
   * - G3
     - A crossover held flat below 250 nA sits above Min's drain pole, and lifting that pole with a fixed regulator tail costs about 59 uW.
     - serious (pm_conveyor, power)
     - Open. The crossover stays proportional to the current below 250 nA, with a fast input regulator whose tail floor falls away above about 600 nA.
     - loop_conveyor (54.0 degrees or more) and loop_regulator (60.5 degrees or more) at every corner, met with today's loop; power at tt 55.9 uW, met.
   * - G4
     - The model's gate-line lag qgate / I holds only while the crossover is proportional to the current.
     - moderate (model_settle_gap)
     - Open until the loop changes. The lag is then taken at 25, 250 and 1000 nA.
     - model bench at tt: model_settle_gap 21.3% and model_agreement 0.82 points, met.
   * - G5
     - The mirror's start-up path turns off above about 90 pA, so the 0.33 nA output's last approach runs on a regulator tail of 13 to 48 pA, which set the first schedule cut's 5.73 ms start-up.
     - serious (startup)
     - Open. The first schedule cut is to be run with the present mirror cell on startup and startup_zero before any further schedule work.
     - startup, three input patterns, 3.98, 3.78 and 3.09 ms and startup_zero 2.43, 2.53 and 2.28 ms at tt, ss_cold and ff_hot with today's conveyor, met. The schedule cut was not run.
   * - G6
     - The drain neutralizer's DC level was held only by back-to-back diodes. After a supply ramp every node N sat at its rail (0.4 mV, 0.01 mV and 18 mV below VDD at tt, ss_cold and ff_hot), so the neutralizer did nothing, and every settling figure taken from an operating point misstated the state after power-up.
     - serious (settling, reliability)
     - A power-up reset ties the summing node to N until the drains have settled, the gain CA / C2 is 2 so that N stays in range over about three decades of its channel's change, and the diodes and the reset switch share one well on N, so the summing node carries no junction to the substrate (design notes, section 9; failures, entry 28).
     - settle_history at every corner: neutralizer_range 0.29, 0.33 and 0.22 V and neutralizer_start 10, 12 and 9 us, met; settling_history 22.3, 21.8 and 18.2 us, within 0.05 us of the settle bench and pending with it. settling_core 7.0, 5.9 and 8.7 us, met.

11. Start-up with one output at 0.33 nA
=======================================

The start-up bench's pattern of one input at 1 nA and three at 1 uA
found the case below. Its failing figure comes from ``signoff sim`` on
the previous mirror cell and its covering figures from the sign-off
run, both with the core extracted and the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run and result
   * - S1
     - Inputs (1, 1000, 1000, 1000) nA: the 0.33 nA output's regulator slewed its cascode gate on tens of pA, 12.0 ms at tt.
     - serious (startup)
     - Power-up assist in the mirror cell.
     - startup, three patterns: 3.98, 3.78 and 3.09 ms, met.
