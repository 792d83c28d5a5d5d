..
   ------------------------------------------------------------------
   design_notes.rst: design failures met, with cause and fix
   ------------------------------------------------------------------

============
Design notes
============

Each failure below was met in simulation of the schematic on the way to
the first channel. The figures name the bench and corner that showed them.
Figures of variants that were tried and dropped, such as an ideal 10 nF on
VREG, come from scratch copies of the benches that are not kept.

1. Signal path
==============

1.1 THD at ff_hot with the pfet wells on VREG
---------------------------------------------

The thd bench gave -33.7 dB at ff_hot with 30 uApp at low gain. The core
nfet kept 0.2 V above V_DSAT, so the review's headroom rule held. The
distortion came from the pfets. At ff_hot VREG sits only 0.3 V above the
trip point, and the upper half of the 0.39 Vpp output swing drives the pfets
into triode. An ideal 10 nF on VREG made it worse (-34.7 dB), so the rail
was not the cause.

The pfet wells of the core and of the replica finger now sit at VDD. The
body effect raises the pfet threshold, VREG rises with it (0.96 V at
ff_hot against 0.78 V), and the thd bench gives -55 dB at ff_hot.

1.2 Gain step off centre
------------------------

With 21 units in R_H and two in the low-gain leg the ac bench gave a step
of 21.02 dB at tt. The high-gain setting lost only 0.2 dB at 2.6 MHz, not
the 1 dB that the DC ratio of 11.5 was chosen for. The leg became two
units and a quarter unit, for a step of 20.08 dB at tt.

After the rail damper (2.2) the pfet gate capacitance is no longer
bootstrapped by a moving VREG, the high-gain setting loses 0.8 dB at
2.6 MHz, and the step fell to 19.50 dB. R_H is now 22 units and the leg
two units and a fifth, which gives 19.92 to 19.99 dB over the three
corners.

2. Supply and bias
==================

2.1 Injector scale 16% low
--------------------------

The injector bench gave 0.84 uA a unit at tt without mismatch. The 1 uA
copy for the injector bias was a W = 2 um nfet mirrored from a W = 20 um
reference, and the narrow device carries less current than the width
ratio gives. Every copy of IREF in the regulator is now built from one
W = 2 um, L = 8 um unit (ten for the reference). The injector error fell
to 3% at tt over 20 mismatch samples.

2.2 VREG soft in the signal band
--------------------------------

With only the main loop, VREG showed 630 to 700 Ohm at the core from 1.3 to
3.9 MHz at tt, above 1/g_mp of the core (about 470 Ohm). The loop crosses
over far below the band, so only the 20 pF held the rail, and the core
pfets lost most of their gm. An ideal 10 nF on VREG lowered the noise at
ff_hot from 0.95 to 0.75 nArms.

A rail damper was added to the regulator: an AC-coupled gain stage drives
a shunt pfet on VREG, with its loop sensing the rail at the core through
VSENSE. The rail now measures 87 to 119 Ohm over the corners, and the
noise at ff_hot is 0.86 nArms. It costs about 130 uA of supply current.

2.3 Slow settling after the start-up window
-------------------------------------------

With the damper in place the startup bench gave 15 to 18 us at tt and
ff_hot. The pass-gate pre-bias copy was sized for the core alone, so the
rail sat 38 mV low when the window closed. The main loop then had to move
VREG against the damper, whose AC coupling follows slow changes with a
15 us time constant. The pre-bias copy now covers the core and the shunt
current (a 1/22 copy), and the window was lengthened to about 5 us at
every corner. Settling then came to 2.7 to 6.2 us.

2.4 Injector mismatch at ss_cold
--------------------------------

Over 20 mismatch samples the injector bench gave a worst error of 7.8% at
ss_cold, sample 14, against the specification's 10%. Most of it came from
the single reference unit in the injector and the single 1 uA copy in the
regulator. Both are now four units carrying 4 uA, with the injector's
switch and cascode replicas widened to match, and the worst error is 5.4%
at ss_cold.

The injector's park device leaks about 8 nA into its bias at ff_hot, 0.2%
of the 4 uA. In receive mode the whole injector draws 0.26 uA at ff_hot
(supply bench with and without it).

2.5 Comparator
--------------

The comparator's first cut met four failures in its own deck.

- With tail switches clocked by the strobe, the pair sources jumped at each
  strobe and kicked TRIP up by 76 mV, so a 40 mV step against VTH_A read 1.
  The tails now follow TEST_EN and run through the reset phase, at a cost of
  4 uA.
- With each pair in its own well and no cascodes, the offset at the VTH_B
  threshold was -20 to -30 mV. Cascodes with their gates at VSS were added
  and pair 2 shares pair 1's well, for -2.5 mV at tt.
- Logic pfets at L = 0.15 um leaked 119 to 156 nA with TEST_EN low at
  ff_hot. They are now 0.25 um long.
- A quarter-finger trip reference tripped 11 to 12 mV above a whole core
  finger, from the kit's narrow-width terms. The reference is now one whole
  finger, drawing 10 uA in test mode only. In the channel TRIP then sits
  0.8 mV above OUT at tt, -7.4 mV at ss_cold and 8.2 mV at ff_hot. The rest
  is the CMUT element's DC current through its 1 MOhm, since the bench holds
  VCMUT at the tt level of IN.

