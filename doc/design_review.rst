..
   ------------------------------------------------------------------
   design_review.rst: review findings, fixes as built and their cover
   ------------------------------------------------------------------

=============
Design review
=============

1. Findings
===========

The plan was reviewed before design work began, and a second reading of the
plan found four more cases. The table below gives each failing case, its
severity, the fix as it is built in the schematic and the bench that covers
it, with the figure that bench printed at tt. All figures come from the
run ``signoff run signoff/cmut_rx.toml`` recorded in the README, with
tia_core and feedback_bank extracted and the other blocks schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by, figure at tt
   * - 1
     - A DC ratio of 10 gives a step of 18.5 to 19.1 dB at 2.6 MHz, because
       the high-gain setting loses more there than the low-gain one.
     - Blocks gain_step
     - The ratio is set from the 2.6 MHz step. The bank has 22 equal units
       in R_H and a leg of two units and a fifth (five in parallel) behind
       the transmission gate, a DC ratio of 11.
     - ac, gain_step_db = 20.14
   * - 2
     - The closed loop has a real input pole near 5 MHz, so Zt at ff_hot is
       close to 100 dBOhm and falls below it if A or C_F slip.
     - Erodes two binding rows
     - Budgeted with the input-pole relation. R_H is 156 kOhm, and A is
       printed at every corner.
     - ac, zt_high_dbohm = 103.01 (102.23 at ff_hot); tia_loop, a0 = 68.6
   * - 3
     - A NAND latch after a pfet StrongARM whose outputs reset low forces
       DECISION to 1 every half period.
     - Blocks selftest_pass
     - NOR SR latch after the StrongARM. The sequencer samples DECISION on
       the rising edge of STEER.
     - selftest, pass = 1 (status word 253)
   * - 4
     - A pfet_01v8 pass device cannot be driven on at ss_cold within the
       OTA's output range.
     - Blocks the regulator at ss_cold
     - Pass device and OTA mirror of pfet_01v8_lvt, OTA pair of
       nfet_01v8_lvt. The bench prints V_DS minus V_DSAT of the pair and
       the pass device.
     - regulator_loop, ota_vds_margin_v = 0.46, pass_vds_margin_v = 0.40
       (0.06 and 0.10 at ss_cold)
   * - 5
     - The low-gain gate at the OUT end has no overdrive at ss_cold, so THD
       is -12 to -30 dB.
     - Blocks thd_low_gain
     - The gate sits at the IN end of the leg, on the virtual ground.
     - thd, thd_db = -65.0 (-69.2 at ss_cold)
   * - 6
     - Start-up from RX_EN with the pass gate parked at VDD takes 15 to
       66 us at ss_cold.
     - Blocks startup
     - The pass gate is pre-biased for about 5 us by a copy of the pass
       device carrying the replica current, with the OTA degenerated.
     - startup, settle_us = 3.03 (6.11 at ss_cold)
   * - 7
     - Replica and mirror noise reaches VREG below the loop crossover and
       the input at about half.
     - Stretch noise at risk
     - A 1 MOhm, 8 pF filter on the OTA's reference input, shorted during
       start-up. The main loop alone crosses over near 50 kHz (a scratch
       probe of that loop, schematic at tt, not kept).
     - noise, in_rms_na = 0.87
   * - 8
     - Both StrongARM pairs on one tail weigh their inputs by their own
       common mode, which moves the window edges.
     - Erodes the self-test windows
     - Each pair had its own tail. The comparator is now one preamplifier
       and one latch pair behind sampling capacitors, so the threshold
       arrives as a charge step and no second pair weighs it (case 23).
     - selftest and selftest_window at every corner, pass = 1 and
       fail_reported = 1
   * - 9
     - The sequencer has no reset, so TEST_EN may come up high with a
       nonzero CODE.
     - Blocks sequencer_reset
     - Asynchronous active-low reset forces the test off and high gain, and
       is released synchronously to STEER.
     - selftest starts from reset, pass = 1. sequencer, unknown_outputs = 0
       in the Icarus reset test.
   * - 10
     - The injector bench at high gain clips OUT from code 3.
     - Blocks injector_accuracy
     - The bench runs the TIA at low gain and prints the largest excursion
       of IN.
     - injector, error_pct = 5.9 worst of 20 samples, in_excursion_mv = 6.8
   * - 11
     - THD headroom at ff_hot depends on the core's trip point.
     - Erodes thd_low_gain
     - The trip point is 0.49 V at ff_hot and the bench prints the least
       headroom of the core nfet and pfet over the cycle. The pfet side also
       limited the swing, which moved the pfet wells to the DC level of VDD
       (design notes, 1.1).
     - thd, nfet_headroom_v = 0.26, pfet_headroom_v = 0.36 (0.21 and 0.24
       at ff_hot)
   * - 12
     - The main loop crosses over far below the band, so only the 20 pF
       holds VREG from 1.3 to 3.9 MHz and the core pfets add little gm.
       The schematic showed 630 to 700 Ohm at tt.
     - Weakens the g_m = g_mn + g_mp technique and the noise
     - A rail damper in the regulator: an AC-coupled gain stage on VSENSE
       drives a shunt pfet on VREG. The regulator bench probes both loops
       and prints the rail impedance, held by the project's own row
       rail_impedance (at most 130 Ohm).
     - regulator_loop, rail_impedance_ohm = 58 (68 at ff_hot),
       phase_margin_deg = 49.5
   * - 13
     - No bench makes the upper threshold trip, so a comparator that never
       trips at VTH_B passes, and a step above the window is read as a pass.
     - Lets a dead upper check pass
     - VTH_B is 220 mV below VTREF. A run with CODE_HIGH = 2 must fail the
       (high gain, VTH_B) step, held by the project's row selftest_upper.
     - selftest_upper, upper_step_failed = 1 at every corner
   * - 14
     - With RST_N taken from RX_EN alone, a power-up with RX_EN already high
       never resets the sequencer.
     - Can leave the test on in receive
     - The sequencer ANDs RST_N with POR_N, a power-good input, before its
       reset synchroniser. The self-test benches release POR_N 2 us after
       power-up.
     - selftest, pass = 1. sequencer, unknown_outputs = 0 in the Icarus
       reset test, which powers up with RX_EN high and POR_N low, and
       failures = 0 in the bench around the model, which also drops RX_EN
       in the middle of a sequence.
   * - 15
     - The edge that strobes the comparator also removes the injected
       current, so the decision races the output's recovery.
     - Rejects good parts at slow corners
     - The comparator evaluates on the falling edge of STEER itself, and the
       injector steers its current away only after a current-starved delay
       of about 40 ns. The project's row strobe_order holds the gap.
     - strobe, strobe_margin_ns = 28.3 (20.5 at ff_hot, where the
       offset-cancelled comparator decides in about 18 ns)

