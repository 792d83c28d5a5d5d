<!--
  ------------------------------------------------------------------
  datasheet.md: cmut_rx receive preamplifier datasheet
  ------------------------------------------------------------------
-->

# cmut_rx receive preamplifier, SKY130

## 1. Description

cmut_rx amplifies the current of one CMUT element of an ultrasound
needle-guidance chip and hands the next stage a voltage of at least
100 dBOhm times that current from 1.3 to 3.9 MHz. A second gain setting,
20 dB lower, takes the strong echoes near the probe. The amplifier is a CMOS
inverter with resistive shunt feedback, so both of its transistors add
transconductance for the same current, and its loop has two poles. The
inverter runs from a rail that a replica inverter and an OTA hold at the
level that makes the core draw 160 uA.

A production self-test is built in. A 4-bit current injector steps the
input by a known current, an offset-cancelled comparator measures the
output step against two thresholds or against a held step, and a sequencer
runs both gains against both thresholds, checks the gain step by ratio and
reports pass or fail on one serial pin.

## 2. Features

- Transimpedance of 103.0 dBOhm at 2.6 MHz (high gain, tt), 102.2 dBOhm worst corner
- Gain step of 20.1 dB between the settings, 20.0 to 20.2 dB over corners
- Input-referred noise of 0.88 nArms from 1.3 to 3.9 MHz (tt), 1.02 nArms worst corner
- THD of -61 dB or better at 30 uApp, low gain
- 0.25 mA from 1.8 V in receive, RX_EN power-down
- Start-up within 6.3 us after a 1 us supply ramp or RX_EN's rise at every corner
- Self-test with a 1.0 uA-a-step injector, an offset-cancelled comparator (1.1 to 1.7 mV sigma in the threshold mode with VTH_A, 40 samples a corner), six steps including a ratiometric gain-step check, and a 10-bit status word
- Inverter core and feedback bank drawn in Magic and signed off extracted, the sequencer placed and routed on sky130hd
- Real-number SystemVerilog model of the channel fitted at each corner

## 3. Block diagram

The signal path runs from IN through the inverter core to OUT, with the
feedback bank between them. The blocks are shown below.

```
 IREF ─► replica_regulator ── VREG (20 pF, rail damper) ──┬───────────────┐
 RX_EN ─┘    │ bias for the self-test                      │               │
             ▼                                             ▼               ▼
 STEER, CODE ─► test_injector ─► IN ────────────► tia_core ───► OUT ─► next stage
 TEST_EN          (or DUMP)      ▲   CMUT element            │
                                 └──── feedback_bank ◄────────┤
                                         ▲ GAIN_HI            ▼
 VTH_A, VTH_B, VTREF, THSEL, STEER ────────────────────► comparator ─► DECISION
                                                                          │
 RST_N, POR_N, START, CODE_HIGH, CODE_LOW ─► sequencer ◄───────────────────┘
                                 ─► GAIN_HI, TEST_EN, CODE, THSEL, SDO, DONE
```

## 4. Ports

The analog channel's ports are listed below. Digital inputs swing from 0 to
VDD and are driven by standard cells of the sky130_fd_sc_hd library.

| Port | Direction | Level | Description |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | Supply and ground |
| IN | analog in | rests at 0.48 to 0.60 V | CMUT element, AC-coupled through its own capacitance |
| OUT | analog out | rests at 0.48 to 0.60 V | To the next stage, 250 kOhm in parallel with 150 fF |
| IREF | analog in | 10 uA | Reference current into the block |
| RX_EN | digital in | | 1 enables the channel, 0 powers it down |
| GAIN_HI | digital in | | 1 selects high gain |
| TEST_EN | digital in | | 1 enables the injector and the comparator, and connects OUT to the comparator |
| CODE3 to CODE0 | digital in | | Injector code, 1.0 uA a step |
| STEER | digital in | 2.6 MHz | Injects while high. OUT at rest is sampled at its rise and the comparator decides at its fall |
| THSEL | digital in | | 0 selects VTH_A, 1 selects VTH_B |
| RATIO | digital in | | 1 compares OUT's step with the held step instead of a threshold |
| CAPTURE | digital in | | With RATIO, 1 makes the comparator track OUT's step and hold it at STEER's fall |
| VTREF | analog in | 0.45 V | Reference of the thresholds |
| VTH_A | analog in | VTREF - 115 mV | Lower bound of a good step |
| VTH_B | analog in | VTREF - 220 mV | Upper bound of a good step |
| DECISION | digital out | | 1 when the output step exceeds VTREF minus the selected threshold, or the held step |