This comparator was later replaced by the offset-cancelled one of section 4.

2.6 Supply ripple at OUT
------------------------

The supply_rejection bench puts 1 V AC on VDD in receive with no input.
On the first channel OUT carried -1.5 dB of it at 2.6 MHz at tt, high
gain. The core pfets' wells sat on VDD, and the damper's load resistor
hung from VDD. The wells of the core, the replica, the bank's pfet gate and
the injector's output cascodes now sit on VNW, VDD filtered by two RC
sections in the regulator. The damper's load became a pfet current source.
With its source on VDD the damper still gave -29.9 dB at tt, and with a
regular pfet at VREG DAMP_D sat at 0.04 V with XDA in triode. It is now an
lvt pfet with source and bulk on VREG, and tt gives -41.7 dB.

ss_cold then gave -22.5 dB. Splitting the supply by block in a scratch copy
of the bench showed the pass device as the main path. At 1.62 V and -20 C
it kept 0.06 V of V_SD above V_DSAT, and its gds times the rail impedance
moved VREG by -39.6 dB. The core passes VREG to OUT with its noise gain,
15 dB at 2.6 MHz and 18 dB at 3.9 MHz. The figures at ss_cold went as
follows.

.. list-table::
   :header-rows: 1

   * - Pass device and shunt
     - VDD to VREG (dB)
     - VDD to OUT (dB)
     - Damper margin at ff_hot (deg)
   * - W = 160, L = 1, shunt W = 30
     - -39.6
     - -22.5
     - 53.2
   * - W = 320, L = 1
     - -41.5
     - -24.8
     -
   * - W = 640, L = 2
     - -44.9
     - -28.4
     -
   * - 2 x W = 640, L = 4
     - -46.6
     - -30.6
     - 53.1
   * - same, shunt W = 42
     - -48.7
     - -33.5
     - 45.9
   * - same, shunt W = 36
     - -47.8
     - -32.1
     - 49.1

The pass device is now two W = 640 um, L = 4 um halves (the kit's bins stop
at W = 640 um) and the shunt is W = 36 um. The injector's CI nodes floated
near VDD in receive and moved with it at -9 dB. They are now held at VSS
and the cascode gates at VNW while TEST_EN is low.

2.7 Stretch rows
----------------

The damper now draws about 55 uA (XDA and the shunt) against 137 uA before
the rework, but the supply bench still gives 0.251 mA at tt against the
0.22 mA stretch goal. The core's sixteen fingers take 160 uA, and that
current sets the noise. At ff_hot the noise is 1.016 nArms against the
0.9 nArms stretch goal and 1.2 nArms limit. Cutting the core current would
meet the supply goal and move the noise further from its goal, so both
stretch rows stay unmet.

2.8 Well bias in test mode
--------------------------

With TEST_EN high, VNW fell 58 mV at ff_hot and 1.4 mV at tt. XKGP, the
L = 0.15 um pfet that pulls the injector's cascode gates to VNW in
receive, is off in test mode but leaked 22 nA through the 2.8 MOhm well
filter. At L = 0.5 um it leaks about 4 pA, and the well_bias bench gives a
move of 0.006 mV at tt, 0.017 mV at ss_cold and 0.21 mV at ff_hot, held by
the project row vnw_test_shift (at most 5 mV). The other devices on VNW
leak 165 pA in all in receive and 108 pA in test mode at ff_hot.

When test mode ends, XKGP charges the cascode gates from VNW, which dips
4.9 mV at tt and 7.7 mV at ff_hot and recovers over about 60 us. The
receive figures after a self-test are therefore those of a settled channel
only about 60 us after TEST_EN falls. This is not changed.

2.9 Regulator loops cancelling at the handover
----------------------------------------------

The regulator_loop bench first probed the OTA loop with the damper's sense
grounded and the damper loop with the OTA's input held, so each loop ran
without the other, which never happens in the product, and it read 50.3
degrees at tt. Probed with the other loop running, each loop had 22 to 25
degrees at tt, ss_cold and ff_hot and 18.4 degrees at ff_high_cold, and the
rail at the core peaked at 1030 Ohm near 72 kHz at tt. A 20 uA step drawn
from the rail rang with a period of 14 us and a damping ratio of about
0.16.

The OTA loop crosses over near 60 kHz, and the damper's AC coupling came in
at the same frequencies: C1 near 11 kHz, the load's gate filter (CL) near
21 kHz and C2 near 50 kHz. Above CL's corner the load turns from a diode
into a current source, so the damper's gain keeps rising up to the band.
Where the OTA loop handed the rail over, the damper's loop therefore rose
through one with about 160 degrees of phase lead, nearly opposite the OTA
loop's phase, and the two partly cancelled. The figures at tt went as
follows, from scratch copies of the regulator in the bench's deck. Half of
XCC, which moves the OTA loop's crossover up to 77 kHz, gave 20.2 degrees.