2. Findings on the first channel
================================

The findings below concern the first whole channel, simulated on the
schematic. The table gives each finding with the repair as built and the
bench or run that covers it. Figures are from the extracted
core and bank at tt unless a corner is named, in the runs listed in
Corners and extraction and the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Finding
     - Repair as built
     - Covered by, figure
   * - 16
     - Supply rejection near 0 dB in the band. The core pfets' wells sat on
       VDD and the damper's load resistor hung from VDD.
     - Wells of the core, the replica, the bank's pfet gate and the
       injector's output cascodes on VNW, VDD through two RC sections. The
       damper's load is an lvt pfet current source on VREG. The pass device
       is two W = 640 um, L = 4 um halves, so its gds moves VREG less
       (design notes, 2.6).
     - supply_rejection, project row supply_rejection (at most -30 dB),
       vdd_to_out_db = -41.6 (-32.7 at ss_cold, -42.5 at ff_hot)
   * - 17
     - THD of -38.7 dB at ff, 1.62 V, 85 C with res and cap high, limited
       by the pfet side.
     - The pfet wells stay at the DC level of VDD through VNW, which keeps
       VREG lifted by the body effect. The thd bench prints the headroom
       of both devices from probe copies of one finger driven from the
       core's labelled nets, so the figure holds on the extracted core.
     - crossings run, thd_db = -49.7 at that crossing, pfet_headroom_v =
       0.120, nfet_headroom_v = 0.142
   * - 18
     - The self-test passed R_H from about 60 to 215 kOhm, so a part with
       eight of 22 R_H units shorted passed.
     - The comparator now measures OUT's step with its offset cancelled
       (case 23), VTH_A and VTH_B sit 115 and 220 mV below VTREF, outside
       the good steps at every corner and crossing (design notes, 4.4),
       and the gain step is checked by
       ratio (case 24). The project row decision_margin holds the least
       margin of the four threshold steps with 20 mismatch samples a
       corner.
     - decision_margin, margin_mv = 32.8 worst of 20 samples (23.6 at
       ss_cold, 20.4 at ff_hot); ``make coverage`` for the shorted units
   * - 19
     - The regulator's stability row read the first unity crossing of the
       OTA loop and the damper together.
     - regulator_loop probes the OTA loop and the damper loop, each with
       the other running, and the composite, and prints the margin at every
       unity crossing, the least gain of any dip and the count of
       crossings. A loop whose gain encircles -1 gets a negative margin.
       The measurement's tests include a loop with a dip under one, a
       band-pass loop and an unstable loop.
     - regulator_loop, phase_margin_deg = 49.5 (damper loop near 42 MHz),
       OTA loop 60.4 at 63 kHz
   * - 20
     - The damper drew 137 uA of the 0.325 mA supply.
     - Current-source load and a smaller shunt. The damper draws about
       55 uA. Both stretch rows stay unmet, and the trade is recorded in
       the design notes, 2.7.
     - supply, idd_ma = 0.251. noise, in_rms_na = 1.015 at ff_hot
       against the 0.9 nArms stretch goal
   * - 21
     - Comments in tia_core misdescribed the comparator's copy and the
       trip point. The injector's reference cascode XMR2 was thought to
       sit in triode. The startup bench compared VREG only with its own
       last value.
     - Comments corrected. XMR2 keeps 0.28 V of V_SD against 0.11 V of
       V_DSAT at ff_hot, and a unit copies the reference within 0.1 %, so
       it was kept. The residual error without mismatch (1.55 % at
       ss_cold) comes from the 4 uA sink in the regulator, whose V_DS
       follows the injector's bias node. The startup bench prints VREG's
       final level against the replica's.
     - injector without mismatch, error_pct = 0.43 (1.55 at ss_cold), from
       ``signoff sim`` with no samples. startup, vreg_error_mv = -0.085
   * - 22
     - The locked limits had changed in one reason text.
     - The lock was copied again.
     - ``signoff lock`` in CI