The sequencer sits beside the channel and drives its control inputs. Its
ports are listed below.

| Port | Direction | Description |
|---|---|---|
| STEER | in | Clock, 2.6 MHz |
| RST_N | in | Asynchronous reset, active low, from RX_EN |
| POR_N | in | Power-good of the chip, active low, joined to RST_N |
| START | in | A rising edge starts a self-test |
| DECISION | in | From the comparator |
| CODE_HIGH[3:0], CODE_LOW[3:0] | in | Injector codes for the high and low gain, held during a test |
| GAIN_HI, TEST_EN, CODE[3:0], THSEL, RATIO | out | To the channel, changing after STEER's rise |
| CAPTURE | out | To the channel, changing after STEER's fall, within 15 ns |
| SDO | out | Status word, serial, MSB first |
| DONE | out | High while the status word is shifted out |

## 5. Operating conditions

The channel is specified and signed off under the conditions below.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage VDD | 1.62 | 1.80 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| Reference current IREF | | 10 | | uA |
| CMUT element | | 5 pF in parallel with 1 MOhm | | |
| Element bias VCMUT (bench side) | | 0.545 | | V |
| Load on OUT | | 250 kOhm in parallel with 150 fF | | |
| Input current, low gain | | | 30 | uApp |
| STEER frequency | | 2.6 | | MHz |

## 6. Electrical characteristics

Each figure below comes from a run on this revision. The view is
"extracted" where tia_core and feedback_bank are simulated from their
extracted layouts (capacitance) with the other blocks on their schematics,
and "model" where it comes from the fitted real-number model. Minimum and
maximum are taken over the corners tt (1.80 V, 27 C), ss_cold (1.62 V,
-20 C, resistors and capacitors high) and ff_hot (1.98 V, 85 C, low), and
over mismatch samples where the run column says so. The runs are
`signoff run signoff/cmut_rx.toml` (S), `make mismatch` (M) and
`make datasheet` (D).

