* decision_margin: self-test decision margin at both gains, bench logic

.include fixture.spice
.include ../circuits/cmut_rx.spice

.param vcmut=0.545 vtref=0.45
.param period=384.615n
.param code_high=1 code_low=12

* supply, reference, element, next stage and thresholds
V_supply    SUPPLY 0     {vdd}
R_supply    SUPPLY VDD   1
I_ref       VDD    IREF  10u
V_cmut      VCMUT  0     {vcmut}
X_element   IN VCMUT     cmut_element
X_stage     OUT 0        next_stage
X_thresholds VTREF VTH_A_SET VTH_B_SET 0 thresholds

* each threshold is moved from its bench level during its own search
V_trial_a   VTH_A VTH_A_SET  0
V_trial_b   VTH_B VTH_B_SET  0

* bench logic, changed between strobes by the control section
V_high      HIGH_SOURCE  0 {vdd}
V_steer     STEER_SOURCE 0 pulse(0 {vdd} {period/2} 1n 1n {period/2 - 1n} {period})
V_gain      GAIN_SOURCE  0 {vdd}
V_thsel     THSEL_SOURCE 0 0
B_code3     CODE3_SOURCE 0 V = v(GAIN_SOURCE) > {vdd/2} ? {vdd * floor(code_high / 8)} : {vdd * floor(code_low / 8)}
B_code2     CODE2_SOURCE 0 V = v(GAIN_SOURCE) > {vdd/2} ? {vdd * (floor(code_high / 4) - 2 * floor(code_high / 8))}
+                              : {vdd * (floor(code_low / 4) - 2 * floor(code_low / 8))}
B_code1     CODE1_SOURCE 0 V = v(GAIN_SOURCE) > {vdd/2} ? {vdd * (floor(code_high / 2) - 2 * floor(code_high / 4))}
+                              : {vdd * (floor(code_low / 2) - 2 * floor(code_low / 4))}
B_code0     CODE0_SOURCE 0 V = v(GAIN_SOURCE) > {vdd/2} ? {vdd * (code_high - 2 * floor(code_high / 2))}
+                              : {vdd * (code_low - 2 * floor(code_low / 2))}
X_rx_en     HIGH_SOURCE  RX_EN   VDD 0 logic_drive
X_test      HIGH_SOURCE  TEST_EN VDD 0 logic_drive
X_gain      GAIN_SOURCE  GAIN_HI VDD 0 logic_drive
X_thsel     THSEL_SOURCE THSEL   VDD 0 logic_drive
X_code3     CODE3_SOURCE CODE3   VDD 0 logic_drive
X_code2     CODE2_SOURCE CODE2   VDD 0 logic_drive
X_code1     CODE1_SOURCE CODE1   VDD 0 logic_drive
X_code0     CODE0_SOURCE CODE0   VDD 0 logic_drive
X_steer     STEER_SOURCE STEER   VDD 0 logic_drive
C_decision  DECISION 0 20f

Xdut VDD 0 IN OUT IREF RX_EN GAIN_HI TEST_EN CODE3 CODE2 CODE1 CODE0 STEER THSEL
+    VTH_A VTH_B VTREF DECISION cmut_rx

.control
set num_threads=1
save v(supply) v(steer) v(decision) v(vtref) v(xdut.out_core) v(xdut.xcomparator.trip)
+    v(xdut.xcomparator.vth)

* ------------------------------------------------------------------
* Strobe plan
* ------------------------------------------------------------------

* Each gain takes the VTH_A and VTH_B steps twice at the bench levels.
* A bisection of VTH_A around the comparator's input then finds the level
* where the decision flips, and a shorter one of VTH_B around that flip
* finds it through the other multiplexer path. The two paths flip up to
* 7 mV apart at ss_cold, so neither can stand in for the other.
let period = 384.615e-9
let rounds = 2
let searches_a = 6
let searches_b = 4
let window_a = 48e-3
let window_b = 12e-3
let resolution_mv = 1e3 * window_a / 2^searches_a
let per_gain = 2 * rounds + searches_a + searches_b
let last_a = 2 * rounds + searches_a - 1
let strobes = 2 * per_gain
let stop_total = (strobes + 0.5) * period

let step_mv = vector(2)
let tracking_mv = vector(2)
let input_mv = vector(2)
let level_a_mv = vector(2)
let level_b_mv = vector(2)
let flip_a_mv = vector(2)
let flip_b_mv = vector(2)
let wrong = 0
let pinned = 0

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
  let gain_index = floor((strobe - 1) / per_gain)
  let position = strobe - 1 - gain_index * per_gain
  let strobe_start = (strobe - 0.3) * period

  * OUT at rest is taken just before STEER rises, since the rising edge
  * kicks TRIP through the latch's reset for a few ns
  meas tran strobe_time when v(steer)=$&half fall=1 td=$&strobe_start
  let rest_time = strobe_time - 0.5 * period - 3e-9
  meas tran trip_now find v(xdut.xcomparator.trip) at=$&strobe_time
  meas tran out_now find v(xdut.out_core) at=$&strobe_time
  meas tran ref_now find v(vtref) at=$&strobe_time
  meas tran vth_now find v(xdut.xcomparator.vth) at=$&strobe_time
  meas tran out_rest find v(xdut.out_core) at=$&rest_time
  let decided_at = strobe_time + 60e-9
  meas tran decision_now find v(decision) at=$&decided_at
  let input_now = 1e3 * (trip_now - out_now)
  let level_now = 1e3 * (ref_now - vth_now)
  let decided_one = decision_now gt half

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
    let step_mv[gain_index] = 1e3 * (out_rest - out_now)
    let tracking_mv[gain_index] = 1e3 * trip_now - 1e3 * out_rest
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

  * set up the next strobe
  let next_thsel = 0
  let next_trial_a = 0
  let next_trial_b = 0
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
    if gain_index eq 0
      alter V_gain dc = 0
    end
  end
  let thsel_level = next_thsel * vdd_level
  alter V_thsel dc = $&thsel_level
  alter V_trial_a dc = $&next_trial_a
  alter V_trial_b dc = $&next_trial_b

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

* The decision is 1 while the input exceeds the level, so VTH_A has margin
* up to its flip and VTH_B from its own. A wrong decision at a bench level
* counts as negative margin even where a search puts the flip on the right
* side of that level, which it can do only within its resolution.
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

let figure = step_mv[0]
echo "step_high_mv = $&figure"
let figure = step_mv[1]
echo "step_low_mv = $&figure"
let figure = tracking_mv[0]
echo "tracking_high_mv = $&figure"
let figure = tracking_mv[1]
echo "tracking_low_mv = $&figure"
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
let figure = margin_each[0]
echo "margin_high_a_mv = $&figure"
let figure = margin_each[1]
echo "margin_high_b_mv = $&figure"
let figure = margin_each[2]
echo "margin_low_a_mv = $&figure"
let figure = margin_each[3]
echo "margin_low_b_mv = $&figure"
echo "wrong_decisions = $&wrong"
if pinned gt 0
  echo "decision_margin: a flip lies outside its search window"
else
  echo "margin_mv = $&margin_least"
end
.endc
.end
