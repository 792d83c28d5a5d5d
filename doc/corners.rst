..
   ------------------------------------------------------------------
   corners.rst: corners, crossings, mismatch and extracted results
   ------------------------------------------------------------------

=======================
Corners and extraction
=======================

1. Corners
==========

The sign-off configuration holds every row at the three corners below. The
crossings of section 3 are the other combinations of process, supply,
temperature and passive corner that the specification's ranges allow and
that stress a row in a way the three corners do not.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.62
     - -20
     - high
   * - ff_hot
     - ff
     - 1.98
     - 85
     - low

tia_core and feedback_bank are drawn by layout/tia_core.tcl and
layout/feedback_bank.tcl, and every row of signoff/cmut_rx.toml runs on
their extracted netlists (capacitance only). The other blocks and the wires
between blocks are schematic, with estimated wire loads in cmut_rx.spice.

2. Extracted against schematic
==============================

The table below compares the extracted core and bank with their schematics
at each corner. Each figure comes from ``signoff sim signoff/cmut_rx.toml
BENCH --corner CORNER``, run with and without ``--schematic`` on the same
revision. Zt and the gain step are at 2.6 MHz, the noise is integrated over
1.3 to 3.9 MHz, and the phase margin is the worse of the two gains (low
gain in every case).

.. list-table::
   :header-rows: 1

   * - Figure
     - View
     - tt
     - ss_cold
     - ff_hot
   * - Zt, high gain (dBOhm)
     - schematic
     - 103.10
     - 103.69
     - 102.32
   * -
     - extracted
     - 103.01
     - 103.60
     - 102.23
   * - Gain step (dB)
     - schematic
     - 20.25
     - 20.12
     - 20.33
   * -
     - extracted
     - 20.14
     - 20.02
     - 20.23
   * - Flatness, high gain (dB)
     - schematic
     - 1.15
     - 1.28
     - 1.06
   * -
     - extracted
     - 1.31
     - 1.44
     - 1.22
   * - Input noise (nArms)
     - schematic
     - 0.873
     - 0.762
     - 1.016
   * -
     - extracted
     - 0.872
     - 0.761
     - 1.015
   * - TIA phase margin (deg)
     - schematic
     - 64.5
     - 64.3
     - 65.7
   * -
     - extracted
     - 66.0
     - 65.8
     - 66.8

The extraction adds the wiring capacitances below to the devices' own. The
core's figures are Magic's lumped couplings between the labelled nets. The
bank's figures come from a two-port AC run of the extracted bank at 2.6 MHz,
devices included, in the high-gain setting at tt.

.. list-table::
   :header-rows: 1

   * - Capacitance
     - tia_core wiring (fF)
     - feedback_bank (fF)
   * - IN to OUT, part of C_F
     - 16.95
     - 4.88
   * - IN to VSS
     - 9.57
     - 22.1
   * - IN to VREG
     - 21.47
     -
   * - IN to VNW
     - 3.39
     -
   * - OUT to VSS
     - 14.49
     - 29.0

C_F thus gains about 22 fF of wiring and IN about 80 fF beside the
element's 5 pF. The step moved by 0.1 dB toward 20 dB, so the bank's ratio
of 10.94 was kept. The core draws 887 um2 and the bank 722 um2.

3. Crossings
============

``make crossings`` runs crossings/cmut_rx_crossings.toml, which holds the
specification's limits and the project's rows at the five crossings below,
with tia_core and feedback_bank extracted. The injector runs there without
mismatch.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_low_cold
     - ss
     - 1.62
     - -20
     - low
   * - ff_low_hot
     - ff
     - 1.62
     - 85
     - high
   * - ff_low_hot_rlow
     - ff
     - 1.62
     - 85
     - low
   * - ff_high_cold
     - ff
     - 1.98
     - -20
     - high
   * - ss_low_hot
     - ss
     - 1.62
     - 85
     - high

