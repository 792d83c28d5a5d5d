<!--
  ------------------------------------------------------------------
  README.md: cmut_rx receive preamplifier IP on SKY130
  ------------------------------------------------------------------
-->

# cmut_rx

cmut_rx is a receive preamplifier IP for one CMUT element of an ultrasound
needle-guidance chip, on SKY130 (sky130A). A CMOS inverter with resistive
shunt feedback turns the element's current into a voltage for the next
stage, with at least 100 dBOhm at 2.6 MHz and a second setting 20 dB lower.
The inverter runs from a replica-biased rail, so it draws sixteen times the
current of one replica finger, and a rail damper holds that rail still in
the signal band so that both the nfet and the pfet of the inverter add
their transconductance. A current injector, a StrongARM comparator and a
SystemVerilog sequencer form a production self-test that reports pass or
fail on a serial pin.

## 1. Block diagram

The signal and control paths are shown below.

```
 IREF ─► replica_regulator ── VREG (20 pF, rail damper) ──┬───────────────┐
 RX_EN ─┘    │ bias for the self-test                      │               │
             ▼                                             ▼               ▼
 STEER, CODE ─► test_injector ─► IN ────────────► tia_core ───► OUT ─► next stage
 TEST_EN          (or DUMP)      ▲   CMUT element            │     250 kOhm || 150 fF
                                 └──── feedback_bank ◄────────┤
                                         ▲ GAIN_HI            ▼
 VTH_A, VTH_B, VTREF, THSEL, RATIO, CAPTURE, STEER ───► comparator ─► DECISION
                                                                          │
 RST_N, POR_N, START, CODE_HIGH, CODE_LOW ─► sequencer ◄───────────────────┘
                 ─► GAIN_HI, TEST_EN, CODE, THSEL, RATIO, CAPTURE, SDO, DONE
```

The blocks are listed in the table below.

| Block | File | Function |
|---|---|---|
| tia_core | circuits/tia_core.spice | 16 inverter fingers of nfet_01v8_lvt and pfet_01v8_lvt on VREG, 10 uA a finger |
| feedback_bank | circuits/feedback_bank.spice | 22 res_high_po units for R_H (156 kOhm) and a low-gain leg behind a transmission gate at IN |
| replica_regulator | circuits/replica_regulator.spice | Replica finger, filtered reference, five-transistor OTA, pfet pass device, 20 pF, rail damper, start-up window, self-test bias |
| test_injector | circuits/test_injector.spice | Fifteen cascoded 1.0 uA pfet units in four bits, steered into IN or DUMP |
| comparator | circuits/comparator.spice | Double-sampling front end with a held reference plate, auto-zeroed preamplifier, StrongARM latch, NOR SR latch |
| cmut_rx | circuits/cmut_rx.spice | Top level with estimated wire loads between blocks |
| sequencer | rtl/sequencer.sv | Six-step self-test (four threshold steps, two gain-ratio steps), decision counts and status word, co-simulated through d_cosim and Verilator |

## 2. Ports

The ports of cmut_rx are listed below. Digital inputs swing from 0 to VDD.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IN | analog in | CMUT element, rests near 0.55 V at tt |
| OUT | analog out | To the next stage |
| IREF | analog in | 10 uA reference current into the block |
| RX_EN | digital in | 1 enables the channel, 0 powers it down |
| GAIN_HI | digital in | 1 selects the high-gain setting |
| TEST_EN | digital in | 1 enables the injector and the comparator, and connects OUT to the comparator |
| CODE3 to CODE0 | digital in | Injector code, 1.0 uA a step |
| STEER | digital in | 2.6 MHz clock, high injects into IN. OUT at rest is sampled at its rise and the comparator decides at its fall |
| THSEL | digital in | 0 selects VTH_A, 1 selects VTH_B |
| RATIO | digital in | 1 compares OUT's step with the held step instead of a threshold |
| CAPTURE | digital in | With RATIO, 1 makes the comparator track OUT's step and hold it at STEER's fall |
| VTH_A, VTH_B, VTREF | analog in | Self-test thresholds and their reference |
| DECISION | digital out | Comparator decision, held by the SR latch |

The sequencer beside cmut_rx takes RST_N from RX_EN and POR_N from the
chip's power-good signal, and holds reset while either is low.

## 3. Results

