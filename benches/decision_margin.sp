* decision_margin: self-test decision margins at both gains and in the ratio steps, bench logic

.include fixture.spice
.include ../circuits/cmut_rx.spice

* Gear integration. With the trapezoidal rule and a 1 ns step the
* comparator's floating latch side lost charge in the ratio steps at
* ff_hot, and the flip of the step at 20/23 moved by 11 mV. With Gear a
* 0.5 ns step moves the ratio margins by 0.23 mV at ss_cold against 1 ns.
* The KLU solver gives the same figures as the default one at ss_cold, in
* 28% less time.
.option method=gear klu

.param vcmut=0.545 vtref=0.45
.param period=384.615n
.param code_high=1

* The ratio steps run as the sequencer runs them, twelve cycles each from
* strobe 23: CAPTURE from the fall of the first cycle to the fall of the
* third, then high gain from the fourth. The control section's plan must
* agree, and it checks RATIO at each strobe.
.param ratio_rise={22.5 * period + 5n}
.param first_on={23 * period + 5n} first_off={25 * period + 5n}
.param second_on={35 * period + 5n} second_off={37 * period + 5n}

* supply, reference, element, next stage and thresholds
V_supply    SUPPLY 0     {vdd}
R_supply    SUPPLY VDD   1
I_ref       VDD    IREF  10u
V_cmut      VCMUT  0     {vcmut}
X_element   IN VCMUT     cmut_element

* The element's own current moves the compared step in the ratio steps'
* searches. It follows the injector's pulse, on just after STEER rises and
* off 40 ns after it falls.
V_trim      TRIM_LEVEL 0 0
V_trim_pulse TRIM_SHAPE 0 pulse(0 1 {period/2 + 2n} 5n 5n {period/2 + 35n} {period})
B_trim      VCMUT IN     I = 1e-6 * v(TRIM_LEVEL) * v(TRIM_SHAPE)
X_stage     OUT 0        next_stage
X_thresholds VTREF VTH_A_SET VTH_B_SET 0 thresholds

* each threshold is moved from its bench level during its own search
V_trial_a   VTH_A VTH_A_SET  0
V_trial_b   VTH_B VTH_B_SET  0

* bench logic, gain and low-gain code changed between strobes by the
* control section
V_high      HIGH_SOURCE    0 {vdd}
V_steer     STEER_SOURCE   0 pulse(0 {vdd} {period/2} 1n 1n {period/2 - 1n} {period})
V_gain      GAIN_SOURCE    0 {vdd}
V_thsel     THSEL_SOURCE   0 0
V_low_code  LOW_CODE       0 12
V_ratio     RATIO_SOURCE   0 pwl(0 0 {ratio_rise} 0 {ratio_rise + 1n} {vdd})
V_capture   CAPTURE_SOURCE 0 pwl(0 0 {first_on} 0 {first_on + 1n} {vdd} {first_off} {vdd} {first_off + 1n} 0
+                               {second_on} 0 {second_on + 1n} {vdd} {second_off} {vdd} {second_off + 1n} 0)
B_code3     CODE3_SOURCE 0 V = v(GAIN_SOURCE) > {vdd/2} ? {vdd * floor(code_high / 8)}
+                              : {vdd} * floor(v(LOW_CODE) / 8 + 0.01)
B_code2     CODE2_SOURCE 0 V = v(GAIN_SOURCE) > {vdd/2} ? {vdd * (floor(code_high / 4) - 2 * floor(code_high / 8))}
+                              : {vdd} * (floor(v(LOW_CODE) / 4 + 0.01) - 2 * floor(v(LOW_CODE) / 8 + 0.01))
B_code1     CODE1_SOURCE 0 V = v(GAIN_SOURCE) > {vdd/2} ? {vdd * (floor(code_high / 2) - 2 * floor(code_high / 4))}
+                              : {vdd} * (floor(v(LOW_CODE) / 2 + 0.01) - 2 * floor(v(LOW_CODE) / 4 + 0.01))
B_code0     CODE0_SOURCE 0 V = v(GAIN_SOURCE) > {vdd/2} ? {vdd * (code_high - 2 * floor(code_high / 2))}
+                              : {vdd} * (floor(v(LOW_CODE) + 0.01) - 2 * floor(v(LOW_CODE) / 2 + 0.01))
X_rx_en     HIGH_SOURCE    RX_EN   VDD 0 logic_drive
X_test      HIGH_SOURCE    TEST_EN VDD 0 logic_drive
X_gain      GAIN_SOURCE    GAIN_HI VDD 0 logic_drive
X_thsel     THSEL_SOURCE   THSEL   VDD 0 logic_drive
X_ratio     RATIO_SOURCE   RATIO   VDD 0 logic_drive
X_capture   CAPTURE_SOURCE CAPTURE VDD 0 logic_drive
X_code3     CODE3_SOURCE   CODE3   VDD 0 logic_drive
X_code2     CODE2_SOURCE   CODE2   VDD 0 logic_drive
X_code1     CODE1_SOURCE   CODE1   VDD 0 logic_drive
X_code0     CODE0_SOURCE   CODE0   VDD 0 logic_drive
X_steer     STEER_SOURCE   STEER   VDD 0 logic_drive
C_decision  DECISION 0 20f