3. Findings on the self-test
============================

A review of the whole design found three faults in the self-test (rows
23 to 25), and a review of the offset-cancelled comparator and further
runs found five more (rows 26 to 30). The table gives each with the repair
as built and the bench or run that covers it, with figures from the
sign-off run of the README unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Finding
     - Repair as built
     - Covered by, figure
   * - 23
     - The comparator's offset, about 20 mV sigma, came from the latch
       pfets behind a gain of 1.4, so the thresholds could not close in and
       a good ff_hot part failed one sample in ten.
     - Correlated double sampling on STEER's phases into an auto-zeroed
       preamplifier with output offset storage ahead of the latch. The trip
       reference and its tracking error are gone (design notes, 4.2 and
       4.3).
     - comparator_offset, project row comparator_offset (at most 12 mV,
       20 samples a corner), 7.6 mV worst (3.5 at ss_cold, 6.1 at
       ff_hot), 1.4 to 1.9 mV sigma
   * - 24
     - Each gain was checked against one absolute window, so only gain
       steps outside about 15 to 30 dB failed, and a loss of high-gain
       transimpedance at 2.6 MHz was not seen.
     - Two ratio steps hold the low-gain step and compare the high-gain
       step at CODE_HIGH = 1 with it, so the check does not depend on R_H's
       sheet value or the injector's scale. The capture runs at low gain
       because the hold capacitor's charging current left a tail on OUT
       through R_H. The window is now placed on the specification (row
       27). A second strobe early in the STEER-high phase, for defects
       that only slow the step, was not built.
     - decision_margin, project rows ratio_lower_margin and
       ratio_upper_margin (rows 27 and 28); ``make coverage``
   * - 25
     - With TEST_EN high VNW fell 58 mV at ff_hot through the leakage of
       the injector's cascode gate driver XKGP (L = 0.15 um) into the
       2.8 MOhm well filter.
     - XKGP is 0.5 um long (design notes, 2.8).
     - well_bias, project row vnw_test_shift (at most 5 mV), 0.016 mV
       (0.21 at ff_hot)
   * - 26
     - The ratio mode's offset sat 4.3 to 5.6 mV above the threshold
       mode's at tt, always with the same sign, and the comparator_offset
       bench alternated its decisions, so it could not show a drift of
       the floating nodes along a run of equal decisions.
     - The preamplifier is parked before every release of its gates, the
       hold switch has a dummy, the latch side stops zeroing before the
       release, a dummy on VCM fires when the held side is not zeroed, and
       the latch resets while the latch side is still zeroed (design
       notes, 4.2 and 4.3).
     - comparator_offset, now the ratio sequence with eight counted
       positions of equal steps, project row comparator_offset;
       comparator offset at most 4.6 mV over 20 samples at each corner (3.1 at tt) in the sign-off run and 4.8 mV over 40 a corner in ``make mismatch``, bound 8 mV; ratio less threshold mode in the design notes, 4.2
   * - 27
     - The ratio steps checked a DC ratio of 10 to 12, which maps to 18.85
       to 20.43 dB at 2.6 MHz at ff_low_hot, so a low-gain leg about 9%
       high passed there.
     - Both ratio steps hold code 12 and scale the held step by 20/23 and
       22/23 in the comparator's capacitor, which puts the edges at 20.37
       and 21.20 dB of ratio. As measured, the mapped window lies inside
       19 to 21 dB at every corner and crossing, with 0.42 dB or more to
       spare at all but ss_low_cold, where the upper edge maps to 20.80 dB
       (about 1.3 sigma of the test's spread). Bit 0 of the injector is
       four devices, halving its mismatch (design notes, 4.7).
     - decision_margin (edge_lower_db, edge_upper_db, gain_ratio_lower_db)
       with the ac bench, at the three corners and in ``make crossings``;
       edges 20.57 and 21.30 dB of gain ratio at tt without mismatch, window at 2.6 MHz 19.85 to 20.58 dB there; per corner and crossing in the design notes, 4.7
   * - 28
     - decision_margin counted compare positions 4 to 7, while the
       sequencer counts 4 to 11.
     - The ratio steps run twelve cycles as the sequencer does, and the
       bisection of each ratio step's flip uses all eight counted cycles.
     - decision_margin, project rows ratio_lower_margin and
       ratio_upper_margin; least of 20 samples 2.13 and 2.98 mV at tt (bound 5 mV), both rows open in signoff/pending with their analysis and three attempts
   * - 29
     - The bounds did not follow from the figures. The comparator_offset
       bound assumed 3 mV sigma, the ratio_lower_margin bound held 5.6 mV
       of systematic offset, and the ratio margins used the threshold
       mode's offset instead of the ratio step's own flip.
     - Each ratio margin is measured from the ratio step's own flip, and
       each bound is derived beside its row from the decision noise, kT/C
       and the search's resolution alone. The comparator_offset bound
       follows the measured mean and sigma.
     - signoff/cmut_rx.toml; decision_margin 5 mV, ratio rows 5 mV, comparator_offset 8 mV, each with its derivation
   * - 30
     - Four open core fingers and a dead damper shunt passed the self-test,
       and the coverage configuration expected both to fail.
     - The coverage table gives the binding rows that each defect moves at
       the three corners. A defect that moves none is expected to pass and
       runs in a patched copy whose self-test must pass. Two defects were
       added near the edges, nine R_H units shorted (must fail) and one
       low-gain unit open (must pass).
     - ``make coverage``: five defects caught at all three corners, the two
       good parts passed at all three, the dead damper an escape, as
       expected (Corners and extraction, 5)
   * - 31
     - At the crossing ff_low_hot the low-gain step at code 12 reached
       200 mV, 4.8 mV under VTH_B (205 mV below VTREF), so good parts
       there could fail step 4.
     - VTH_B lies 220 mV below VTREF, 20 mV over that step (design notes,
       4.4).
     - ``make crossings``, decision_margin 19.8 mV at ff_low_hot, 10.0 mV
       least over the crossings (bound 5 mV)
   * - 32
     - In ``make mismatch`` the comparator_offset bench read -12.1 mV at
       ff_hot, sample 24, where a 0.25 ns step reads -3.5 mV: the
       simulator's default charge tolerance is coarse against the charge
       on the floating latch side.
     - The bench runs with a charge tolerance of 1e-15 C (design notes,
       4.3).
     - ``make mismatch``, comparator_offset, 120 samples measured, worst
       4.8 mV (bound 8 mV)
   * - 33
     - Run together, the OTA and damper loops cancelled near 70 kHz (22
       degrees at tt), and the rail rang. The bench had probed each
       without the other.
     - C2 8 pF, CL 1.6 pF (design notes, 2.9)
     - regulator_loop, OTA loop 60.4 degrees

4. Checked and left as planned
==============================

The reviewers found the supply current, the TIA phase margin, flicker
noise, injector mismatch, the comparator's input range and the sequence
length sound. The supply current is now 0.25 mA with the rail damper,
within the specification's 0.55 mA and above its 0.22 mA stretch goal.