| Parameter | Conditions | Min | Typ | Max | Unit | Run, view |
|---|---|---|---|---|---|---|
| Transimpedance, high gain | 2.6 MHz | 102.23 | 103.01 | 103.60 | dBOhm | S, extracted |
| Transimpedance, high gain, mismatch | 2.6 MHz, tt, 20 samples | 102.95 | | 103.04 | dBOhm | M, extracted |
| Transimpedance, low gain | 2.6 MHz | 82.00 | 82.87 | 83.59 | dBOhm | S (model bench), extracted |
| Flatness, high gain | 1.3 to 3.9 MHz | 1.22 | 1.32 | 1.45 | dB | S, extracted |
| Gain step | 2.6 MHz | 20.02 | 20.14 | 20.23 | dB | S, extracted |
| Gain step, mismatch | 2.6 MHz, tt, 20 samples | 20.01 | | 20.35 | dB | M, extracted |
| Input-referred noise | 1.3 to 3.9 MHz, high gain, .noise | 0.766 | 0.878 | 1.022 | nArms | S, extracted |
| Input-referred noise density | white level of the fit, high gain | 0.319 | 0.358 | 0.409 | pA/rtHz | S (model bench), model |
| THD, low gain | 30 uApp at 2.6 MHz | -69.1 | -65.0 | -61.5 | dB | S, extracted |
| Supply current, receive | high gain, test off, tt | | 0.251 | | mA | S, extracted |
| Supply current, receive, mismatch | tt, 20 samples | 0.214 | | 0.265 | mA | M, extracted |
| Supply current, power-down | RX_EN low, IREF still sourced | 10.00 | 10.00 | 10.57 | uA | D, extracted |
| Phase margin, TIA loop | worse gain | 66.4 | 66.5 | 67.4 | deg | S, extracted |
| Phase margin, regulator | worst loop and crossing, each loop probed with the other running | 48.3 | 49.5 | 51.3 | deg | S, extracted |
| Rail impedance at the core | 1.3 to 3.9 MHz | 51 | 58 | 68 | Ohm | S, extracted |
| Rail impedance at the core, peak | 1 kHz to 1 MHz, both loops closed | 333 | 385 | 426 | Ohm | S, extracted |
| VDD to OUT | 1.3 to 3.9 MHz, worse gain | -43.5 | -42.6 | -34.0 | dB | S, extracted |
| Settling | VREG within 1% of its final level, after a 1 us supply ramp or RX_EN's rise | 2.45 | 2.97 | 6.29 | us | S, extracted |
| Injected current error | any code, before trim, 20 samples | | 4.7 | 6.3 | % | S, extracted |
| Comparator offset alone | worst of the threshold mode with VTH_A (THSEL 0) and each counted ratio position, 20 samples | | 3.1 | 4.6 | mV | S, schematic |
| Self-test decision margin | least of four threshold steps, 20 samples | 23.4 | 35.3 | | mV | S, extracted |
| Ratio step margin, 20/23 of the held step | least of 20 samples | 1.13 | 2.13 | | mV | S, extracted |
| Ratio step margin, 22/23 of the held step | least of 20 samples | 0.75 | 2.98 | | mV | S, extracted |
| VNW move in test mode | DC, either sign | | 0.014 | 0.21 | mV | S, extracted |
| Injector release after the decision | after STEER falls | 20.8 | 28.3 | 37.0 | ns | S, extracted |
| Model against transistors | Zt at 2.6 MHz, high gain | | 0.0015 | 0.0015 | dB | S, model |

The power-down current includes the 10 uA of IREF, which the bench keeps
sourcing from VDD, so the channel's own leakage is under 0.6 uA. The rows that the specification sets are met at every
corner, with two exceptions that are goals and not limits. The supply
current is over the 0.22 mA stretch goal and the noise at ff_hot is over the
0.9 nArms stretch goal (section 10).

With VTH_B (THSEL 1) the comparator trips further below the threshold,
beyond the comparator offset row's maximum at ss_cold, and the row does
not bound it.

## 7. Operation

### 7.1 Receive

With RX_EN high and TEST_EN low the channel amplifies the element's current,
and GAIN_HI selects the gain. A current into IN moves OUT down.

### 7.2 Power-down and start-up

RX_EN low turns off the regulator, and VREG falls to within a millivolt of
VSS, so the core draws no current. After RX_EN rises, or after VDD comes up
with RX_EN already high, VREG settles within the times of section 6.
After a slower supply ramp VREG takes longer to settle, because the
start-up window closes before the supply is up. The sequencer must be held
in reset until then. It takes RST_N from RX_EN and POR_N from the chip's
power-good signal, and its outputs take their reset values as soon as
either is low.

### 7.3 Self-test

A self-test starts on a rising edge of START with STEER running, RX_EN high
and the channel settled. A START that is already high when reset ends does
not start one. The sequencer runs the six steps below, each of 12 STEER
cycles. It counts DECISION in cycles 4 to 11 of each step, eight decisions.

| Step | GAIN_HI | CODE | THSEL | RATIO | Passes with |
|---|---|---|---|---|---|
| 1 | 1 | CODE_HIGH | 0 (VTH_A) | 0 | at least 7 ones |
| 2 | 1 | CODE_HIGH | 1 (VTH_B) | 0 | at most 1 one |
| 3 | 0 | CODE_LOW | 0 (VTH_A) | 0 | at least 7 ones |
| 4 | 0 | CODE_LOW | 1 (VTH_B) | 0 | at most 1 one |
| 5 | 0 in cycles 0 to 2, then 1 | 12, then CODE_HIGH | 0 (20/23) | 1 | at least 7 ones |
| 6 | 0 in cycles 0 to 2, then 1 | 12, then CODE_HIGH | 1 (22/23) | 1 | at most 1 one |