Xdut VDD 0 IN OUT IREF RX_EN GAIN_HI TEST_EN CODE3 CODE2 CODE1 CODE0 STEER THSEL
+    RATIO CAPTURE VTH_A VTH_B VTREF DECISION cmut_rx

.control
set num_threads=1
save v(supply) v(steer) v(decision) v(vtref) v(xdut.out_core) v(xdut.xcomparator.vth) v(ratio)

* ------------------------------------------------------------------
* Strobe plan
* ------------------------------------------------------------------

* Each gain takes the VTH_A and VTH_B steps once at the bench levels. A
* bisection of VTH_A around the measured step then finds the level where
* the decision flips, and a shorter one of VTH_B around that flip finds it
* through the other multiplexer path. Strobes 23 to 34 are the ratio step
* that holds the low-gain step at the lower code and 35 to 46 the one at
* the upper code, each as the sequencer runs it: three cycles at low gain
* ending in the capture, then nine at high gain with CODE_HIGH, of which
* positions 4 to 11 count. In those eight the element's current bisects
* the compared step to the ratio step's own flip. The VTH_A search spans
* 24 mV either side of the step and the VTH_B search 12 mV either side of
* VTH_A's flip, so a flip within 22.5 and 10.5 mV is measured, and one
* beyond gives no figure. Over the 180 samples of make mismatch the
* offsets lay within 6.8 mV and the paths within 3.8 mV of each other.
let period = 384.615e-9
let rounds = 1
let searches_a = 5
let searches_b = 4
let window_a = 24e-3
let window_b = 12e-3
let resolution_mv = 1e3 * window_a / 2^searches_a
let per_gain = 2 * rounds + searches_a + searches_b
let last_a = 2 * rounds + searches_a - 1
let first_ratio = 2 * per_gain + 1
let ratio_strobes = 12
let first_counted = 4
let strobes = first_ratio + 2 * ratio_strobes - 1
let stop_total = (strobes + 0.5) * period

* trim searches in uA of element current, lower step then upper step
let trim_low = vector(2)
let trim_high = vector(2)
let trim_low[0] = -0.3
let trim_high[0] = 0.06
let trim_low[1] = -0.06
let trim_high[1] = 0.3
let low_code = 12
let lower_code = 12
let upper_code = 12

