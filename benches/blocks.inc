* ------------------------------------------------------------------
* blocks.inc: channel blocks wired by the bench
* ------------------------------------------------------------------

* The loop and injector benches open one net of the channel, so they wire
* the five blocks here with the wire estimates of the channel top. The
* nets IN_CORE, DRIVER, LOAD, INJECTED, SENSE and DAMP_SENSE are joined
* by the deck.

.include fixture.spice

.param vcmut=0.545 vtref=0.45

V_supply    SUPPLY 0     {vdd}
R_supply    SUPPLY VDD   1
I_ref       VDD    IREF  10u

V_cmut      VCMUT  0     {vcmut}
X_element   IN VCMUT     cmut_element
X_stage     OUT 0        next_stage
X_thresholds VTREF VTH_A VTH_B 0 thresholds

Xcore       IN_CORE DRIVER VREG_CORE VNW 0                         tia_core
Xbank       IN_CORE LOAD GAIN_HI VDD VNW 0                         feedback_bank
Xregulator  VDD 0 IREF RX_EN TEST_EN VREG SENSE DAMP_SENSE VNW BIAS_INJ BIAS_CMP
+           replica_regulator
Xinjector   VDD 0 VNW INJECTED CODE3 CODE2 CODE1 CODE0 STEER TEST_EN BIAS_INJ test_injector
Xcomparator VDD 0 LOAD VTH_A VTH_B VTREF THSEL RATIO CAPTURE STEER TEST_EN BIAS_CMP DECISION
+           comparator

R_in_wire   IN IN_CORE          1.5
R_out_wire  LOAD OUT            1.5
C_in_wire   IN_CORE 0           8f
C_out_wire  LOAD 0              6f
C_in_out    IN_CORE LOAD        0.5f
R_vreg_wire VREG VREG_CORE      0.5
C_vreg_wire VREG_CORE 0         10f
C_bias_inj  BIAS_INJ 0          12f
C_bias_cmp  BIAS_CMP 0          12f
C_vnw_wire  VNW 0               12f
