* comparator_offset: input-referred offset of the comparator alone, both modes

.include fixture.spice

* Trapezoidal integration with a 0.5 ns step and a charge tolerance of
* 1e-15 C in the step control. With the default 1e-14 C, mismatch sample 24
* at ff_hot read -12.1 mV in the threshold mode and its ratio flip left the
* search window; with 1e-15 or 1e-16 C it reads -3.1 mV, and with a
* 0.25 ns step -3.5 mV. 1e-15 C takes 10% more time than the default and
* 1e-16 C 22% more. Without mismatch the flips stay within 0.4 mV of a
* 0.25 ns step at ss_cold and ff_hot. Gear with a 1 ns step moved the
* ratio mode's flip at ss_cold by 1.7 to 2.1 mV, with or without a tighter
* tolerance. The KLU solver gives the same flips as the default one.
.option klu chgtol=1e-15

.param vtref=0.45 vrest=0.52 step_size=0.15
.param period=384.615n
.param ratio_rise={10.5 * period + 5n} capture_rise={11 * period + 5n}

* supply and the regulator's 1.0 uA bias sink, one unit of its mirror
V_supply    SUPPLY 0     {vdd}
R_supply    SUPPLY VDD   1
I_unit      VDD    UNIT  1u
X_unit      UNIT   UNIT  0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
X_sink      BIAS   UNIT  0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* thresholds, VTH_A moved by the search
X_thresholds VTREF VTH_A_SET VTH_B 0 thresholds
V_trial     VTH_A VTH_A_SET 0

* OUT steps down while the injector would hold it, through the TIA's
* output resistance, and sees the next stage
V_step      STEP_LEVEL 0 {step_size}
V_shape     SHAPE 0 pulse(0 1 {period/2 + 5n} 20n 20n {period/2 + 15n} {period})
B_out       OUT_SOURCE 0 V = {vrest} - v(STEP_LEVEL) * v(SHAPE)
R_out       OUT_SOURCE OUT 1k
X_stage     OUT 0 next_stage

* bench logic
V_high      HIGH_SOURCE    0 {vdd}
V_low       LOW_SOURCE     0 0
V_steer     STEER_SOURCE   0 pulse(0 {vdd} {period/2} 1n 1n {period/2 - 1n} {period})
V_ratio     RATIO_SOURCE   0 pwl(0 0 {ratio_rise} 0 {ratio_rise + 1n} {vdd})
V_capture   CAPTURE_SOURCE 0 pulse(0 {vdd} {capture_rise} 1n 1n {2 * period - 1n} {12 * period})
X_test      HIGH_SOURCE    TEST_EN VDD 0 logic_drive
X_thsel     LOW_SOURCE     THSEL   VDD 0 logic_drive
X_ratio     RATIO_SOURCE   RATIO   VDD 0 logic_drive
X_capture   CAPTURE_SOURCE CAPTURE VDD 0 logic_drive
X_steer     STEER_SOURCE   STEER   VDD 0 logic_drive
C_decision  DECISION 0 20f

Xdut VDD 0 OUT VTH_A VTH_B VTREF THSEL RATIO CAPTURE STEER TEST_EN BIAS DECISION comparator

.control
set num_threads=1
save v(supply) v(steer) v(decision) v(vtref) v(vth_a) v(ratio)

* ------------------------------------------------------------------
* Strobe plan
* ------------------------------------------------------------------

* Strobes 1 and 2 settle the threshold mode, 3 to 10 bisect VTH_A. The
* ratio mode then runs as the sequencer runs it, twelve cycles a run from
* strobe 11: CAPTURE from the fall of the first cycle to the fall of the
* third, then nine compare cycles of one step size, of which positions 4
* to 11 count. Each counted position keeps its own bracket on the flip,
* and each run takes the middle of the widest bracket, so a drift along
* the run of equal decisions shows as flips that differ by position. THSEL
* stays low, so the held step is scaled by 20/23, and the held step is
* 172.5 mV, so both modes flip near the same 150 mV step.
let period = 384.615e-9
let step_mv = 150
let window = 24
let searches = 8
let first_search = 3
let first_ratio = 11
let run_cycles = 12
let first_counted = 4
let runs = 5
let ratio_window = 6
let scale = 20 / 23
let held_mv = 172.5
let strobes = first_ratio + runs * run_cycles - 1
let stop_total = (strobes + 0.5) * period
let resolution_mv = 2 * window / 2^searches

let lower = step_mv - window
let upper = step_mv + window
let flip_mv = 0
let pinned = 0
let off_plan = 0
let level_base_mv = 0
let step_now_mv = step_mv
let trial_mv = step_mv
let position_lower = vector(run_cycles)
let position_upper = vector(run_cycles)

* ------------------------------------------------------------------
* Strobes
* ------------------------------------------------------------------

let strobe = 1
let stop_time = period + 70e-9
stop when time > $&stop_time
tran 0.2n $&stop_total 0 0.5n
let half = 0.5 * v(supply)[0]