.. list-table::
   :header-rows: 1

   * - C1, CL, C2 (pF)
     - OTA loop (deg)
     - Damper loop, least (deg)
     - Rail peak below 1 MHz (Ohm)
     - Rail, 1.3 to 3.9 MHz (Ohm)
   * - 8, 4, 1.3
     - 22.0
     - 22.1
     - 1030
     - 58.6
   * - 8, 4, 11
     - 43.8
     - 47.7
     - 392
     - 56.7
   * - 16, 4, 11
     - 47.7
     - 49.2
     - 357
     - 56.3
   * - 8, 8, 11
     - 31.5
     - 34.2
     - 417
     - 57.9
   * - 8, 2, 11
     - 56.9
     - 49.4
     - 379
     - 56.1
   * - 8, 0.5, 11
     - 75.2
     - 49.6
     - 369
     - 87.1
   * - 8, 1.6, 8
     - 60.4
     - 49.5
     - 385
     - 58.1

C2 is now 8 pF, which puts its corner near 11 kHz beside C1's, and CL is
1.6 pF, so the load stays a diode up to about 54 kHz and the damper's gain
rises only once the OTA loop has crossed over. A smaller CL gives more
margin but lets the rail rise in the band, as the 0.5 pF row shows. The
bench now probes the OTA loop with DSENSE on the rail and the damper loop
with VSENSE on the rail, beside the composite, and prints the rail's peak
impedance from 1 kHz to 1 MHz as a recorded figure.

At tt the OTA loop now has 60.4 degrees at 63 kHz, the damper loop 68
degrees where it rises through one near 98 kHz, and the rail peaks at
385 Ohm near 87 kHz, under the 690 Ohm of the rail with both loops open.
In a scratch transient the 20 uA step now overshoots by 7 to 9% at tt,
ss_cold and ff_hot, a damping ratio of about 0.6.
Over the corners and crossings the OTA loop keeps 58 to 65 degrees, and the
least margin of the row, 47.4 degrees at ff_high_cold, is the damper loop's
crossing near 40 MHz, which the change moved by under one degree. The rail
in the band, the supply rejection and the noise moved as follows (the
sign-off run and ``make crossings`` on this revision).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before, tt, ss_cold, ff_hot
     - Now, tt, ss_cold, ff_hot
     - Now, over the crossings
   * - Rail, 1.3 to 3.9 MHz (Ohm)
     - 59, 53, 66
     - 58, 51, 68
     - 44 to 74 (47 to 76 before)
   * - VDD to OUT (dB)
     - -42.0, -32.8, -42.9
     - -42.6, -34.0, -43.5
     - -43.3 to -36.8 (-42.6 to -35.4 before)
   * - Input noise (nArms)
     - 0.872, 0.761, 1.015
     - 0.878, 0.766, 1.022
     - 0.755 to 1.020 (0.751 to 1.014 before)
   * - Settling (us)
     - 3.03, 6.11, 2.71
     - 2.97, 6.29, 2.45
     - 2.58 to 5.53 (2.89 to 5.15 before)

The self-test moved little. Without mismatch the ratio step at 20/23
leaves 4.64 mV at ss_cold in place of 4.87 mV (an open row), its edges
there moved by 0.02 dB, and the least margins and counts of ``make
mismatch`` stayed as they were.

3. Benches
==========

3.1 Values lost between analyses
--------------------------------

In ngspice a vector made after one analysis can't be reached once the next
analysis has run, and a ``const`` prefix does not help. The ac bench lost
the high-gain figures when the low-gain run started, and the thd bench lost
V_DSAT from its operating point. The ac bench keeps its values in
``set`` variables, and the thd bench saves V_DSAT of the core nfet in the
transient itself and takes the least V_DS minus V_DSAT over the cycle.

3.2 Settling window before the first sample
-------------------------------------------

Transient records start at 50 ps, not at zero, so a settling window that
starts at the origin was refused by the measurement. A window may now start
up to 1 ns before the first sample.

3.3 Margin of a loop past the critical point
--------------------------------------------

The regulator's composite loop crosses unity three times, so its margin is
read at every crossing as the angular distance of the phase from -180
degrees. That distance alone reads a loop that has already passed -180
degrees as stable: a scratch loop with a DC gain of 1000 and poles at
1 kHz and twice at 30 kHz crosses at -234 degrees and read +54 degrees.
The measurement now also counts the passes of the phase through an odd
multiple of 180 degrees while the gain is above one, and a loop that
encircles -1 gets every margin negative. The test loop with a dip first
carried a pure delay at a gain of 3, which is itself unstable, and now
carries an all-pass lag instead.

3.4 CI over its time
--------------------

With the ratio steps run over the whole sequence, a clean-clone CI took
34 min on 8 cores, over its 30 min. Most of it was the mismatch samples of
the decision_margin bench (about 105 s a sample) and of the
comparator_offset bench (about 75 s), and the three self-test benches
(about 260 s a corner each). A longer time step was no way out for the
comparator (section 4.3). ngspice's KLU solver, switched on in those
benches and in the strobe bench, gave the same figures to the last printed
digit at ss_cold (decision_margin, comparator_offset) and at tt
(self-test, strobe), in 28% less time for the decision_margin and
self-test benches and 20% less for the strobe bench. The decision_margin
bench's threshold searches now take 22 strobes in place of 24 at the same
resolution, and the comparator_offset bench's tighter charge tolerance
costs 10% (section 4.3). A clean-clone CI of the revision before the
regulator change of section 2.9 took 29 min 50 s alone on 8 cores, 25 min
44 s of it the channel's sign-off rows.

