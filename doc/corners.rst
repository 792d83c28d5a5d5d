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

The run on this revision took 30 minutes on 8 cores, shared with the
mismatch run, and gave the figures below. It ends SIGNOFF PASS. The
comparator offset bench runs there without mismatch.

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
     - 0.805
     - 0.972
     - 1.014
     - 0.751
     - 0.984
   * - Gain step (dB)
     - 19 to 21
     - 20.35
     - 19.68
     - 20.17
     - 19.94
     - 19.88
   * - THD, low gain (dB)
     - at most -40
     - -72.9
     - -49.7
     - -58.8
     - -61.1
     - -59.1
   * - Injector error, no mismatch (%)
     - at most 10
     - 1.55
     - 0.77
     - 0.77
     - 0.07
     - 0.76
   * - VDD to OUT (dB)
     - at most -30
     - -35.4
     - -40.7
     - -42.6
     - -42.3
     - -39.0
   * - VREG impedance (Ohm)
     - at most 130
     - 55
     - 73
     - 73
     - 47
     - 76
   * - TIA phase margin (deg)
     - at least 45
     - 65.4
     - 68.8
     - 67.7
     - 68.0
     - 66.8
   * - Regulator phase margin (deg)
     - at least 45
     - 51.6
     - 51.6
     - 51.2
     - 48.0
     - 54.0
   * - Settling (us)
     - at most 20
     - 5.15
     - 3.31
     - 2.91
     - 2.89
     - 3.65
   * - Strobe order (ns)
     - at least 10
     - 24.1
     - 23.8
     - 17.5
     - 38.0
     - 28.5
   * - VNW move in test mode (mV)
     - at most 5
     - 0.014
     - 0.139
     - 0.113
     - 0.064
     - 0.045
   * - Comparator offset, no mismatch (mV)
     - at most 12
     - 3.47
     - 5.34
     - 7.22
     - 3.09
     - 3.09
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
-49.7 dB. At ss_low_cold the resistors are low and the transimpedance is
the least of all crossings, and the CODE_HIGH = 2 step still fails the
upper threshold now that VTH_B sits 205 mV below VTREF, so the check that
stood open there is met.

4. Mismatch
===========

``make mismatch`` runs the benches below with fixed-seed mismatch samples,
with the core and bank extracted. The run on this revision took 77
minutes on 8 cores, the first half of it shared with the crossings run, and
gave the results below. Each sample's seed is its number, so sample 35 is
the same draw at every corner. Make ends with an error because the
decision_margin runs miss the ratio rows' bounds in some samples.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Samples
     - Result
   * - decision_margin
     - ff_hot
     - 100
     - threshold steps 17.9 mV least (sample 57); ratio step at code 10
       under 9 mV in 7 samples, failed in samples 35 and 54; ratio step at
       code 12 3.96 mV least (sample 38)
   * - decision_margin
     - tt
     - 40
     - threshold steps 31.5 mV least; ratio step at code 10 failed in
       sample 35, 10.3 mV least of the rest; ratio step at code 12 6.7 mV
       least
   * - decision_margin
     - ss_cold
     - 40
     - threshold steps 22.8 mV least; ratio step at code 10 4.7 mV least
       (sample 35), under 9 mV in 2 samples; ratio step at code 12 6.9 mV
       least
   * - comparator_offset
     - tt
     - 40
     - threshold mode -3.1 to 2.3 mV (sigma 1.41), ratio mode 1.8 to 7.6 mV
       (sigma 1.42), worst 7.6 mV
   * - comparator_offset
     - ss_cold
     - 40
     - threshold mode -3.7 to 1.0 mV (sigma 1.36), ratio mode -2.0 to
       3.5 mV (sigma 1.42), worst 3.7 mV
   * - comparator_offset
     - ff_hot
     - 40
     - threshold mode -3.5 to 3.3 mV (sigma 1.70), ratio mode 0.1 to 7.6 mV
       (sigma 1.90), worst 7.6 mV
   * - selftest
     - tt
     - 10
     - pass in 10 of 10, status word 1021
   * - selftest
     - ss_cold
     - 10
     - pass in 10 of 10, status word 1021
   * - selftest
     - ff_hot
     - 10
     - pass in 10 of 10, status word 1021
   * - ac
     - tt
     - 20
     - Zt 102.95 to 103.04 dBOhm, gain step 20.01 to 20.35 dB, flatness
       1.30 to 1.33 dB
   * - supply
     - tt
     - 20
     - 0.214 to 0.265 mA (sigma 14.1 uA)

The threshold steps keep 17.9 mV or more in all 180 samples, and the
comparator's offset stays within 7.6 mV in all 120. The ratio step at
code 10 is the weak point. Its failing samples are good parts whose single
injector unit of CODE_HIGH = 1 is weak against the ten units of the
low-gain step: sample 35 has a DC gain ratio of 20.40 dB at ff_hot, a step
of about 19.7 dB at 2.6 MHz, inside the specification's window, and the
ratio mode's own offset of about 4 mV at ff_hot then tips the decision. The
self-test would reject such parts, about 2% at ff_hot by this run. The row
stands open in signoff/pending (design notes, 4.5).

5. Defect coverage
==================

``make coverage`` runs coverage/cmut_rx_coverage.toml, which plants each
defect of tests/defects/ in a copy of the channel (schematic and layout
script alike where the block is drawn) and runs the whole self-test with
the co-simulated sequencer at tt, ss_cold and ff_hot, without mismatch. A
defect is caught where the status word reports fail. The run on this
revision took 12 minutes on 8 cores, with ``make datasheet`` running beside
it, and gave the table below. The status word is given in decimal; a good
part reports 1021.

.. list-table::
   :header-rows: 1

   * - Defect
     - What it moves
     - tt
     - ss_cold
     - ff_hot
     - Steps that fail
   * - Seven of 22 R_H units shorted
     - Zt 100.1 dBOhm at tt, 99.3 at ff_hot, step 17.6 dB
     - caught (237)
     - caught (237)
     - caught (237)
     - high gain against VTH_A, ratio at code 10
   * - Low-gain leg at 3 units
     - step 17.7 dB
     - caught (461)
     - caught (461)
     - caught (493)
     - low gain against VTH_B (not at ff_hot), ratio at code 10
   * - Low-gain gate never closing
     - no gain step
     - caught (437)
     - caught (437)
     - caught (437)
     - low gain against VTH_A, ratio at code 12
   * - Injector bit 0 dead
     - code 1 injects nothing
     - caught (237)
     - caught (237)
     - caught (237)
     - high gain against VTH_A, ratio at code 10
   * - Four of 16 core fingers open
     - A down by a quarter, Zt +0.1 dB, noise 0.90 nArms at tt
     - missed (1021)
     - missed (1021)
     - missed (1021)
     - none
   * - Rail damper's shunt dead
     - VREG impedance 674 Ohm at tt, noise falls to 0.79 nArms
     - missed (1021)
     - missed (1021)
     - missed (1021)
     - none

The self-test compares settled steps, the injected current times the DC
transimpedance. Four open fingers lower the loop gain but leave that
product within 0.1 dB, and a dead damper softens the rail in the signal
band without moving the DC step, so neither is seen. Both would need a
second strobe early in the STEER-high phase, where the step's rise is set
by the loop, which is not built. The two misses stay in this table as the
test's coverage. With the gate never closing, code 12 at high gain drives
OUT into its rail. The (low gain, VTH_A) step then fails rather than the
(low gain, VTH_B) step, and the ratio step at code 12 fails too.