while strobe <= strobes
  let strobe_start = (strobe - 0.3) * period
  meas tran strobe_time when v(steer)=$&half fall=1 td=$&strobe_start
  let decided_at = strobe_time + 60e-9
  meas tran decision_now find v(decision) at=$&decided_at
  meas tran ref_now find v(vtref) at=$&strobe_time
  meas tran vth_now find v(vth_a) at=$&strobe_time
  meas tran ratio_now find v(ratio) at=$&strobe_time
  let decided_one = decision_now gt half
  let level_now = 1e3 * (ref_now - vth_now)
  let ratio_on = ratio_now gt half
  let in_ratio = strobe ge first_ratio
  if ratio_on ne in_ratio
    let off_plan = off_plan + 1
  end
  if strobe eq 1
    let level_base_mv = level_now
  end

  * threshold search: the decision is 1 while the step exceeds the level
  if strobe ge first_search
    if strobe lt first_search + searches
      if decided_one
        let lower = level_now
      else
        let upper = level_now
      end
    end
  end
  if strobe eq first_search + searches - 1
    let flip_mv = 0.5 * (lower + upper)
    if lower lt step_mv - window + 0.05
      let pinned = pinned + 1
    end
    if upper gt step_mv + window - 0.05
      let pinned = pinned + 1
    end

    * ratio brackets around the step that the threshold mode's offset
    * predicts
    let centre_mv = scale * held_mv + step_mv - flip_mv
    let position_lower = 0 * position_lower + centre_mv - ratio_window
    let position_upper = 0 * position_upper + centre_mv + ratio_window
  end

  * ratio search: the decision is 1 while the step exceeds the held one
  if strobe ge first_ratio
    let position = strobe - first_ratio - run_cycles * floor((strobe - first_ratio) / run_cycles)
    if position ge first_counted
      if decided_one
        if step_now_mv lt position_upper[position]
          let position_upper[position] = step_now_mv
        end
      else
        if step_now_mv gt position_lower[position]
          let position_lower[position] = step_now_mv
        end
      end
    end
  end

  * next levels: the held step in a run's first three cycles, then the
  * middle of the widest counted bracket for the rest of the run
  let next_trial = 0
  let next_step = step_mv
  if strobe ge first_ratio - 1
    let next_step = held_mv
  end
  if strobe ge first_search - 1
    if strobe lt first_search + searches - 1
      let next_trial = 1e-3 * (level_base_mv - 0.5 * (lower + upper))
    end
  end
  if strobe ge first_ratio - 1
    let next_position = strobe + 1 - first_ratio - run_cycles * floor((strobe + 1 - first_ratio) / run_cycles)
    if next_position eq 2
      let widest = 0
      let index = first_counted
      while index lt run_cycles
        let width = position_upper[index] - position_lower[index]
        if width gt widest
          let widest = width
          let trial_mv = 0.5 * (position_lower[index] + position_upper[index])
        end
        let index = index + 1
      end
    end
    if next_position ge 3
      let next_step = trial_mv
    end
  end
  alter V_trial dc = $&next_trial
  let step_now_mv = next_step
  let next_step_v = 1e-3 * next_step
  alter V_step dc = $&next_step_v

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

* The threshold offset is the step less the reference step at the flip,
* and the ratio offset the compared step less the scaled held one at the
* flip, so a positive offset needs a larger step to decide a 1. The ratio
* mode gives the most and least of its eight positions.
let offset_mv = step_mv - flip_mv
let ratio_most_mv = -1e3
let ratio_least_mv = 1e3
let ratio_width_mv = 0
let index = first_counted
while index lt run_cycles
  let position_flip = 0.5 * (position_lower[index] + position_upper[index]) - scale * held_mv
  if position_flip gt ratio_most_mv
    let ratio_most_mv = position_flip
  end
  if position_flip lt ratio_least_mv
    let ratio_least_mv = position_flip
  end
  let width = position_upper[index] - position_lower[index]
  if width gt ratio_width_mv
    let ratio_width_mv = width
  end
  if position_lower[index] lt centre_mv - ratio_window + 0.01
    let pinned = pinned + 1
  end
  if position_upper[index] gt centre_mv + ratio_window - 0.01
    let pinned = pinned + 1
  end
  echo "comparator_offset: position $&index ratio flip $&position_flip mV"
  let index = index + 1
end
let ratio_offset_mv = 0.5 * (ratio_most_mv + ratio_least_mv)
let ratio_drift_mv = ratio_most_mv - ratio_least_mv
let ratio_resolution_mv = 0.5 * ratio_width_mv
let worst = abs(offset_mv)
if abs(ratio_most_mv) gt worst
  let worst = abs(ratio_most_mv)
end
if abs(ratio_least_mv) gt worst
  let worst = abs(ratio_least_mv)
end
echo "threshold_offset_mv = $&offset_mv"
echo "ratio_offset_mv = $&ratio_offset_mv"
echo "ratio_offset_most_mv = $&ratio_most_mv"
echo "ratio_offset_least_mv = $&ratio_least_mv"
echo "ratio_drift_mv = $&ratio_drift_mv"
echo "resolution_mv = $&resolution_mv"
echo "ratio_resolution_mv = $&ratio_resolution_mv"
if off_plan gt 0
  echo "comparator_offset: RATIO does not follow the strobe plan"
end
if pinned gt 0
  echo "comparator_offset: a flip lies outside its search window"
end
if pinned + off_plan eq 0
  echo "offset_mv = $&worst"
end
.endc
.end