tia_core and feedback_bank are drawn (layout/tia_core.tcl and
layout/feedback_bank.tcl) and every row below comes from their extracted
netlists (capacitance), with the other blocks and the wires between blocks
on the schematic, in the run `signoff run signoff/cmut_rx.toml` made on
this revision (`make test` runs it). The injector and decision-margin rows
are the worst of 20 mismatch samples at each corner.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Transimpedance at 2.6 MHz, high gain (dBOhm) | at least 100 | 103.00 | 103.60 | 102.23 |
| Flatness, 1.3 to 3.9 MHz (dB) | at most 3 | 1.32 | 1.45 | 1.22 |
| Gain step at 2.6 MHz (dB) | 19 to 21 | 20.14 | 20.01 | 20.22 |
| Input-referred noise, 1.3 to 3.9 MHz (nArms) | at most 1.2 (0.9 stretch) | 0.88 | 0.77 | 1.02 |
| THD at low gain, 30 uApp (dB) | at most -40 | -65.0 | -69.1 | -61.5 |
| Injected current error (%) | at most 10 | 4.7 | 6.3 | 3.8 |
| Supply current, high gain, test off (mA) | at most 0.55 (0.22 stretch) | 0.251 | | |
| Whole channel in transient, Zt (dBOhm) | at least 100 | 103.00 | | |
| Self-test reports pass | 1 | 1 | 1 | 1 |
| Self-test reports fail for CODE_HIGH = 0 | 1 | 1 | 1 | 1 |
| TIA phase margin, worst gain (deg) | at least 45 | 66.5 | 66.4 | 67.4 |
| Regulator phase margin, worst loop and crossing (deg) | at least 45 | 49.5 | 51.3 | 48.3 |
| Settling, VREG within 1% of its final level, after a 1 us supply ramp or RX_EN's rise (us) | at most 20 | 3.0 | 6.3 | 2.5 |
| Upper-threshold step fails for CODE_HIGH = 2 (project row) | 1 | 1 | 1 | 1 |
| VREG impedance, 1.3 to 3.9 MHz (Ohm, project row) | at most 130 | 58 | 51 | 68 |
| VDD to OUT, 1.3 to 3.9 MHz (dB, project row) | at most -30 | -42.6 | -34.0 | -43.5 |
| Injector release after the decision (ns, project row) | at least 10 | 28.3 | 37.0 | 20.8 |
| VNW move from receive to test mode (mV, project row) | at most 5 | 0.014 | 0.022 | 0.21 |
| Comparator offset alone, threshold mode with VTH_A (THSEL 0) and each counted ratio position (mV, project row) | at most 8 | 3.1 | 4.6 | 4.2 |
| Least decision margin, four threshold steps (mV, project row) | at least 5 | 35.3 | 35.9 | 23.4 |
| Ratio step against 20/23 of the held step, margin (mV, project row) | at least 5 | 2.13 | 1.13 | 3.11 |
| Ratio step against 22/23 of the held step, margin (mV, project row) | at least 5 | 2.98 | 2.96 | 0.75 |
| Model against transistors, Zt at 2.6 MHz (dB) | at most 0.5 | 0.0015 | 0.0015 | 0.0015 |
| Model's own gain step at 2.6 MHz (dB, project row) | 19 to 21 | 20.14 | 20.01 | 20.23 |
| Failed checks of the sequencer bench around the model | 0 | 0 | | |
| Sequencer outputs unknown after reset in Icarus | 0 | 0 | | |
| Routing violations of the sequencer | 0 | 0 | | |
| Worst setup slack, slow and fast corners, 5% derate (ns) | at least 0 | 11.97 | | |
| Worst hold slack, slow and fast corners, 5% derate (ns) | at least 0 | 0.113 | | |

The comparator offset, decision-margin and ratio rows are the worst of 20
fixed-seed mismatch samples at each corner, like the injector row. The
ratio rows are measured from each ratio step's own flip, over the eight
counted cycles of the sequence. Both stand open in signoff/pending: the
ratio step against 20/23 of the held step leaves under 5 mV at ss_cold
even without mismatch (4.6 mV), and the one against 22/23 leaves 5.6 mV at
ff_hot, which mismatch samples fall under. The window is placed so that,
mapped to 2.6 MHz, it stays inside the specification's 19 to 21 dB at every
corner and crossing. The margins then spread about 2.5 mV sigma, from the
part's own gain-step spread (0.09 dB) and the test's own spread (about
0.13 dB, the injector's ratio of code 1 to code 12 and the comparator's
ratio-mode offset), and reach past the edges, so the self-test rejects some
good parts: about 2% at tt, 2.5% at ss_cold and 5% at ff_hot by a normal fit
of the margins of `make mismatch`, in which 3 of 100 good parts at ff_hot
fail a ratio step (Corners and extraction, 4).

The regulator row is the least margin at any unity crossing of the OTA
loop and of the rail damper's loop, each probed with the other running,
and of the two probed together. It is set by the damper loop's crossing
near 40 MHz. Where the OTA loop hands the rail to the damper, near 60 kHz,
it keeps 60.4, 62.0 and 61.7 degrees at tt, ss_cold and ff_hot, and the
rail at the core peaks below the band at 385, 333 and 426 Ohm near 85 kHz,
a figure that the bench records and no row holds (design notes, 2.9).