The run on this revision (``make crossings``, 07:59 to 08:14, alone on
the machine) gave the figures below. The comparator offset and
decision_margin benches run without mismatch. The run ends SIGNOFF OPEN,
the one open row, the ratio step at 20/23, being listed in
signoff/pending.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_low_cold
     - ff_low_hot
     - ff_low_hot_rlow
     - ff_high_cold
     - ss_low_hot
   * - Zt, high gain (dBOhm)
     - at least 100
     - 101.4
     - 104.2
     - 102.2
     - 104.0
     - 103.9
   * - Flatness (dB)
     - at most 3
     - 0.91
     - 1.99
     - 1.28
     - 1.62
     - 1.65
   * - Input noise (nArms)
     - at most 1.2
     - 0.811
     - 0.978
     - 1.020
     - 0.755
     - 0.991
   * - Gain step (dB)
     - 19 to 21
     - 20.35
     - 19.68
     - 20.17
     - 19.94
     - 19.88
   * - THD, low gain (dB)
     - at most -40
     - -73.0
     - -49.7
     - -58.7
     - -61.1
     - -59.1
   * - Injector error, no mismatch (%)
     - at most 10
     - 1.58
     - 0.77
     - 0.77
     - 0.18
     - 0.76
   * - VDD to OUT (dB)
     - at most -30
     - -36.8
     - -41.1
     - -43.3
     - -42.5
     - -39.7
   * - VREG impedance (Ohm)
     - at most 130
     - 63
     - 68
     - 74
     - 44
     - 70
   * - TIA phase margin (deg)
     - at least 45
     - 65.3
     - 68.7
     - 67.7
     - 68.0
     - 66.7
   * - Regulator phase margin (deg)
     - at least 45
     - 50.8
     - 50.8
     - 50.2
     - 47.4
     - 53.2
   * - Settling (us)
     - at most 20
     - 5.53
     - 2.91
     - 2.58
     - 2.95
     - 3.59
   * - Strobe order (ns)
     - at least 10
     - 23.8
     - 27.7
     - 17.4
     - 39.0
     - 29.5
   * - VNW move in test mode (mV)
     - at most 5
     - 0.014
     - 0.139
     - 0.112
     - 0.064
     - 0.045
   * - Comparator offset, no mismatch (mV)
     - at most 12
     - 3.28
     - 0.84
     - 3.28
     - 1.78
     - 0.66
   * - Decision margin, threshold steps (mV)
     - at least 5
     - 10.0
     - 19.8
     - 25.0
     - 27.7
     - 31.6
   * - Margin, ratio step at 20/23 (mV)
     - at least 5
     - 3.31
     - 3.06
     - 5.85
     - 4.69
     - 5.34
   * - Margin, ratio step at 22/23 (mV)
     - at least 5
     - 6.45
     - 12.98
     - 6.21
     - 10.59
     - 8.44
   * - Self-test pass
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Self-test window fail reported
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Upper step fails for CODE_HIGH = 2
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1

THD at ff_low_hot, the crossing that missed on the first channel, is
-49.7 dB. At ff_low_hot the transimpedance is the highest of all corners
and crossings, and the low-gain step at code 12 reaches 200 mV. With VTH_B
205 mV below VTREF, as on an earlier revision, that step's margin was
4.8 mV; VTH_B now lies 220 mV below VTREF (design notes, 4.4) and the
margin is 19.8 mV. The ratio step against 20/23 of the held step leaves
3.3, 3.1 and 4.7 mV at ss_low_cold, ff_low_hot and ff_high_cold, under its
5 mV bound, and stands in signoff/pending. The window of the ratio steps,
mapped to 2.6 MHz at each crossing, is given in the design notes, 4.7.

4. Mismatch
===========