With that change a clean-clone CI took 38 min 16 s alone on 8 cores,
33 min 53 s of it the channel's sign-off rows, over its 30 minutes. Part
of it is the regulator. Run as a pair on the same machine, new beside
previous revision, the decision_margin bench at tt took 105 s against
94 s and the self-test bench 310 s against 272 s, while the
comparator_offset bench took 78 s in both. The rest is the machine, on
which the previous revision's benches already ran slower than the times
above. The CI time is not yet back under 30 minutes.

4. Self-test
============

4.1 The first comparator
------------------------

The first comparator compared OUT with a trip reference, a copy of one core
finger, through two pfet pairs into a StrongARM latch. Over 20 samples a
corner its offset was 20 mV sigma, mostly from the latch pfets XCPP and
XCPQ (W = 1 um, L = 0.35 um, 18 mV each), because the long input pairs gave
a gain of only about 1.4 ahead of them. The trip reference added -9.9 to
+8.4 mV of tracking error. With VTH_A 102 mV and VTH_B 235 mV below VTREF
the least decision margin at ff_hot was 8.1 mV against a bound of 8 mV, one
good ff_hot sample of ten failed the self-test in ``make mismatch``, and the
part with eight of 22 R_H units shorted passed VTH_A in 20 of 60 samples.
Two larger latch sizings were tried and dropped (W = 2 um, L = 0.7 um gave
22.9 mV sigma at ff_hot; W = 4 um, L = 1 um did not decide). Each gain was
also checked on its own against one window wide enough for R_H's sheet
spread, so a gain step outside about 15 to 30 dB was needed to fail.

4.2 Offset-cancelled comparator
-------------------------------

The comparator samples OUT's step on STEER's two phases. OUT reaches SIG,
the plate of the signal side's sampling capacitor, through a switch that is
on in test mode, and REF, the plate of the reference side's, is switched
between VTREF and the selected threshold. Each sampling capacitor is 23
equal MIM units (0.26 pF). The latch decides on STEER's fall. HOLD falls
about 35 ns later, which resets the StrongARM (the NOR latch keeps the
decision) and starts the zeroing phase: the preamplifier's gates, GS and GR,
are held at VCM (an nfet diode at 0.6 to 0.8 V), the latch side of its
output coupling capacitors (LS and LR) is held at VCM too, and REF returns
to VTREF. The preamplifier's offset, times its gain, is stored on the
coupling capacitors when LATE rises, 91 to 120 ns after STEER's fall. The
preamplifier is then parked, with its common source and both drains pulled
to VSS, and the gates are released at STEER's rise with both pair devices
off. The park ends two gates later, REF moves to the threshold about 1 ns
after the release, and GS follows OUT's step while GR follows the
threshold's. A larger step than VTREF minus the threshold gives a 1.

In the ratio mode the reference side holds a step instead. While RATIO and
CAPTURE are high, REF tracks SIG onto a 2 pF hold capacitor, and its switch
opens at STEER's fall, so GR keeps the step of that cycle. CAPTURE is high
for two cycles, so REF already follows OUT when the captured cycle begins.
The reference side and the latch side are then no longer zeroed, while GS
is zeroed in every cycle, so the following steps are compared with the
held one. In the ratio mode one unit of the reference side's capacitor has
its plate on VTREF instead of REF, and with THSEL low two more, so GR
receives 22/23 or 20/23 of the held step. The sequencer holds the low-gain
step at code 12 and compares the high-gain step at CODE_HIGH = 1 with
20/23 of it (THSEL low) and with 22/23 of it (THSEL high), section 4.7.
With the held side not zeroed, the preamplifier is parked through the whole
zeroing phase, so that LS and LR rest at one level and any leakage onto
them is common to both.

The preamplifier is an lvt pfet pair near weak inversion on a 4 uA tail
with 200 kOhm loads, a gain of 5 to 8 over the corners. In test mode the
comparator's bias branches add up to about 19 uA: VCM's diode 10 uA, the
preamplifier's tail 4 uA, the latch's tail 2 uA, and the reference and the
two delay sinks 1 uA each. That is a count of the branches and not a
simulated figure. In receive the comparator draws only leakage.

The comparator_offset bench drives the comparator alone. It bisects VTH_A
in the threshold mode, then runs the ratio mode as the sequencer does: a
run of twelve cycles captures a 172.5 mV step and compares nine steps of
one size with 20/23 of it, and each of the counted positions 4 to 11 keeps
its own bracket on the flip over five runs. The table below gives the
comparator before the repairs of section 4.3, from the previous revision's
20 samples a corner with its ratio search that alternated the decisions,
and after them, from ``make mismatch`` on this revision (40 samples a
corner, the ratio sequence above, the ratio mode's figure being the mean of
the most and least of its eight positions).