Both stretch goals are missed. The rail damper draws about 55 uA, and the
core's 160 uA sets both the supply current and the noise, so the two goals
pull against each other (design notes, 2.7). The drawn blocks pass their
own sign-off, `signoff/tia_core.toml` (open-loop gain A of at least 30) and
`signoff/feedback_bank.toml` (the bank's resistance ratio), with DRC, LVS
and extraction. Corners and extraction compares the extracted and schematic
figures and gives the crossings, mismatch and coverage runs.

Each sign-off run also plants the faults below in a copy of the project
and requires the named row to fail. The patches are in tests/faults/.

| Fault | Slip | Caught by |
|---|---|---|
| fault_circuit | Injector bit-0 gates wired to CODE1 | injector_accuracy |
| fault_circuit_model | Low-gain leg with one unit where five in parallel belong, schematic and layout | model_gain_step, the model's own step |
| fault_layout | One R_H unit left out of the drawn string | bank_ratio (signoff/feedback_bank.toml) |
| fault_logic | Decision count starts a cycle late, 7 of 8 decisions counted | sequencer_bench |

The self-test levels are given below. The thresholds are set below VTREF
(0.45 V at the bench) and the codes count 1.0 uA steps.

| Level | Value |
|---|---|
| VTH_A | VTREF - 115 mV |
| VTH_B | VTREF - 220 mV |
| CODE_HIGH (high gain) | 1 |
| CODE_LOW (low gain) | 12 |
| Ratio steps | low-gain step held at code 12, CODE_HIGH compared with 20/23 (THSEL 0) and 22/23 (THSEL 1) of it |

The comparator samples OUT's step and cancels its own offset, 1.1 to 1.7 mV
sigma over the corners in the threshold mode with VTH_A. A part fails step 1 at every
corner when its high-gain transimpedance lies under 100.0 dBOhm. The ratio
steps fail a part whose ratio of settled transimpedances, per unit of
current, lies outside about 20.5 to 21.3 dB (the edges as measured, with
the comparator's ratio-mode offset), which maps to windows within 19.5 to 20.8 dB at
2.6 MHz over the corners and crossings (design notes, 4.7). At
ss_low_cold the upper edge maps to 20.8 dB, only 0.2 dB under the
specification's 21 dB, less than three sigma of the test's spread. The
ratio check sees settled steps, so a defect that slows only the high gain's
loop is not seen. `make coverage` plants eight defects and records whether
the self-test fails each one that moves a binding row and passes each one
that does not (Corners and extraction, 5).

The logic rows have no process corner. The sequencer bench and the reset
test are logic simulations, and the flow times the sequencer at its own
slow and fast Liberty corners. The model rows come from the model bench,
which fits the real-number model at each corner to ac and noise runs of
the extracted channel and simulates it in Verilator. The datasheet in
doc/ gives the figures as minimum, typical and maximum, with
the main curves and layouts.

## 4. Use

Two commands set up and run everything on a fresh machine with the tools
below on the path. The first builds the co-simulation library and runs the
whole channel at tt, and the second runs the sign-off, prints the open items
and runs the project's own tests.

```
make sim
make test
```

The project needs ngspice with XSPICE and `vlnggen`, Verilator, Icarus
Verilog, Yosys, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`,
Magic, netgen, KLayout, Python 3 with NumPy and pytest (installed by
`make deps` when missing), the SKY130 PDK in `$PDK_ROOT`, and `signoff`,
the sign-off command that judges every row of the specification. A run ends with one line, and only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in signoff/pending, which `make test` prints.

Longer runs stay outside CI. `make crossings` runs the channel at the
five crossings of Corners and extraction, 3. `make mismatch` runs the decision-margin
bench with 100 samples at ff_hot, where its margins are least, and 40 at
tt and ss_cold, the comparator offset bench
with 40 at each corner, the self-test with 5 at each corner and the ac and
supply benches with 20 at tt. `make coverage` plants the
defects of tests/defects/ in copies of the channel and records the
self-test's report on each, which must be fail for a defect that moves a
binding row and pass for one that does not. `make model-sweeps` compares the model with the transistors
from 100 kHz to 20 MHz at every corner and integrates a long seeded noise
record of the model. `make datasheet` makes the runs behind the
datasheet's curves and draws doc/figures (it installs matplotlib when
missing).

## 5. Repository

| Folder | Contents |
|---|---|
| circuits/ | Hand-written SPICE subcircuits, one block a file |
| benches/ | ngspice decks and the measurement script for their waveforms |
| rtl/ | Sequencer and its co-simulation top |
| model/ | Real-number model of the channel, its fit and the model bench |
| tb/ | Sequencer bench around the model (Verilator) and reset test (Icarus) |
| flow/ | OpenROAD flow set-up, constraints and report script of the sequencer |
| layout/ | Magic Tcl scripts that draw tia_core and feedback_bank |
| signoff/ | Sign-off configurations, the copy of the locked limits and the pending list |
| crossings/ | Configuration of the crossings run outside CI (`make crossings`) |
| coverage/ | Configurations and results script of the defect coverage run outside CI (`make coverage`) |
| doc/ | Datasheet and its figures, design review, design notes, corners and extraction |
| tests/ | Tests of the project's own measurements, planted faults in tests/faults/ and coverage defects in tests/defects/ |