``make mismatch`` runs the benches below with fixed-seed mismatch samples,
with the core and bank extracted. Each sample's seed is its number, so
sample 35 is the same draw at every corner, and samples 1 to 20 repeat the
sign-off run's. Every run was made on this revision, alone on the
machine (08:21 to 09:38). The decision_margin runs miss the ratio rows'
bounds in some samples, so make ends with an error.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Samples
     - Result
   * - decision_margin
     - tt
     - 40
     - threshold steps 35.3 mV least; ratio step at 20/23 1.47 mV least, under 5 mV in 13, negative in none; ratio step at 22/23 2.98 mV least, under 5 mV in 11, negative in none
   * - decision_margin
     - ss_cold
     - 40
     - threshold steps 35.9 mV least; ratio step at 20/23 0.66 mV least, under 5 mV in 7, negative in none; ratio step at 22/23 1.36 mV least, under 5 mV in 15, negative in none
   * - decision_margin
     - ff_hot
     - 100
     - threshold steps 20.9 mV least; ratio step at 20/23 -0.82 mV least (sample 56), under 5 mV in 26, negative in 1; ratio step at 22/23 -1.20 mV least (sample 96), under 5 mV in 45, negative in 2 (samples 75 and 96)
   * - comparator_offset
     - tt
     - 40
     - threshold mode -3.1 to 2.3 mV (mean 0.21, sigma 1.29), ratio mode -1.2 to 3.7 mV (mean 1.23, sigma 1.30), ratio less threshold mode 1.01 mV mean (sigma 0.63), drift along the positions 1.5 mV at most, worst 3.7 mV
   * - comparator_offset
     - ss_cold
     - 40
     - threshold mode -1.4 to 2.5 mV (mean 0.76, sigma 1.14), ratio mode -4.6 to 2.3 mV (mean -0.48, sigma 1.74), ratio less threshold mode -1.24 mV mean (sigma 1.33), drift 1.5 mV at most, worst 4.6 mV
   * - comparator_offset
     - ff_hot
     - 40
     - threshold mode -4.2 to 3.7 mV (mean 0.31, sigma 1.74), ratio mode -2.2 to 4.5 mV (mean 1.56, sigma 1.72), ratio less threshold mode 1.25 mV mean (sigma 0.61), drift 0.75 mV at most, worst 4.8 mV
   * - ac
     - tt
     - 20
     - Zt 102.95 to 103.04 dBOhm, gain step 20.01 to 20.35 dB (sigma 0.092), flatness 1.30 to 1.33 dB
   * - supply
     - tt
     - 20
     - 0.214 to 0.265 mA (sigma 14.1 uA)
   * - selftest
     - tt, ss_cold, ff_hot
     - 5 each
     - status word 1021 (pass) in all fifteen

Every row that these runs hold is met in every sample but the two ratio
rows. The comparator's worst offset over 120 samples, 4.8 mV, stays under
its 8 mV bound, and the threshold steps keep 20.9 mV or more over 180
samples. With the simulator's default charge tolerance, an earlier run of
the comparator_offset bench read -12.1 mV at ff_hot sample 24 and gave no
figure; a 0.25 ns step read -3.5 mV there, and the bench now runs with a
tighter charge tolerance (design notes, 4.3).

The margins of the self-test's steps over the decision_margin samples are
given below. A good part fails a step when its margin, less the decision
noise, falls under zero. Taking the margin over the samples as normal and
adding the decision noise (0.85 mV rms for a threshold step, 1.2 mV for a
ratio step) gives the false-reject estimates after the table, which are
estimates from the mean and sigma and not counts.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (40 samples)
     - ss_cold (40 samples)
     - ff_hot (100 samples)

   * - High-gain step, code 1 (mV)
     - 147.76 to 156.95
     - 156.65 to 167.27
     - 135.16 to 143.82
   * - Low-gain step, code 12 (mV)
     - 160.87 to 170.96
     - 172.61 to 183.91
     - 146.60 to 156.60
   * - Gain ratio per unit of current (dB)
     - 20.50 to 21.12 (sigma 0.144)
     - 20.39 to 21.04 (sigma 0.150)
     - 20.53 to 21.20 (sigma 0.139)
   * - Lower edge, 20/23 (dB)
     - 20.34 to 20.70 (sigma 0.083)
     - 20.27 to 20.64 (sigma 0.084)
     - 20.22 to 20.83 (sigma 0.120)
   * - Upper edge, 22/23 (dB)
     - 21.11 to 21.44 (sigma 0.075)
     - 20.98 to 21.32 (sigma 0.079)
     - 20.99 to 21.55 (sigma 0.110)
   * - Least margin of the four threshold steps (mV)
     - 35.29 least, 39.47 mean, 2.35 sigma
     - 35.93 least, 41.80 mean, 3.43 sigma
     - 20.90 least, 26.79 mean, 2.08 sigma
   * - Margin, ratio step at 20/23 (mV)
     - 1.47 least, 6.22 mean, 2.46 sigma
     - 0.66 least, 6.84 mean, 2.66 sigma
     - -0.82 least, 6.77 mean, 2.73 sigma
   * - Margin, ratio step at 22/23 (mV)
     - 2.98 least, 6.86 mean, 2.50 sigma
     - 1.36 least, 6.30 mean, 2.66 sigma
     - -1.20 least, 5.41 mean, 2.80 sigma