.. list-table::
   :header-rows: 1

   * - Corner
     - Before, threshold mode, mean and sigma (mV)
     - Before, ratio mode, mean and sigma (mV)
     - After, threshold mode, mean and sigma (mV)
     - After, ratio mode, mean and sigma (mV)
     - After, ratio less threshold mode, mean and range (mV)
     - After, worst of both (mV)
   * - tt (before 20, after 40 samples)
     - -0.07, 1.47
     - 4.93, 1.49
     - 0.21, 1.29
     - 1.23, 1.30
     - 1.01, 0.00 to 2.44
     - 3.66
   * - ss_cold (before 20, after 40 samples)
     - -0.84, 1.40
     - 1.23, 1.37
     - 0.76, 1.14
     - -0.48, 1.74
     - -1.24, -3.56 to 0.19
     - 4.59
   * - ff_hot (before 20, after 40 samples)
     - 0.43, 1.77
     - 4.44, 1.88
     - 0.31, 1.74
     - 1.56, 1.72
     - 1.25, 0.19 to 2.06
     - 4.78

The ratio mode now sits 1.01 and 1.25 mV above the threshold mode at tt
and ff_hot, and 1.24 mV below it at ss_cold, against 5.0, 2.1 and 4.0 mV
before and an aim of 1 mV, which all three miss by up to a quarter of a
millivolt. The sigma is as before. Along the eight
counted positions the flips moved by 1.5 mV at most, and by more than
0.4 mV in 6 or 7 samples of 40 a corner.

4.3 Failures met on the way
---------------------------

Each failure below was met in the comparator_offset bench, with the
comparator alone, unless another bench is named.

- The hold delay's buffer had an odd number of stages, so PHASE was the
  inverse of HOLD and the zeroing ran while STEER was high. Three gates of
  the mode decode had pull-up and pull-down networks that were not
  complements, and the reference plate floated. Both were netlist slips,
  found in the first waveforms.
- The held plate's switch dumps its channel charge when it opens at the end
  of the capture. At W = 0.42 um, L = 1 um with a 0.5 pF hold capacitor the
  ratio mode's offset was 10.2 mV at tt. A dummy of half the channel area
  left 3.6 mV and one of the whole area 0.5 mV, but after the switch was
  made shorter for settling the same dummy overcorrected by 4.7 mV. The
  dummy was removed and the hold capacitor grew to 2 pF.
- With the preamplifier's gates zeroed at VTREF (0.45 V) the pair went
  into triode at ff_hot once both gates moved down by the step, and its
  gain fell from 3.8 to 2.8. The offset was 7.2 mV sigma at ff_hot. The
  gates now zero at VCM.
- With the pair's wells on their common source, the gates coupled to that
  node through the well. In the ratio mode the held gate had been released
  with both gates balanced and the signal gate with them apart, so the
  coupling left -5 to -9 mV of offset. The wells now sit on VDD, which does
  not change the pair's differential gain.
- The latch side of the coupling capacitors was zeroed at VTREF. In the
  compare cycles the preamplifier saturates while zeroing, and the kick at
  STEER's rise took those nodes 0.3 V below ground, where the switch
  junctions conduct. They now zero at VCM.
- With 0.2 pF coupling capacitors the latch side, left floating through the
  compare cycles, gained about 3 mV a cycle at ff_hot through the latch's
  input capacitance, which pumps charge as the latch resets and decides.
  The capacitors are now 1 pF.
- At ss_cold VCM is near 0.8 V and the zeroing switches had 0.1 V of
  overdrive. The 1 pF coupling capacitors did not zero within the phase and
  the offset moved to -3.3 mV on average. The switches are now wider.
- A 0.1 pF capacitor on each preamplifier output, to hold its band to about
  5 MHz and so cut the noise, left the outputs short of settled at the
  strobe and moved the mean offset by 3 to 13 mV. It was dropped.
- In the decision_margin bench, with the high-gain step captured, the
  hold capacitor's charging current left a tail on OUT through the TIA's
  input and R_H, and the captured step read 5.7 mV above the compared ones
  at tt with the same current. A pfet follower between OUT and the
  sampling plates removed the tail, but at ss_cold OUT rests near 0.6 V,
  the follower's output near 1.37 V, and its current source ran out of
  headroom at 1.62 V. The followers were dropped, and the sequencer now
  captures the low-gain step, where the tail through R_L is eleven times
  smaller. The held and measured steps then agree within 0.05 mV.
- The held plate could not reach OUT's rest level from VTREF within one
  zeroing phase, so CAPTURE now opens a cycle earlier.
- VCM took every zeroing switch's charge from a 1 uA diode and recovered
  over about 50 ns. Its level at the capture differed from the compare
  cycles' by 14 mV, and the held side kept that as an offset. The diode now
  carries 10 uA.
- Doubling the latch's device areas cut the offset from 2.2 to 1.6 mV sigma
  at tt, but the decision now takes 13 to 19 ns after STEER's fall (6 ns
  before). The sequencer's flow times DECISION 25 ns after the fall.