While STEER is high the injector steers CODE times 1.0 uA into IN, and OUT
steps down by that current times the transimpedance. The comparator takes
OUT at rest until STEER rises and decides on STEER's fall, so it measures
the step itself and not OUT's level. The injector releases its current
19 ns or more after the decision. The sequencer reads DECISION on the next
rising edge.

In steps 1 to 4 the step is compared with VTREF minus the selected
threshold. DECISION is 1 when the step is the larger. A good part's steps
lie between VTH_A and VTH_B at both gains, so steps 1 to 4 check each
transimpedance against a window.

Steps 5 and 6 check the gain step by ratio, so neither the resistors' sheet
value nor the injector's scale enters. CAPTURE is high from the fall in
cycle 0 to the fall in cycle 2, and the comparator holds the low-gain step
at code 12 of cycle 2. From cycle 3 on the gain is high, and the high-gain
step at CODE_HIGH = 1 must exceed 20/23 of the held step in step 5 and stay
below 22/23 of it in step 6. THSEL selects the scale, which the comparator
sets by parking units of its sampling capacitor. The part passes when its
ratio of the two settled transimpedances, per unit of current, lies
between edges designed at 20.37 and 21.20 dB; as measured, with the
comparator's ratio-mode offset, they lie at about 20.5 and 21.3 dB. The
settled steps follow the gain ratio at low frequency, and the high gain
falls 0.47 to 1.10 dB more than the low gain by 2.6 MHz, depending on the
corner and crossing, so the edges are placed to keep the window mapped
to 2.6 MHz inside the specification's 19 to 21 dB at every corner and
crossing (design notes, 4.7). The capture runs at low gain because the
current that the hold capacitor draws leaves a tail on OUT through R_H,
which at high gain made the held step read 5.7 mV large.

After the sixth step DONE rises for 10 cycles and the status word below is
shifted out on SDO, MSB first, one bit a cycle, changing on STEER's rising
edge. The first step begins two to three cycles after START rises, and DONE
falls 32.3 us (84 cycles) after it. A good part reports 1111111101.

| Bit | 9 | 8 | 7 | 6 | 5 | 4 | 3 | 2 to 0 |
|---|---|---|---|---|---|---|---|---|
| Content | pass | step 1 | step 2 | step 3 | step 4 | step 5 | step 6 | frame 101 |

## 8. Typical characteristics

The figures of this section and of section 9 are drawn by doc/plots.py from
the runs of `make datasheet` on this revision (09:40 to 09:53, beside a
`make coverage` run). The THD sweep goes past the specified input: at
ff_hot its 30 uA peak point (60 uApp, twice the specified 30 uApp) reads
-39.1 dB.

The transimpedance at both gains, from the extracted channel's ac runs and
from a tone sweep of the fitted model at each corner (`make datasheet`,
which runs `model/sweeps.py`), is shown below. The grey band is 1.3 to
3.9 MHz.

![Transimpedance and gain step against frequency](figures/transimpedance.png)

The input-referred noise density at high gain, from .noise on the extracted
channel, and the model's fitted density are shown below (`make datasheet`).

![Input-referred noise density](figures/noise.png)

THD at low gain against the input current at 2.6 MHz, from the extracted
channel's thd bench swept in amplitude (`make datasheet`), is shown below.
The specified input is 30 uApp.

![THD against input current](figures/thd.png)

A whole self-test at tt on the extracted channel, with the sequencer
co-simulated in ngspice, is shown below (`make datasheet`).

![Self-test waveform](figures/selftest.png)

## 9. Layout

