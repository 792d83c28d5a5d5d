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
every corner. Settling is 2.7 to 6.2 us.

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

4. Self-test guard band
=======================

4.1 Levels
----------

The self-test compares the comparator's input at the strobe, TRIP minus
OUT, with VTREF minus the selected threshold. The thresholds and codes are
placed as follows.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - VTH_A
     - 102 mV below VTREF
   * - VTH_B
     - 235 mV below VTREF
   * - CODE_HIGH
     - 1
   * - CODE_LOW
     - 12

With VTH_A at 60 mV and VTH_B at 215 mV, a channel with eight of the 22 R_H
units shorted gave a flip level of 98.7 mV at high gain and 159.1 mV at low
gain at tt, and passed. A sample at ss_cold with a comparator offset of
-44 mV failed the (low, VTH_B) step at 215 mV, so that level was also too
tight for a good part.

The codes stay at 1 and 12. Both gains share one window. With CODE_HIGH = 2
the high-gain step would be 270 to 340 mV, while code 15 at low gain gives
only 185 to 230 mV, so the window would have to grow. Code 12 puts the
low-gain step above the high-gain one at every corner, which keeps VTH_A as
high as the high-gain step allows.

4.2 Spread of the test
----------------------

The decision_margin bench runs the four steps with bench logic and then
bisects VTH_A and VTH_B, each through its own multiplexer path, to the
level where the decision flips. The offset below is the comparator's input
at the strobe less the VTH_A flip level, and the tracking is TRIP at the
strobe less OUT at rest. The table gives the ranges over 20 mismatch
samples at each corner, both gains together.

.. list-table::
   :header-rows: 1

   * - Corner
     - High-gain step (mV)
     - Low-gain step (mV)
     - Tracking (mV)
     - Offset (mV)
     - Offset sigma (mV)
     - VTH_B less VTH_A flip (mV)
   * - tt
     - 146.3 to 157.7
     - 162.5 to 170.5
     - -2.8 to 4.2
     - -39.8 to 29.3
     - 20
     - -2.3 to 2.3
   * - ss_cold
     - 155.5 to 168.3
     - 174.5 to 183.4
     - -9.9 to 3.3
     - -41.3 to 36.8
     - 21
     - -5.3 to 6.8
   * - ff_hot
     - 134.1 to 143.7
     - 148.0 to 154.9
     - -5.4 to 8.4
     - -39.8 to 36.8
     - 20
     - -2.3 to 3.8

Within a corner the step itself spreads by about 0.7 dB, and the
comparator's offset dominates the test's spread. An earlier draw of 20
samples a corner, taken before the feedback bank was drawn, gave an offset
sigma of 15 to 18 mV. In a scratch copy of the tt sample with -38 mV of
offset, removing the mismatch of the cross-coupled pfets XCPP and XCPQ
(W = 1 um, L = 0.35 um) left -9 mV, and removing that of the four input
devices left -31 mV. The kit gives these latch pfets about 18 mV of
threshold sigma each.

Near its flip the latch does not decide by the level alone. At ff_hot,
sample 5, repeated strobes at 110.9 mV and at 112.4 mV decided either way
from one strobe to the next, with the levels before them, while 100 mV and
125 mV always decided alike. The decision_margin row's bound of 8 mV allows for this band.

4.3 Margin and rejection
------------------------

The table gives the least decision margin of the four steps over 20
samples with the levels of 4.1, and the high-gain flip level of the channel
with eight R_H units shorted (no mismatch).

.. list-table::
   :header-rows: 1

   * - Corner
     - Least margin, 20 samples (mV)
     - Shorted R_H, flip level (mV)
     - Shorted R_H, margin at VTH_A (mV)
   * - tt
     - 26.7
     - 98.7
     - -3.3
   * - ss_cold
     - 16.0
     - 93.3
     - -8.7
   * - ff_hot
     - 8.1
     - 92.2
     - -9.8

The two aims conflict. Every good sample passes the 8 mV bound only with
VTH_A at or below 102.1 mV (sample 5 at ff_hot flips at 110.1 mV), while
failing the shorted part at tt by the same 8 mV needs 106.7 mV or more.
VTH_A is placed at 102 mV, so the shorted part fails at every corner
without mismatch, but at tt by less than the bound. A change to any netlist
draws new mismatch samples, so the row can fail again without a design
change.

Over the 120 draws of both sets, the flip level lies from 45 mV below to
43 mV above the true step. A part is therefore certain to fail only when
its high-gain transimpedance is below about 95 dBOhm or its gain step lies
outside about 15 to 30 dB. With the shorted R_H units and mismatch, the
channel passed VTH_A in 20 of the 60 samples of the earlier draw. To reject
that part and pass every good part at three sigma, the comparator's offset
sigma must be below about 6 mV.

4.4 Latch sizing
----------------

Two larger sizes of the latch pfets XCPP and XCPQ were tried in a scratch
copy of the channel, to cut the offset that sets the guard band. At
W = 2 um, L = 0.7 um the strobe bench still decided in 7.8 ns at tt, but 20
samples of decision_margin at ff_hot gave an offset sigma of 22.9 mV, with
one sample that printed no margin. At W = 4 um, L = 1 um the latch did not
decide a one at tt within the strobe window. The pair's long input devices
(L = 4 um) take a 2 uA tail each, so the integration phase builds little
gain ahead of the latch. Both trials were dropped and the comparator keeps
its sizes. A lower offset needs a preamplifier or an offset-cancelled
latch, which is left open in signoff/pending.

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
