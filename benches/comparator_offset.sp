* comparator_offset: input-referred offset of the comparator alone, both modes

.include fixture.spice

.param vtref=0.45 vrest=0.52 step_size=0.15
.param period=384.615n
.param ratio_rise={10.5 * period + 5n}
.param capture_rise={11 * period + 5n} capture_fall={13 * period + 5n}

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
V_capture   CAPTURE_SOURCE 0 pwl(0 0 {capture_rise} 0 {capture_rise + 1n} {vdd}
+                               {capture_fall} {vdd} {capture_fall + 1n} 0)
X_test      HIGH_SOURCE    TEST_EN VDD 0 logic_drive
X_thsel     LOW_SOURCE     THSEL   VDD 0 logic_drive
X_ratio     RATIO_SOURCE   RATIO   VDD 0 logic_drive
X_capture   CAPTURE_SOURCE CAPTURE VDD 0 logic_drive
X_steer     STEER_SOURCE   STEER   VDD 0 logic_drive
C_decision  DECISION 0 20f

Xdut VDD 0 OUT VTH_A VTH_B VTREF THSEL RATIO CAPTURE STEER TEST_EN BIAS DECISION comparator

.control
set num_threads=1
save v(supply) v(steer) v(decision) v(vtref) v(vth_a)

* ------------------------------------------------------------------
* Strobe plan
* ------------------------------------------------------------------

* Strobes 1 and 2 settle the threshold mode, 3 to 10 bisect VTH_A. The
* ratio mode starts with strobe 11, tracks OUT from its fall, captures the
* step at strobe 13, settles at 14 and bisects the compared step from 15
* to 22.
let period = 384.615e-9
let step_mv = 150
let window = 24
let searches = 8
let first_search = 3
let first_ratio = 15
let strobes = first_ratio + searches - 1
let stop_total = (strobes + 0.5) * period
let resolution_mv = 2 * window / 2^searches

let lower = step_mv - window
let upper = step_mv + window
let flip_mv = 0
let ratio_flip_mv = 0
let pinned = 0
let level_base_mv = 0
let step_now_mv = step_mv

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
  let decided_one = decision_now gt half
  let level_now = 1e3 * (ref_now - vth_now)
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
    let lower = step_mv - window
    let upper = step_mv + window
  end

  * ratio search: the decision is 1 while the step exceeds the held one
  if strobe ge first_ratio
    if decided_one
      let upper = step_now_mv
    else
      let lower = step_now_mv
    end
  end
  if strobe eq strobes
    let ratio_flip_mv = 0.5 * (lower + upper)
    if lower lt step_mv - window + 0.05
      let pinned = pinned + 1
    end
    if upper gt step_mv + window - 0.05
      let pinned = pinned + 1
    end
  end

  * next levels
  let next_trial = 0
  let next_step = step_mv
  if strobe ge first_search - 1
    if strobe lt first_search + searches - 1
      let next_trial = 1e-3 * (level_base_mv - 0.5 * (lower + upper))
    end
  end
  if strobe ge first_ratio - 1
    if strobe lt strobes
      let next_step = 0.5 * (lower + upper)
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

* The offset is the step less the reference step at the flip, so a
* positive offset needs a larger step to decide a 1.
let offset_mv = step_mv - flip_mv
let ratio_offset_mv = ratio_flip_mv - step_mv
let offset_abs = abs(offset_mv)
let ratio_abs = abs(ratio_offset_mv)
let worst = offset_abs
if ratio_abs gt offset_abs
  let worst = ratio_abs
end
echo "threshold_offset_mv = $&offset_mv"
echo "ratio_offset_mv = $&ratio_offset_mv"
echo "resolution_mv = $&resolution_mv"
if pinned gt 0
  echo "comparator_offset: a flip lies outside its search window"
else
  echo "offset_mv = $&worst"
end
.endc
.end
