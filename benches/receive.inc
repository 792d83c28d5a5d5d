* ------------------------------------------------------------------
* receive.inc: channel in receive mode, test off
* ------------------------------------------------------------------

.include fixture.spice
.include ../circuits/cmut_rx.spice

.param vcmut=0.545 vtref=0.45 gain_level={vdd}

* supply, reference and RX_EN, flat unless a deck asks for a power-up
.param supply_start={vdd} ramp_time=1u rx_off_time=1 rx_on_time=2
V_supply    SUPPLY 0     pwl(0 {supply_start} {ramp_time} {vdd})
R_supply    SUPPLY VDD   1
I_ref       VDD    IREF  pwl(0 {10u * supply_start / vdd} {ramp_time} 10u)
V_rx_en     RX_EN_SOURCE 0 pwl(0 {supply_start} {ramp_time} {vdd} {rx_off_time} {vdd}
+                          {rx_off_time + 1n} 0 {rx_on_time} 0 {rx_on_time + 1n} {vdd})

* element, next stage and thresholds
V_cmut      VCMUT  0     {vcmut}
X_element   IN VCMUT     cmut_element
X_stage     OUT 0        next_stage
X_thresholds VTREF VTH_A VTH_B 0 thresholds

* controls
V_gain      GAIN_SOURCE   0 {gain_level}
V_low       LOW_SOURCE    0 0
X_rx_en     RX_EN_SOURCE RX_EN   VDD 0 logic_drive
X_gain      GAIN_SOURCE  GAIN_HI VDD 0 logic_drive
X_test      LOW_SOURCE   TEST_EN VDD 0 logic_drive
X_code3     LOW_SOURCE   CODE3   VDD 0 logic_drive
X_code2     LOW_SOURCE   CODE2   VDD 0 logic_drive
X_code1     LOW_SOURCE   CODE1   VDD 0 logic_drive
X_code0     LOW_SOURCE   CODE0   VDD 0 logic_drive
X_steer     LOW_SOURCE   STEER   VDD 0 logic_drive
X_thsel     LOW_SOURCE   THSEL   VDD 0 logic_drive
X_ratio     LOW_SOURCE   RATIO   VDD 0 logic_drive
X_capture   LOW_SOURCE   CAPTURE VDD 0 logic_drive

Xdut VDD 0 IN OUT IREF RX_EN GAIN_HI TEST_EN CODE3 CODE2 CODE1 CODE0 STEER THSEL
+    RATIO CAPTURE VTH_A VTH_B VTREF DECISION cmut_rx
