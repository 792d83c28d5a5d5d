* ------------------------------------------------------------------
* selftest.inc: channel with the co-simulated sequencer
* ------------------------------------------------------------------

.include fixture.spice
.include ../circuits/cmut_rx.spice

* Gear integration, as in the decision_margin bench: the trapezoidal rule
* loses charge on the comparator's floating latch side at long steps.
* The KLU solver gives the same decisions as the default one, in 28% less
* time.
.option method=gear klu

.param vcmut=0.545 vtref=0.45
.param period=384.615n por_release=2u start_time=4u

* supply and reference
V_supply    SUPPLY 0     {vdd}
R_supply    SUPPLY VDD   1
I_ref       VDD    IREF  10u

* element, next stage and thresholds
V_cmut      VCMUT  0     {vcmut}
X_element   IN VCMUT     cmut_element
X_stage     OUT 0        next_stage
X_thresholds VTREF VTH_A VTH_B 0 thresholds

* bench controls
V_steer     STEER_SOURCE 0 pulse(0 {vdd} {period/2} 1n 1n {period/2 - 1n} {period})
V_rx_en     RX_EN_SOURCE 0 {vdd}
V_por       POR_SOURCE   0 pwl(0 0 {por_release} 0 {por_release + 1n} {vdd})
V_start     START_SOURCE 0 pwl(0 0 {start_time} 0 {start_time + 1n} {vdd})
X_steer     STEER_SOURCE STEER VDD 0 logic_drive
X_rx_en     RX_EN_SOURCE RX_EN VDD 0 logic_drive
X_por       POR_SOURCE   POR_N VDD 0 logic_drive
X_start     START_SOURCE START VDD 0 logic_drive

* codes as bench levels
V_ch3 CH3 0 {vdd * floor(code_high / 8)}
V_ch2 CH2 0 {vdd * (floor(code_high / 4) - 2 * floor(code_high / 8))}
V_ch1 CH1 0 {vdd * (floor(code_high / 2) - 2 * floor(code_high / 4))}
V_ch0 CH0 0 {vdd * (code_high - 2 * floor(code_high / 2))}
V_cl3 CL3 0 {vdd * floor(code_low / 8)}
V_cl2 CL2 0 {vdd * (floor(code_low / 4) - 2 * floor(code_low / 8))}
V_cl1 CL1 0 {vdd * (floor(code_low / 2) - 2 * floor(code_low / 4))}
V_cl0 CL0 0 {vdd * (code_low - 2 * floor(code_low / 2))}

* ------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------

A_to_logic  [STEER RX_EN POR_N START DECISION CH3 CH2 CH1 CH0 CL3 CL2 CL1 CL0]
+           [d_steer d_rst_n d_por_n d_start d_decision d_ch3 d_ch2 d_ch1 d_ch0
+            d_cl3 d_cl2 d_cl1 d_cl0] to_logic
A_sequencer [d_steer d_rst_n d_por_n d_start d_decision d_ch3 d_ch2 d_ch1 d_ch0
+            d_cl3 d_cl2 d_cl1 d_cl0]
+           [d_gain_hi d_test_en d_code3 d_code2 d_code1 d_code0 d_thsel d_ratio d_capture d_sdo
+            d_done]
+           sequencer_model
A_to_analog [d_gain_hi d_test_en d_code3 d_code2 d_code1 d_code0 d_thsel d_ratio d_capture d_sdo
+            d_done]
+           [GAIN_RAW TEST_RAW CODE3_RAW CODE2_RAW CODE1_RAW CODE0_RAW THSEL_RAW RATIO_RAW CAPTURE_RAW
+            SDO_RAW DONE_RAW]
+           to_analog

.model to_logic  adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=100p fall_delay=100p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1n t_fall=1n)
.model sequencer_model d_cosim simulation="$ROOT/build/sequencer_cosim"

* sequencer outputs through kit inverters
X_gain      GAIN_RAW  GAIN_HI VDD 0 logic_drive
X_test      TEST_RAW  TEST_EN VDD 0 logic_drive
X_code3     CODE3_RAW CODE3   VDD 0 logic_drive
X_code2     CODE2_RAW CODE2   VDD 0 logic_drive
X_code1     CODE1_RAW CODE1   VDD 0 logic_drive
X_code0     CODE0_RAW CODE0   VDD 0 logic_drive
X_thsel     THSEL_RAW THSEL   VDD 0 logic_drive
X_ratio     RATIO_RAW RATIO   VDD 0 logic_drive
X_capture   CAPTURE_RAW CAPTURE VDD 0 logic_drive
X_sdo       SDO_RAW   SDO     VDD 0 logic_drive
X_done      DONE_RAW  DONE    VDD 0 logic_drive
C_sdo       SDO  0 20f
C_done      DONE 0 20f

Xdut VDD 0 IN OUT IREF RX_EN GAIN_HI TEST_EN CODE3 CODE2 CODE1 CODE0 STEER THSEL
+    RATIO CAPTURE VTH_A VTH_B VTREF DECISION cmut_rx

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 37u 0 2n
wrdata selftest.txt v(steer) v(done) v(sdo) v(out) v(decision) v(gain_hi) v(thsel) v(test_en)
+   v(ratio) v(capture)
.endc