let step_mv = vector(2)
let input_mv = vector(2)
let level_a_mv = vector(2)
let level_b_mv = vector(2)
let flip_a_mv = vector(2)
let flip_b_mv = vector(2)
let held_mv = vector(2)
let first_step_mv = vector(2)
let second_step_mv = vector(2)
let first_trim = vector(2)
let second_trim = vector(2)
let trim_flip = vector(2)
let trim_lower = vector(2)
let trim_upper = vector(2)
let wrong = 0
let pinned = 0
let off_plan = 0
let trim_now = 0

* ------------------------------------------------------------------
* Strobes
* ------------------------------------------------------------------

let strobe = 1
let stop_time = period + 70e-9
stop when time > $&stop_time
tran 0.5n $&stop_total 0 1n
let vdd_level = v(supply)[0]
let half = 0.5 * vdd_level

while strobe <= strobes
  let strobe_start = (strobe - 0.3) * period

  * OUT at rest is taken just before STEER rises, where the comparator
  * ends its zeroing phase
  meas tran strobe_time when v(steer)=$&half fall=1 td=$&strobe_start
  let rest_time = strobe_time - 0.5 * period - 1e-9
  meas tran out_now find v(xdut.out_core) at=$&strobe_time
  meas tran ref_now find v(vtref) at=$&strobe_time
  meas tran vth_now find v(xdut.xcomparator.vth) at=$&strobe_time
  meas tran out_rest find v(xdut.out_core) at=$&rest_time
  let decided_at = strobe_time + 60e-9
  meas tran decision_now find v(decision) at=$&decided_at
  meas tran ratio_now find v(ratio) at=$&strobe_time
  let input_now = 1e3 * (out_rest - out_now)
  let level_now = 1e3 * (ref_now - vth_now)
  let decided_one = decision_now gt half
  let ratio_on = ratio_now gt half
  let in_ratio = strobe ge first_ratio
  if ratio_on ne in_ratio
    let off_plan = off_plan + 1
  end

  if strobe lt first_ratio
    let gain_index = floor((strobe - 1) / per_gain)
    let position = strobe - 1 - gain_index * per_gain
    if position lt 2 * rounds
      * bench levels, VTH_A then VTH_B
      let at_b = position - 2 * floor(position / 2)
      if at_b eq 1
        let level_b_mv[gain_index] = level_now
        let wrong = wrong + decided_one
      else
        let level_a_mv[gain_index] = level_now
        let wrong = wrong + 1 - decided_one
      end
      let input_mv[gain_index] = input_now
      let step_mv[gain_index] = input_now
      if position eq 2 * rounds - 1
        let lower = input_now - 1e3 * window_a
        let upper = input_now + 1e3 * window_a
      end
    else
      * bisection on the selected threshold
      if decided_one
        let lower = level_now
      else
        let upper = level_now
      end
    end
  else
    * ratio steps: the held step, then the trimmed compared ones. The
    * decision is 1 while the compared step exceeds the held one, so a
    * 1 means the flip lies at a smaller trim.
    let ratio_index = floor((strobe - first_ratio) / ratio_strobes)
    let position = strobe - first_ratio - ratio_index * ratio_strobes
    if position eq 2
      let held_mv[ratio_index] = input_now
    end
    if position eq first_counted - 1
      let trim_lower[ratio_index] = trim_low[ratio_index]
      let trim_upper[ratio_index] = trim_high[ratio_index]
    end
    if position eq first_counted
      let first_step_mv[ratio_index] = input_now
      let first_trim[ratio_index] = trim_now
    end
    if position eq first_counted + 1
      let second_step_mv[ratio_index] = input_now
      let second_trim[ratio_index] = trim_now
    end
    if position ge first_counted
      if decided_one
        let trim_upper[ratio_index] = trim_now
      else
        let trim_lower[ratio_index] = trim_now
      end
    end
    if position eq ratio_strobes - 1
      let trim_flip[ratio_index] = 0.5 * (trim_lower[ratio_index] + trim_upper[ratio_index])
      if trim_lower[ratio_index] lt trim_low[ratio_index] + 1e-4
        let pinned = pinned + 1
      end
      if trim_upper[ratio_index] gt trim_high[ratio_index] - 1e-4
        let pinned = pinned + 1
      end
    end
  end

  * set up the next strobe
  let next_thsel = 0
  let next_trial_a = 0
  let next_trial_b = 0
  let next_gain = 1
  let next_code = 0
  let next_trim = 0
  if strobe lt first_ratio
    if position lt 2 * rounds - 1
      let next_thsel = 1 - at_b
    end
    if position ge 2 * rounds - 1
      if position lt last_a
        let trial_level = 0.5 * (lower + upper)
        let next_trial_a = 1e-3 * (level_a_mv[gain_index] - trial_level)
      end
    end
    if position eq last_a
      let flip_a_mv[gain_index] = 0.5 * (lower + upper)
      if lower lt input_mv[gain_index] - 1e3 * window_a + 0.1
        let pinned = pinned + 1
      end
      if upper gt input_mv[gain_index] + 1e3 * window_a - 0.1
        let pinned = pinned + 1
      end
      let lower = flip_a_mv[gain_index] - 1e3 * window_b
      let upper = flip_a_mv[gain_index] + 1e3 * window_b
    end
    if position ge last_a
      if position lt per_gain - 1
        let next_thsel = 1
        let trial_level = 0.5 * (lower + upper)
        let next_trial_b = 1e-3 * (level_b_mv[gain_index] - trial_level)
      end
    end
    if position eq per_gain - 1
      let flip_b_mv[gain_index] = 0.5 * (lower + upper)
      if lower lt flip_a_mv[gain_index] - 1e3 * window_b + 0.1
        let pinned = pinned + 1
      end
      if upper gt flip_a_mv[gain_index] + 1e3 * window_b - 0.1
        let pinned = pinned + 1
      end
    end
    if strobe ge per_gain
      let next_gain = 0
      let next_code = low_code
    end
    if strobe eq first_ratio - 1
      let next_code = lower_code
    end
  else
    * THSEL follows the step's index, as in the sequencer
    let next_thsel = ratio_index
    if position lt 2
      let next_gain = 0
      let next_code = lower_code + ratio_index * (upper_code - lower_code)
    else
      let next_trim = 0.5 * (trim_low[ratio_index] + trim_high[ratio_index])
      if position ge first_counted
        let next_trim = 0.5 * (trim_lower[ratio_index] + trim_upper[ratio_index])
      end
    end
    if position eq ratio_strobes - 1
      let next_gain = 0
      let next_code = upper_code
      let next_thsel = 1
      let next_trim = 0
    end
  end
  let gain_level = next_gain * vdd_level
  let thsel_level = next_thsel * vdd_level
  alter V_gain dc = $&gain_level
  alter V_low_code dc = $&next_code
  alter V_thsel dc = $&thsel_level
  alter V_trial_a dc = $&next_trial_a
  alter V_trial_b dc = $&next_trial_b
  alter V_trim dc = $&next_trim
  let trim_now = next_trim

  let strobe = strobe + 1
  if strobe <= strobes
    let stop_time = strobe * period + 70e-9
    delete all
    stop when time > $&stop_time
    resume
  end
