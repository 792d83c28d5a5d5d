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
* Each loop is opened in turn by moving its sense input off the probe: the
* OTA's input onto a 1 GOhm, 1 F hold of the rail, which keeps its DC
* level, and the damper's AC-coupled input onto ground.
V_probe     PROBE_LOAD VREG_DRIVER dc 0 ac 1
I_probe     0 PROBE_LOAD           dc 0 ac 0
R_rail      VREG_CORE VREG_DRIVER  0.1
R_main      PROBE_LOAD SENSE       0.1
R_main_hold VREG_CORE SENSE_HOLD   1g
C_main_hold SENSE_HOLD 0           1
R_main_open SENSE_HOLD SENSE       1e12
R_damp      PROBE_LOAD DAMP_SENSE  0.1
R_damp_open DAMP_SENSE 0           1e12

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

* both loops closed
ac dec 20 100 1g
let driver = v(vreg_driver)
let load = v(probe_load)
wrdata composite_voltage.txt driver load
alter @V_probe[acmag] = 0
alter @I_probe[acmag] = 1
ac dec 20 100 1g
let probe_current = i(v_probe)
wrdata composite_current.txt probe_current

* rail impedance
alter @I_probe[acmag] = 0
alter @I_rail[acmag] = 1
ac dec 50 1meg 5meg
let rail = mag(v(vreg_core))
meas ac rail_impedance_ohm max rail from=1.3meg to=3.9meg
alter @I_rail[acmag] = 0

* main loop, damper opened
alter R_damp = 1e12
alter R_damp_open = 0.1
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

* damper loop, main loop opened
alter R_damp = 0.1
alter R_damp_open = 1e12
alter R_main = 1e12
alter R_main_open = 0.1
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
