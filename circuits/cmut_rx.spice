* ------------------------------------------------------------------
* cmut_rx.spice: CMUT receive channel top level
* ------------------------------------------------------------------

.subckt cmut_rx VDD VSS IN OUT IREF RX_EN GAIN_HI TEST_EN CODE3 CODE2 CODE1 CODE0
+ STEER THSEL RATIO CAPTURE VTH_A VTH_B VTREF DECISION

* ------------------------------------------------------------------
* Signal path
* ------------------------------------------------------------------

Xcore       IN_CORE OUT_CORE VREG_CORE VNW VSS                     tia_core
Xbank       IN_CORE OUT_CORE GAIN_HI VDD VNW VSS                    feedback_bank

* ------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------

* Both loops sense the rail at the core end of the VREG strap, so they hold
* it where the fingers draw from it.
Xregulator  VDD VSS IREF RX_EN TEST_EN VREG VREG_CORE VREG_CORE VNW BIAS_INJ BIAS_CMP
+           replica_regulator

* ------------------------------------------------------------------
* Self-test
* ------------------------------------------------------------------

Xinjector   VDD VSS VNW IN_CORE CODE3 CODE2 CODE1 CODE0 STEER TEST_EN BIAS_INJ test_injector
Xcomparator VDD VSS OUT_CORE VTH_A VTH_B VTREF THSEL RATIO CAPTURE STEER TEST_EN BIAS_CMP
+           DECISION comparator

* ------------------------------------------------------------------
* Wire estimates between blocks
* ------------------------------------------------------------------

* input and output straps, metal 2, about 60 um each
R_in_wire   IN IN_CORE                       1.5
R_out_wire  OUT_CORE OUT                     1.5
C_in_wire   IN_CORE VSS                      8f
C_out_wire  OUT_CORE VSS                     6f
C_in_out    IN_CORE OUT_CORE                 0.5f

* VREG strap, metal 3, about 80 um
R_vreg_wire VREG VREG_CORE                   0.5
C_vreg_wire VREG_CORE VSS                    10f

* bias lines to the self-test blocks, about 150 um each
C_bias_inj  BIAS_INJ VSS                     12f
C_bias_cmp  BIAS_CMP VSS                     12f

* well bias to the core, the bank and the injector, about 150 um
C_vnw_wire  VNW VSS                          12f

.ends cmut_rx