end

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------

* The decision is 1 while the step exceeds the level, so VTH_A has margin
* up to its flip and VTH_B from its own. A ratio step's margin is the
* element current at its own flip, turned into OUT's step by the change
* of the compared step between the first two counted trims. The lower step must
* decide 1 at zero trim and the upper step 0, so each margin is positive
* when the part passes.
let margin_a = flip_a_mv - level_a_mv
let margin_b = level_b_mv - flip_b_mv
let offset_mv = input_mv - flip_a_mv
let path_mv = flip_b_mv - flip_a_mv
let margin_each = vector(4)
let margin_each[0] = margin_a[0]
let margin_each[1] = margin_b[0]
let margin_each[2] = margin_a[1]
let margin_each[3] = margin_b[1]
let margin_least = vecmin(margin_each)
if wrong gt 0
  if margin_least gt -resolution_mv
    let margin_least = -resolution_mv
  end
end
let mv_per_ua = (second_step_mv - first_step_mv) / (second_trim - first_trim)
let compared_mv = first_step_mv - mv_per_ua * first_trim
let ratio_each = vector(2)
let ratio_each[0] = -mv_per_ua[0] * trim_flip[0]
let ratio_each[1] = mv_per_ua[1] * trim_flip[1]
let ratio_resolution_mv = vector(2)
let ratio_resolution_mv[0] = 0.5 * mv_per_ua[0] * (trim_upper[0] - trim_lower[0])
let ratio_resolution_mv[1] = 0.5 * mv_per_ua[1] * (trim_upper[1] - trim_lower[1])
let ratio_lower_db = 20 * log10(lower_code * compared_mv[0] / held_mv[0])
let ratio_upper_db = 20 * log10(upper_code * compared_mv[1] / held_mv[1])