Taking each margin over the samples as normal and adding the decision
noise gives the share of good parts that fail a step: 1.2% and 0.7% at tt
for the steps at 20/23 and 22/23, 1.0% and 1.5% at ss_cold, and 1.2% and
3.8% at ff_hot, about 2%, 2.5% and 5% in all, and none worth naming for the
threshold steps. These are estimates from the mean and sigma, not counts.
Three of the 100 samples at ff_hot fail a ratio step outright: sample 56,
a part whose gain ratio of 20.61 dB maps to about 19.9 dB at 2.6 MHz, at
20/23, and samples 75 and 96, whose ratios of 21.12 and 21.14 dB map to
about 20.4 dB, at 22/23, where the comparator's ratio-mode offset put the
upper edge at 21.05 and 21.06 dB.

Samples 1 to 20 at tt, paired between the ac run and the sign-off run's
decision_margin bench, split the spread of the ratio margin. The part's
own gain step at 2.6 MHz spreads 0.092 dB sigma. Its gain ratio per unit
of current spreads 0.136 dB, and the difference of the two, 0.080 dB
sigma, is mostly the injector's ratio of code 1 to code 12, which the
self-test reads as gain. The lower edge spreads 0.099 dB, the comparator's
ratio-mode offset and scale. The test's own spread is thus about 0.13 dB
sigma, more than the part's 0.09 dB, and the two make the ratio margin's
0.16 dB (about 2.5 mV). Edges placed so that the window stays on the
specification at every corner leave that spread too little room (design
notes, 4.7).

5. Defect coverage
==================

``make coverage`` plants each defect of tests/defects/ in a copy of the
channel, in the schematic and, where the block is drawn, in its layout
script, and runs the whole self-test with the co-simulated sequencer at
tt, ss_cold and ff_hot without mismatch. A defect that moves a binding row
out of its limit makes a bad part, and the self-test must report fail. These
defects are the faults of coverage/cmut_rx_coverage.toml. A defect that
leaves every binding row within its limit makes a good part, and the
self-test must report pass. The Makefile lists these defects, and each runs
coverage/cmut_rx_pass.toml in its own patched copy under build/coverage.
A bad part that passes is an escape and a good part that fails is a false
reject. Both are recorded and the run goes on, while a run that cannot be
read or does not finish stops it. The status word is given in decimal, and
a good part reports 1021.

The binding rows of the ac, noise and thd benches are given below for each
defect. They come from ``signoff sim signoff/cmut_rx.toml`` with the benches
ac, noise and thd at the three corners and ``--samples 0``, on a patched
copy of this revision for each defect, with the core and the bank extracted
(capacitance) and the other blocks on the schematic. Each cell gives tt,
ss_cold and ff_hot in turn. An unpatched copy run the same way gives the
sign-off figures of the README (section 3).

.. list-table::
   :header-rows: 1

   * - Defect
     - Zt at 2.6 MHz (dBOhm)
     - Flatness (dB)
     - Gain step (dB)
     - Noise (nArms)
     - THD (dB)
   * - Seven of 22 R_H units shorted
     - 100.08, 100.71, 99.27
     - 0.64, 0.71, 0.59
     - 17.58, 17.49, 17.63
     - 0.95, 0.83, 1.10
     - -66.4, -70.6, -62.8
   * - Nine of 22 R_H units shorted
     - 98.92, 99.57, 98.10
     - 0.48, 0.53, 0.44
     - 16.60, 16.52, 16.64
     - 0.98, 0.86, 1.14
     - -67.1, -71.3, -63.4
   * - Low-gain leg at 3 units
     - 103.02, 103.62, 102.25
     - 1.28, 1.41, 1.20
     - 17.74, 17.62, 17.81
     - 0.88, 0.77, 1.02
     - -56.0, -59.4, -52.5
   * - One of five low-gain units open
     - 103.00, 103.60, 102.23
     - 1.32, 1.45, 1.22
     - 19.96, 19.83, 20.04
     - 0.88, 0.77, 1.02
     - -64.3, -68.4, -60.8
   * - Low-gain gate never closing
     - 103.00, 103.60, 102.23
     - 1.32, 1.45, 1.22
     - 0.00, 0.00, 0.00
     - 0.88, 0.77, 1.02
     - -8.5, -8.4, -8.8
   * - Injector bit 0 dead
     - 103.00, 103.60, 102.23
     - 1.32, 1.45, 1.22
     - 20.14, 20.01, 20.22
     - 0.88, 0.77, 1.02
     - -65.0, -69.1, -61.5
   * - Four of 16 core fingers open
     - 103.14, 103.75, 102.34
     - 1.09, 1.19, 1.03
     - 20.31, 20.20, 20.38
     - 0.91, 0.79, 1.05
     - -66.3, -69.2, -61.7
   * - Rail damper's shunt dead
     - 103.08, 103.71, 102.28
     - 1.21, 1.29, 1.17
     - 20.29, 20.18, 20.36
     - 0.79, 0.69, 0.90
     - -64.3, -67.0, -59.9