- The ratio mode's offset sat 4.3 to 5.6 mV above the threshold mode's at
  tt. Probes of GS, GR and VCM at each phase without mismatch (scratch runs
  at tt) split it as follows. In the compare cycles GR holds the step, so
  at the release of GS the pair was driven to one side, with XPA off and
  DS1 near VSS, while in the capture cycle both gates were released with
  the pair balanced. XPA's gate charge and its overlap to DS1 differ
  between the two states, and GS ended 2.9 mV higher at the decision. The
  hold switch XSC lowered REF by 0.96 mV when it opened, and GR by
  0.83 mV. The remainder came from VCM, which took the charge of four
  switches at the capture and of one in the compare cycles. The pair is
  now parked before every release, so the gates are released with both
  devices off in every mode, which took the difference to 2.6 mV. A
  half-size dummy (XSD) takes back XSC's charge, the latch side's switches
  open at LATE, long before the release, and a half-size dummy on VCM
  (XZD) fires with HZERO's timing whenever the held side is not zeroed.
- The first park rose one gate before the latch side's switches opened,
  so the coupling capacitors stored the parked outputs and not the
  preamplifier's offset. The threshold mode's sigma rose from 1.47 to
  2.3 mV at tt. LATE_D, three slow gates after LATE, now starts the park.
- With a 118 fF timing capacitor LATE came 159 ns after STEER's fall at
  ss_cold, 33 ns before the release, and GS had not settled from the park
  (3.8 mV from VCM at the release in the capture cycle, 0.2 mV in the
  compare cycles). At 90 fF LATE comes at 102, 120 and 91 ns at tt,
  ss_cold and ff_hot.
- With the latch side's zeroing ending at LATE, the latch's reset at
  STEER's rise kicked LS and LR after the offset had been stored, and the
  threshold mode's sigma was 2.1 to 2.8 mV. The StrongARM now resets when
  HOLD falls, while LS and LR are still zeroed, so its kick is stored with
  the offset. The final comparator's sigma is given in section 4.2.
- The 200 kOhm loads and 1 pF coupling capacitors stored the offset with a
  200 ns time constant, so only about half of it was stored in the
  zeroing phase. The capacitors are now 0.25 pF (50 ns). At 0.5 and 1 pF
  the ratio mode's sigma at ss_cold rose to 2.9 mV.
- At 0.25 pF the floating latch side is sensitive to the simulator's time
  step. In the decision_margin bench at ff_hot, the trapezoidal rule with a
  1 ns step moved the flip of the ratio step at 20/23 by 11 mV. That bench
  now runs Gear integration with a 1 ns step, and against a 0.5 ns step at
  ss_cold its ratio margins move by 0.23 mV. The comparator_offset bench
  runs the trapezoidal rule with a 0.5 ns step. A 0.25 ns step with either
  method gives the same flips at ss_cold, but Gear with a 1 ns step, tried
  to shorten CI, moved the ratio mode's flip there from +1.03 to -0.66 mV,
  and a tighter error control (trtol = 1) at 1 ns did not mend it, so that
  bench keeps its step. The self-test benches, which only decide pass or
  fail, run Gear with a 2 ns step.
- In ``make mismatch`` the comparator_offset bench read -12.1 mV in the
  threshold mode at ff_hot, sample 24, and its ratio flip left the search
  window, so the run gave no figure. The same sample with a 0.25 ns step
  reads -3.5 mV: the step control's default charge tolerance, 1e-14 C, is
  coarse against the femtocoulombs on the floating latch side. With
  1e-15 C it reads -3.1 mV, at 10% more time, and the flips without
  mismatch stay within 0.4 mV of a 0.25 ns step at ss_cold and ff_hot.
  The bench now runs with 1e-15 C. The decision_margin bench with 1e-16 C
  gave the same margins as a 0.5 ns step at ss_cold but took 1.8 times as
  long, and keeps the default.
