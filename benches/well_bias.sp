* well_bias: shift of the well bias VNW between receive and test mode

.include fixture.spice
.include ../circuits/cmut_rx.spice

.param vcmut=0.545 vtref=0.45

* supply, reference, element, next stage and thresholds
V_supply    SUPPLY 0     {vdd}
R_supply    SUPPLY VDD   1
I_ref       VDD    IREF  10u
V_cmut      VCMUT  0     {vcmut}
X_element   IN VCMUT     cmut_element
X_stage     OUT 0        next_stage
X_thresholds VTREF VTH_A VTH_B 0 thresholds

* receive at high gain up to 120 us, then test mode with STEER low and CODE = 15
V_high      HIGH_SOURCE  0 {vdd}
V_low       LOW_SOURCE   0 0
V_test      TEST_SOURCE  0 pwl(0 0 120u 0 120.001u {vdd})
X_rx_en     HIGH_SOURCE  RX_EN   VDD 0 logic_drive
X_gain      HIGH_SOURCE  GAIN_HI VDD 0 logic_drive
X_test      TEST_SOURCE  TEST_EN VDD 0 logic_drive
X_code3     HIGH_SOURCE  CODE3   VDD 0 logic_drive
X_code2     HIGH_SOURCE  CODE2   VDD 0 logic_drive
X_code1     HIGH_SOURCE  CODE1   VDD 0 logic_drive
X_code0     HIGH_SOURCE  CODE0   VDD 0 logic_drive
X_steer     LOW_SOURCE   STEER   VDD 0 logic_drive
X_thsel     LOW_SOURCE   THSEL   VDD 0 logic_drive
X_ratio     LOW_SOURCE   RATIO   VDD 0 logic_drive
X_capture   LOW_SOURCE   CAPTURE VDD 0 logic_drive
C_decision  DECISION 0 20f

Xdut VDD 0 IN OUT IREF RX_EN GAIN_HI TEST_EN CODE3 CODE2 CODE1 CODE0 STEER THSEL
+    RATIO CAPTURE VTH_A VTH_B VTREF DECISION cmut_rx

.control
set num_threads=1
save v(vdd) v(xdut.vnw)

* A transient and not two operating points, because a failed operating
* point silently becomes a transient one and would leave the well filter
* (13 to 15 us) unsettled. Each mode runs 120 us, at least eight time
* constants, and its last two 10 us averages must agree within 0.05 mV.
tran 100n 240u 0 500n
meas tran vdd_receive avg v(vdd) from=110u to=120u
meas tran well_receive avg v(xdut.vnw) from=110u to=120u
meas tran well_receive_early avg v(xdut.vnw) from=100u to=110u
meas tran well_test avg v(xdut.vnw) from=230u to=240u
meas tran well_test_early avg v(xdut.vnw) from=220u to=230u
let drift_mv = 1e3 * max(abs(well_receive - well_receive_early), abs(well_test - well_test_early))

* vnw_drop_mv is positive when test mode pulls VNW down, and vnw_shift_mv
* is its magnitude. vnw_receive_mv is positive with VNW below VDD.
let vnw_receive_mv = 1e3 * (vdd_receive - well_receive)
let vnw_drop_mv = 1e3 * (well_receive - well_test)
let vnw_shift_mv = abs(vnw_drop_mv)
echo "well_drift_mv = $&drift_mv"
echo "vnw_receive_mv = $&vnw_receive_mv"
echo "vnw_drop_mv = $&vnw_drop_mv"
if drift_mv gt 0.05
  echo "well_bias: VNW still moving at the end of a mode, no shift given"
else
  echo "vnw_shift_mv = $&vnw_shift_mv"
end
.endc
.end