Two defects move rows that these benches do not hold. With bit 0 of the
injector dead, the injector bench reports an error of 99.996 to 99.999%
over its row's 20 mismatch samples at each corner, which ``--samples 0``
would leave out. With the damper's shunt dead, the damper loop's gain never
crosses one, so the regulator_loop bench gives no phase margin and no rail
impedance at any corner, and VDD reaches OUT at -21.6, -10.3 and -23.8 dB
in the supply_rejection bench. Runs of the supply, tia_loop, regulator_loop
and startup benches made like those of the table keep every other defect
within those rows' limits, the least margin being the regulator's 45.0
degrees at ff_hot with four core fingers open, at the damper loop's
crossing near 40 MHz.

The table below gives the rows each defect moves out of its limit, what
the self-test must report, and the report of ``make coverage`` on this
revision (09:40 to 10:14, beside ``make datasheet`` for its first 13
minutes). The faults' run ends SIGNOFF FAIL, because the dead damper is a
fault that the self-test misses, as expected below, and make ends without
error. The clean copy passes at all three corners (1021). The status word
is given in decimal in parentheses.

.. list-table::
   :header-rows: 1

   * - Defect
     - Rows out of limit
     - Self-test must
     - tt
     - ss_cold
     - ff_hot
   * - Seven of 22 R_H units shorted
     - transimpedance at ff_hot, gain step at all three
     - fail
     - caught (237)
     - caught (237)
     - caught (237)
   * - Nine of 22 R_H units shorted
     - transimpedance and gain step at all three
     - fail
     - caught (237)
     - caught (237)
     - caught (237)
   * - Low-gain leg at 3 units
     - gain step at all three
     - fail
     - caught (493)
     - caught (461)
     - caught (493)
   * - One of five low-gain units open
     - none
     - pass
     - passed (1021)
     - passed (1021)
     - passed (1021)
   * - Low-gain gate never closing
     - gain step and THD at all three
     - fail
     - caught (421)
     - caught (437)
     - caught (421)
   * - Injector bit 0 dead
     - injector accuracy at all three
     - fail
     - caught (237)
     - caught (237)
     - caught (237)
   * - Four of 16 core fingers open
     - none
     - pass
     - passed (1021)
     - passed (1021)
     - passed (1021)
   * - Rail damper's shunt dead
     - regulator stability (not measurable) and VDD to OUT at all three
     - fail
     - escape (1021)
     - escape (1021)
     - escape (1021)

With seven or nine R_H units shorted, the high-gain step against VTH_A and
the ratio step at 20/23 fail, steps 1 and 5 of the status word 237. One open
unit of the low-gain leg lowers the gain ratio by about 0.17 dB, which
leaves it inside the ratio steps' edges, so the part is good and passes.
With the low-gain leg at three units, step 5 fails at every corner (493);
at ss_cold the low-gain step also passes over VTH_B, so step 4 fails too
(461). On an earlier revision, with VTH_B 205 mV below VTREF, step 4 also
failed at tt. With the low-gain gate never closing, steps 3 and 6 fail at
every corner, and step 5 fails as well at tt and ff_hot (421).

The dead damper is expected to be an escape. It softens the rail in the
signal band without moving the settled step that the self-test compares,
so it stays a fault of the coverage configuration and is recorded as
missed if the self-test passes it. Catching it would need a second strobe
early in the STEER-high phase, where the step's rise is set by the loop,
and that strobe is not built. Four open core fingers lower the supply
current and barely move any row, so a part with them is good and the
self-test must pass it.