tia_core and feedback_bank are drawn by Magic Tcl scripts from the kit's
device generators, with DRC and LVS clean in their own sign-off. The core
covers 887 um2 and the bank 722 um2. The sequencer is placed and routed by
the kit's OpenROAD flow on sky130hd, timed at the slow (ss, -40 C, 1.60 V)
and fast (ff, -40 C, 1.95 V) libraries with a 5% derate, on a die of
79.2 um by 79.2 um with 2850 um2 of cells (`make datasheet`). It routes with no
DRC or antenna violation, with a worst setup slack of 11.97 ns and a worst
hold slack of 0.113 ns (S, the flow bench).

![tia_core layout](figures/layout_tia_core.png)

![feedback_bank layout](figures/layout_feedback_bank.png)

![sequencer layout](figures/layout_sequencer.png)

## 10. Model

model/cmut_rx_model.sv describes the channel as a transimpedance with two
poles at each gain, an input-referred noise source and the self-test path.
Its parameters are fitted at each corner from ac, operating-point and
.noise runs of the extracted channel. The fit at each corner is given
below (S, the model bench).

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Transimpedance at low frequency, high gain | 153.8 | 166.2 | 139.7 | kOhm |
| Natural frequency, high gain | 17.95 | 17.69 | 18.13 | MHz |
| Damping, high gain | 1.638 | 1.697 | 1.594 | |
| Transimpedance at low frequency, low gain | 13.91 | 15.11 | 12.59 | kOhm |
| Natural frequency, low gain | 58.50 | 58.02 | 58.51 | MHz |
| Damping, low gain | 0.703 | 0.707 | 0.709 | |
| Input noise, white level | 0.358 | 0.319 | 0.409 | pA/rtHz |
| Input noise, corner of the rise | 2.37 | 2.45 | 2.29 | MHz |
| OUT at rest | 0.544 | 0.603 | 0.483 | V |
| Zt at 2.6 MHz against the transistors | 0.0015 | 0.0015 | 0.0015 | dB |

The model leaves out slewing and clipping beyond the specified input,
power-up and the regulator, the comparator's noise and metastability,
injector mismatch and flicker noise below the band. A damping above 1 at
high gain means two real poles, about 6.1 MHz and 53 MHz at tt. The model's
self-test step is the DC transimpedance times the code current, without the
injector's error. Its comparator takes OUT at STEER's rise and decides on
the fall, comparing the step with VTREF minus the threshold or with 20/23
or 22/23 of a step held while CAPTURE was high, with one fixed offset. The step is about 154
mV at high gain with code 1 and 167 mV at low gain with code 12 at tt. In
`make datasheet` (seed 1) the model's tone sweep stays within 0.004 dB of
the transistors from 1.3 to 3.9 MHz at both gains and every corner. A noise
record of 2,097,152 steps of 1 ns, divided by the model's transimpedance,
integrates to 1.7% under the .noise figure at every corner, with a standard
error of 0.6%. The three corners draw the same random sequence, rescaled,
so the three errors are one draw.

## 11. Open items

The items below are not met. They are listed in signoff/pending as well,
apart from the stretch goals, which the sign-off prints as goals.

| Item | Figure | Target |
|---|---|---|
| Supply current, stretch goal | 0.251 mA at tt | at most 0.22 mA |
| Noise, stretch goal | 1.022 nArms at ff_hot | at most 0.9 nArms |
| Ratio step against 20/23 of the held step, margin | 1.13 mV at ss_cold, 20 samples; 4.6 mV at ss_cold without mismatch | at least 5 mV |
| Ratio step against 22/23 of the held step, margin | 0.75 mV at ff_hot, 20 samples | at least 5 mV |

The ratio window is placed so that, mapped to 2.6 MHz, it lies inside the
specification's gain step at every corner and crossing. The good parts'
own spread of gain step and the test's own spread (the injector's ratio
of code 1 to code 12 and the comparator's ratio-mode offset) then reach
past its edges, and the self-test would reject about 2% of good parts at
tt, 2.5% at ss_cold and 5% at ff_hot by a normal fit of the margins (Corners
and extraction, 4).