- To shorten CI, the decision_margin bench's threshold searches were
  started from a narrower bracket (12 mV either side of the step for
  VTH_A, 6 mV either side of VTH_A's flip for VTH_B) with the same 0.75 mV
  resolution, so the ratio steps began at strobe 19 in place of 25. The
  ratio step at 20/23 then read 5.15 mV at tt without mismatch in place of
  4.94 mV, so that step's figure carries about 0.2 mV of the channel's slow
  settling after the bench's start. The last halving of a bisection never
  reaches the bracket's own edge, so those brackets measured flips only
  within 10.5 and 4.5 mV, while the mismatch samples reached 6.8 mV of
  offset and 3.8 mV of path. The searches now span 24 and 12 mV with one
  halving fewer than before for VTH_A (22 strobes in place of 24, flips
  measured within 22.5 and 10.5 mV), the ratio steps begin at strobe 23,
  and the step at 20/23 reads 4.94 mV at tt again.
- Zeroing switches three times wider moved the threshold mode's mean to
  -1.5 mV at ss_cold and did not narrow the ratio mode's spread. They were
  dropped.
- Bit 0 of the injector was first made of sixteen unit devices, four in
  series with their wells on VDD, and read 6.6% low at tt through the body
  effect. One device of sixteen times the area (W = 8 um, L = 16 um) read
  30% low and one of four times the area 22% low, since the kit's model
  bins differ at those sizes. Two parallel pairs in series, the lower pair
  in a well of its own, read 4.2% high at W = 2 um, and W = 1.88 um puts it
  within 0.6% of a unit at the three corners.

4.4 Levels
----------

The comparator measures the step itself, so only the step's spread over
the corners and samples and the comparator's own offset and noise remain.
The levels are placed as follows.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - VTH_A
     - 115 mV below VTREF
   * - VTH_B
     - 220 mV below VTREF
   * - CODE_HIGH
     - 1
   * - CODE_LOW
     - 12
   * - Ratio steps
     - low-gain step held at code 12, high-gain step at CODE_HIGH compared
       with 20/23 (THSEL low) and 22/23 (THSEL high) of it

A good part's high-gain step is 136 to 170 mV over the three corners and
20 samples a corner, and its low-gain step 147 to 183 mV (section 4.5).
VTH_A lies 21 mV under the least of them. VTH_B first lay 22 mV over the
largest, 205 mV below VTREF, but at the crossing ff_low_hot, where the
transimpedance is highest, the low-gain step at code 12 reaches 200 mV
without mismatch, 4.8 mV under VTH_B and under the 5 mV bound (make
crossings). VTH_B is now 220 mV below VTREF, 20 mV over that step, about
eight sigma of the low-gain step's spread over the samples. VTH_B is
there for gross faults (a gain select stuck high, CODE_HIGH = 2, a
low-gain leg short of units, which the ratio steps catch as well); the
specification sets no upper limit on the transimpedance.
The high-gain step follows the DC transimpedance, 8 to 9% above Zt at
2.6 MHz, so VTH_A corresponds to a high-gain transimpedance of 100.5 to
100.6 dBOhm at 2.6 MHz. With the comparator's offset at three sigma a part
under 100.0 dBOhm fails step 1 at every corner, and a part between 100.0
and 101 dBOhm may go either way. That is the guard band of the
transimpedance check.

Bit 0 of the injector alone sets the high-gain step of the ratio steps, so
its current source is four unit devices, which halves its mismatch to
about 0.9% sigma (section 4.3).

4.5 Margins
-----------

The decision_margin bench runs the channel through the self-test with bench
logic. It takes the four threshold steps and bisects each threshold to the
comparator's flip, then runs both ratio steps as the sequencer runs them,
twelve cycles each: three at low gain ending in the capture, then nine at
high gain, of which positions 4 to 11 count. In those eight cycles the
element's own current moves the compared step, and a bisection over them
finds the ratio step's own flip, offset and scale included. The margin of
a ratio step is the distance of the part's compared step from that flip,
in mV of OUT's step. ``make mismatch`` ran it with 40 samples at tt and
ss_cold and 100 at ff_hot; its figures and the margins' mean and sigma are
tabulated in Corners and extraction, 4. In short:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (40 samples)
     - ss_cold (40 samples)
     - ff_hot (100 samples)
   * - Least margin of the four threshold steps (mV)
     - 35.29
     - 35.93
     - 20.90
   * - Margin, ratio step at 20/23 (mV)
     - 1.47 least, 6.22 mean, 2.46 sigma
     - 0.66 least, 6.84 mean, 2.66 sigma
     - -0.82 least, 6.77 mean, 2.73 sigma
   * - Margin, ratio step at 22/23 (mV)
     - 2.98 least, 6.86 mean, 2.50 sigma
     - 1.36 least, 6.30 mean, 2.66 sigma
     - -1.20 least, 5.41 mean, 2.80 sigma

Each bound stands beside its row in signoff/cmut_rx.toml and covers only
what the bench can't see. The threshold steps' bound (5 mV) is four sigma
of the decision noise, 0.85 mV at ff_hot with the sampling capacitor's
kT/C, and the search's 0.75 mV resolution. The ratio steps' bound (5 mV) is
four sigma of 1.2 mV, because the held step's noise is sampled once and
the compared step's in every cycle, and the 0.1 mV resolution of their
search. The comparator's offset, its scale and every systematic part of
the steps are inside the measured figures and in no bound.

Taking each margin over the samples as normal and adding the decision
noise gives the share of good parts that fail a step: about 2% at tt,
2.5% at ss_cold and 5% at ff_hot in all, and none worth naming for the
threshold steps. These are estimates from the mean and sigma, not counts.
Three of 100 samples at ff_hot fail a ratio step outright. The margin's
spread, about 0.16 dB of gain ratio, is the part's own gain-step spread
(0.09 dB sigma in the ac bench) and the test's own spread
(about 0.13 dB: the injector's ratio of code 1 to code 12, 0.08 dB, and
the comparator's ratio-mode offset, 0.10 dB), from samples 1 to 20 at tt
paired between the ac and decision_margin benches. Edges placed so that
the window stays on the specification at every corner leave that spread
too little room (section 4.7).

4.6 Noise
---------

The bench's transient has no noise. The noise bench weights OUT's .noise
density by the double sample, 4 sin^2(pi f 192 ns), and by the
preamplifier's output pole, estimated at 15 MHz from its 200 kOhm and about
55 fF. That gives 0.75 mV rms at tt, 0.66 mV at ss_cold and 0.84 mV at
ff_hot. Without the pole it would be 1.53, 1.36 and 1.70 mV, since most of
OUT's noise lies above 10 MHz. The sampling capacitors add 0.13 mV rms of
kT/C at ff_hot. These figures are estimates from .noise, since ngspice has
no periodic noise analysis.

4.7 The ratio window on the specification
-----------------------------------------

The ratio steps see the settled steps, which follow the gain ratio at low
frequency, while the specification's gain step is taken at 2.6 MHz. The
low-gain transimpedance is flat to 2.6 MHz, but the high gain falls 0.47
to 1.10 dB over that range, so the self-test's ratio lies that much above
the gain step, by an amount that depends on the corner. The window's edges
were placed so that, at every corner and crossing, the window mapped to
2.6 MHz lies inside the specification's 19 to 21 dB with three sigma of the
test's own spread to spare; as measured, that holds everywhere but at
ss_low_cold (below). The design's estimate of that spread was the
bit-0 unit's mismatch (0.9%) and a comparator offset of about 1 mV, about
0.1 dB in all, which with the droop then estimated, 0.48 to 1.01 dB, called for edges at
20.31 dB or above and 21.19 dB or below. The scales 20/23 and 22/23 on
code 12 give 20.37 and 21.20 dB. As measured, the edges lie 0.1 to 0.26 dB
higher, because the comparator's ratio mode carries 2 to 3 mV of offset in
the channel, and they spread by 0.07 to 0.12 dB sigma over the samples of
``make mismatch``. With the injector's ratio of code 1 to code 12 the
test's spread is about 0.13 dB sigma (Corners and extraction, 4).

The table below maps the edges at each corner. The edges are those that
the decision_margin bench measures without mismatch (edge_lower_db and
edge_upper_db, the gain ratio per unit of current at each ratio step's
flip, so the comparator's offset and the scale are included), the droop is
the part's ratio in the same bench (gain_ratio_lower_db) less the ac
bench's gain step at 2.6 MHz, and the mapped window is the edges less the
droop. The runs are ``signoff sim signoff/cmut_rx.toml decision_margin --samples 0`` at the
three sign-off corners, with the sign-off run's ac figures, and ``make
crossings`` at the crossings, all on this revision.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain step at 2.6 MHz (dB)
     - Part's ratio (dB)
     - Droop (dB)
     - Edges as ratio (dB)
     - Window at 2.6 MHz (dB)
     - Guard to 19 and 21 dB (dB)
   * - tt
     - 20.14
     - 20.86
     - 0.72
     - 20.57 to 21.30
     - 19.85 to 20.58
     - 0.85 and 0.42
   * - ss_cold
     - 20.01
     - 20.77
     - 0.76
     - 20.52 to 21.18
     - 19.76 to 20.43
     - 0.76 and 0.57
   * - ff_hot
     - 20.22
     - 20.94
     - 0.71
     - 20.53 to 21.27
     - 19.81 to 20.56
     - 0.81 and 0.44
   * - ss_low_cold
     - 20.35
     - 20.83
     - 0.47
     - 20.59 to 21.27
     - 20.11 to 20.80
     - 1.11 and 0.20
   * - ff_low_hot
     - 19.68
     - 20.77
     - 1.10
     - 20.63 to 21.35
     - 19.53 to 20.25
     - 0.53 and 0.75
   * - ff_low_hot_rlow
     - 20.17
     - 20.93
     - 0.76
     - 20.56 to 21.30
     - 19.79 to 20.54
     - 0.79 and 0.46
   * - ff_high_cold
     - 19.94
     - 20.77
     - 0.83
     - 20.53 to 21.26
     - 19.71 to 20.44
     - 0.71 and 0.56
   * - ss_low_hot
     - 19.88
     - 20.81
     - 0.92
     - 20.53 to 21.21
     - 19.61 to 20.29
     - 0.61 and 0.71

The window keeps 0.42 dB or more from 19 and 21 dB at every corner and
crossing but ss_low_cold, about three sigma of the test's spread. At
ss_low_cold the high gain droops least, 0.47 dB, and the upper edge maps to
20.80 dB, only 0.20 dB under 21 dB, about 1.5 sigma. A part there whose gain
step lies a little above 21 dB can pass the self-test. Moving the upper edge
down by that much would cut the margin of good parts at ff_hot, which
already leaves about 4% of them failing the step (section 4.5).

4.8 What the ratio check can't see
----------------------------------

The ratio steps compare settled steps, so they see the gain ratio at low
frequency and nothing of the loop's bandwidth. A defect that changes only
the high gain's bandwidth, such as open core fingers that lower the loop
gain, moves the gain step at 2.6 MHz without moving the ratio, and the
window mapped to 2.6 MHz holds only for the droop of a good part. Such a
defect passes the self-test. The coverage run records the cases met so far
(Corners and extraction, 5).

5. Logic
========

5.1 START already high at reset release
---------------------------------------

The sequencer bench around the model showed that a START held high while
RX_EN was low started a whole sequence as soon as RX_EN returned. The START
synchroniser's history was cleared to zero by the reset, so the held level
looked like a rising edge two cycles after release. A host that ties START
high, or releases RX_EN and raises START together, would then run a
self-test that it never asked for. The history now resets to ones, so only
a rising edge after reset starts a sequence, and the bench's case "START
high at reset release" holds the fix (168 failed checks with the old reset
value, none with the new).
