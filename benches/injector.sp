* injector: injected current against code, TIA at low gain

.include blocks.inc

* test controls, low gain, STEER held high
V_rx_en     RX_EN_SOURCE 0 {vdd}
V_high      HIGH_SOURCE  0 {vdd}
V_low       LOW_SOURCE   0 0
V_code3     CODE3_SOURCE 0 0
V_code2     CODE2_SOURCE 0 0
V_code1     CODE1_SOURCE 0 0
V_code0     CODE0_SOURCE 0 0
X_rx_en     RX_EN_SOURCE RX_EN   VDD 0 logic_drive
X_gain      LOW_SOURCE   GAIN_HI VDD 0 logic_drive
X_test      HIGH_SOURCE  TEST_EN VDD 0 logic_drive
X_code3     CODE3_SOURCE CODE3   VDD 0 logic_drive
X_code2     CODE2_SOURCE CODE2   VDD 0 logic_drive
X_code1     CODE1_SOURCE CODE1   VDD 0 logic_drive
X_code0     CODE0_SOURCE CODE0   VDD 0 logic_drive
X_steer     HIGH_SOURCE  STEER   VDD 0 logic_drive
X_thsel     LOW_SOURCE   THSEL   VDD 0 logic_drive
X_ratio     LOW_SOURCE   RATIO   VDD 0 logic_drive
X_capture   LOW_SOURCE   CAPTURE VDD 0 logic_drive

* ammeter between the injector and the TIA input
V_ammeter   INJECTED IN_CORE     0
R_sense     VREG_CORE SENSE      0.1
R_damp_sense VREG_CORE DAMP_SENSE 0.1
R_out_join  DRIVER LOAD          0.1

.control
set num_threads=1
op
let supply_level = v(supply)
set high = "$&supply_level"
echo "codes currents levels" > injector.txt
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit3 = floor($code / 8)
  let bit2 = floor($code / 4) - 2 * bit3
  let bit1 = floor($code / 2) - 4 * bit3 - 2 * bit2
  let bit0 = $code - 8 * bit3 - 4 * bit2 - 2 * bit1
  let level3 = bit3 * $high
  let level2 = bit2 * $high
  let level1 = bit1 * $high
  let level0 = bit0 * $high
  alter V_code3 dc = $&level3
  alter V_code2 dc = $&level2
  alter V_code1 dc = $&level1
  alter V_code0 dc = $&level0
  op
  let current = i(V_ammeter)
  let level = v(in_core)
  echo "$code $&current $&level" >> injector.txt
end
.endc
.end
