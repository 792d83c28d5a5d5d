* strobe: comparator decision against injector release after STEER falls

.include fixture.spice
.include ../circuits/cmut_rx.spice

.param vcmut=0.545 vtref=0.45
.param period=384.615n

* supply, reference, element, next stage and thresholds
V_supply    SUPPLY 0     {vdd}
R_supply    SUPPLY VDD   1
I_ref       VDD    IREF  10u
V_cmut      VCMUT  0     {vcmut}
X_element   IN VCMUT     cmut_element
X_stage     OUT 0        next_stage
X_thresholds VTREF VTH_A VTH_B 0 thresholds

* test mode at low gain with CODE = 12
* THSEL changes on the rising edges of STEER, so the decision alternates
* between 1 (VTH_A) and 0 (VTH_B) from one strobe to the next.
V_high      HIGH_SOURCE  0 {vdd}
V_low       LOW_SOURCE   0 0
V_steer     STEER_SOURCE 0 pulse(0 {vdd} {period/2} 1n 1n {period/2 - 1n} {period})
V_thsel     THSEL_SOURCE 0 pulse(0 {vdd} {period/2} 1n 1n {period - 1n} {2 * period})
X_rx_en     HIGH_SOURCE  RX_EN   VDD 0 logic_drive
X_gain      LOW_SOURCE   GAIN_HI VDD 0 logic_drive
X_test      HIGH_SOURCE  TEST_EN VDD 0 logic_drive
X_code3     HIGH_SOURCE  CODE3   VDD 0 logic_drive
X_code2     HIGH_SOURCE  CODE2   VDD 0 logic_drive
X_code1     LOW_SOURCE   CODE1   VDD 0 logic_drive
X_code0     LOW_SOURCE   CODE0   VDD 0 logic_drive
X_steer     STEER_SOURCE STEER   VDD 0 logic_drive
X_thsel     THSEL_SOURCE THSEL   VDD 0 logic_drive
X_ratio     LOW_SOURCE   RATIO   VDD 0 logic_drive
X_capture   LOW_SOURCE   CAPTURE VDD 0 logic_drive
C_decision  DECISION 0 20f
X_sampler   DECISION 0 0 VDD VDD SAMPLED sky130_fd_sc_hd__inv_1

Xdut VDD 0 IN OUT IREF RX_EN GAIN_HI TEST_EN CODE3 CODE2 CODE1 CODE0 STEER THSEL
+    RATIO CAPTURE VTH_A VTH_B VTREF DECISION cmut_rx

* The KLU solver gives the same times as the default one, in 20% less time.
.option klu

.control
set num_threads=1
tran 0.1n 2.4u 0 0.1n
let half_supply = 0.5 * v(supply)[0]
set half = "$&half_supply"

* the strobe at 1.92 us decides 0 (VTH_B), the one at 2.31 us decides 1 (VTH_A)
meas tran decide_zero  trig v(steer) val=$half fall=1 td=1.8u targ v(decision) val=$half fall=1 td=1.8u
meas tran release_zero trig v(steer) val=$half fall=1 td=1.8u targ v(xdut.xinjector.gi3) val=$half rise=1 td=1.8u
meas tran decide_one  trig v(steer) val=$half fall=1 td=2.2u targ v(decision) val=$half rise=1 td=2.2u
meas tran release_one trig v(steer) val=$half fall=1 td=2.2u targ v(xdut.xinjector.gi3) val=$half rise=1 td=2.2u

let decision_ns = 1e9 * ((decide_one gt decide_zero) * decide_one + (decide_one le decide_zero) * decide_zero)
let release_ns = 1e9 * ((release_one lt release_zero) * release_one + (release_one ge release_zero) * release_zero)
let strobe_margin_ns = release_ns - decision_ns
echo "decision_ns = $&decision_ns"
echo "release_ns = $&release_ns"
echo "strobe_margin_ns = $&strobe_margin_ns"
.endc
.end