* The window's edges as the gain ratio, per unit of injected current, at
* which each ratio step flips
let edge_lower_db = 20 * log10(lower_code * (compared_mv[0] - ratio_each[0]) / held_mv[0])
let edge_upper_db = 20 * log10(upper_code * (compared_mv[1] + ratio_each[1]) / held_mv[1])

let figure = step_mv[0]
echo "step_high_mv = $&figure"
let figure = step_mv[1]
echo "step_low_mv = $&figure"
let figure = offset_mv[0]
echo "offset_high_mv = $&figure"
let figure = offset_mv[1]
echo "offset_low_mv = $&figure"
let figure = flip_a_mv[0]
echo "flip_high_mv = $&figure"
let figure = flip_a_mv[1]
echo "flip_low_mv = $&figure"
let figure = path_mv[0]
echo "path_high_mv = $&figure"
let figure = path_mv[1]
echo "path_low_mv = $&figure"
let figure = level_a_mv[0]
echo "level_a_mv = $&figure"
let figure = level_b_mv[0]
echo "level_b_mv = $&figure"
let figure = held_mv[0]
echo "held_lower_mv = $&figure"
let figure = compared_mv[0]
echo "compared_lower_mv = $&figure"
let figure = held_mv[1]
echo "held_upper_mv = $&figure"
let figure = compared_mv[1]
echo "compared_upper_mv = $&figure"
let figure = mv_per_ua[0]
echo "trim_mv_per_ua = $&figure"
let figure = ratio_resolution_mv[0]
echo "ratio_resolution_mv = $&figure"
echo "gain_ratio_lower_db = $&ratio_lower_db"
echo "gain_ratio_upper_db = $&ratio_upper_db"
let figure = margin_each[0]
echo "margin_high_a_mv = $&figure"
let figure = margin_each[1]
echo "margin_high_b_mv = $&figure"
let figure = margin_each[2]
echo "margin_low_a_mv = $&figure"
let figure = margin_each[3]
echo "margin_low_b_mv = $&figure"
let figure = ratio_each[0]
echo "margin_ratio_lower_mv = $&figure"
let figure = ratio_each[1]
echo "margin_ratio_upper_mv = $&figure"
echo "wrong_decisions = $&wrong"
if off_plan gt 0
  echo "decision_margin: RATIO does not follow the strobe plan"
end
if pinned gt 0
  echo "decision_margin: a flip lies outside its search window"
end
if pinned + off_plan eq 0
  echo "margin_mv = $&margin_least"
  let figure = ratio_each[0]
  echo "ratio_lower_margin_mv = $&figure"
  let figure = ratio_each[1]
  echo "ratio_upper_margin_mv = $&figure"
  echo "edge_lower_db = $&edge_lower_db"
  echo "edge_upper_db = $&edge_upper_db"
end
.endc
.end
