* regulator_loop: main, damper and composite loops of the regulator

.include blocks.inc

* receive controls, high gain
V_rx_en     RX_EN_SOURCE 0 {vdd}
V_high      HIGH_SOURCE  0 {vdd}
V_low       LOW_SOURCE   0 0
X_rx_en     RX_EN_SOURCE RX_EN   VDD 0 logic_drive
X_gain      HIGH_SOURCE  GAIN_HI VDD 0 logic_drive
X_test      LOW_SOURCE   TEST_EN VDD 0 logic_drive
X_code3     LOW_SOURCE   CODE3   VDD 0 logic_drive
X_code2     LOW_SOURCE   CODE2   VDD 0 logic_drive
X_code1     LOW_SOURCE   CODE1   VDD 0 logic_drive
X_code0     LOW_SOURCE   CODE0   VDD 0 logic_drive
X_steer     LOW_SOURCE   STEER   VDD 0 logic_drive
X_thsel     LOW_SOURCE   THSEL   VDD 0 logic_drive
X_ratio     LOW_SOURCE   RATIO   VDD 0 logic_drive
X_capture   LOW_SOURCE   CAPTURE VDD 0 logic_drive
R_out_join  DRIVER LOAD            0.1
R_injected  INJECTED IN_CORE       0.1

* ------------------------------------------------------------------
* Loop probe
* ------------------------------------------------------------------

* The probe sits between the rail at the core and the two sense inputs.
* Both loops run in every break, as in the product. A loop is probed by
* moving its own sense input onto the probe while the other sense input
* stays on the rail, and the composite moves both.
V_probe     PROBE_LOAD VREG_DRIVER dc 0 ac 1
I_probe     0 PROBE_LOAD           dc 0 ac 0
R_rail      VREG_CORE VREG_DRIVER  0.1
R_main      PROBE_LOAD SENSE       0.1
R_main_rail VREG_CORE SENSE        1e12
R_damp      PROBE_LOAD DAMP_SENSE  0.1
R_damp_rail VREG_CORE DAMP_SENSE   1e12

* test current into the rail at the core, for its impedance with the loops closed
I_rail      0 VREG_CORE            dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ota_margin = @m.xregulator.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xregulator.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pass_margin = @m.xregulator.xpass1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xregulator.xpass1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "ota_vds_margin_v = $&ota_margin"
echo "pass_vds_margin_v = $&pass_margin"

* composite, both sense inputs on the probe
ac dec 20 100 1g
let driver = v(vreg_driver)
let load = v(probe_load)
wrdata composite_voltage.txt driver load
alter @V_probe[acmag] = 0
alter @I_probe[acmag] = 1
ac dec 20 100 1g
let probe_current = i(v_probe)
wrdata composite_current.txt probe_current

* rail impedance, in the band and below it
alter @I_probe[acmag] = 0
alter @I_rail[acmag] = 1
* A test source that never reached the rail leaves it at zero, so the
* figures are read only off a rail that moved.
ac dec 50 1meg 5meg
let rail = mag(v(vreg_core))
if vecmin(rail) > 0
  meas ac rail_impedance_ohm max rail from=1.3meg to=3.9meg
end
ac dec 50 1k 1meg
let rail = mag(v(vreg_core))
if vecmin(rail) > 0
  meas ac rail_peak_ohm max rail from=1k to=1meg
  meas ac rail_peak_hz max_at rail from=1k to=1meg
end
alter @I_rail[acmag] = 0

* OTA loop, the damper's sense on the rail
alter R_damp = 1e12
alter R_damp_rail = 0.1
alter @V_probe[acmag] = 1
ac dec 20 100 1g
let driver = v(vreg_driver)
let load = v(probe_load)
wrdata ota_voltage.txt driver load
alter @V_probe[acmag] = 0
alter @I_probe[acmag] = 1
ac dec 20 100 1g
let probe_current = i(v_probe)
wrdata ota_current.txt probe_current

* damper loop, the OTA's sense on the rail
alter R_damp = 0.1
alter R_damp_rail = 1e12
alter R_main = 1e12
alter R_main_rail = 0.1
alter @I_probe[acmag] = 0
alter @V_probe[acmag] = 1
ac dec 20 100 1g
let driver = v(vreg_driver)
let load = v(probe_load)
wrdata damper_voltage.txt driver load
alter @V_probe[acmag] = 0
alter @I_probe[acmag] = 1
ac dec 20 100 1g
let probe_current = i(v_probe)
wrdata damper_current.txt probe_current
.endc
.end
