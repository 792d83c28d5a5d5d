* tia_loop: TIA loop gain at both settings, probe at OUT

.include blocks.inc
.param gain_level={vdd}

* receive controls
V_rx_en     RX_EN_SOURCE 0 {vdd}
V_gain      GAIN_SOURCE  0 {gain_level}
V_low       LOW_SOURCE   0 0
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

* loop probe between the core output and its loads
V_probe     LOAD DRIVER  dc 0 ac 1
I_probe     0 LOAD       dc 0 ac 0
R_sense     VREG_CORE SENSE 0.1
R_damp_sense VREG_CORE DAMP_SENSE 0.1
R_injected  INJECTED IN_CORE 0.1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* high gain
ac dec 20 1k 10g
let in_core = v(in_core)
let driver = v(driver)
let load = v(load)
wrdata high_voltage.txt driver load in_core
alter @V_probe[acmag] = 0
alter @I_probe[acmag] = 1
ac dec 20 1k 10g
let probe_current = i(v_probe)
wrdata high_current.txt probe_current

* low gain
alter V_gain dc = 0
alter @V_probe[acmag] = 1
alter @I_probe[acmag] = 0
ac dec 20 1k 10g
let in_core = v(in_core)
let driver = v(driver)
let load = v(load)
wrdata low_voltage.txt driver load in_core
alter @V_probe[acmag] = 0
alter @I_probe[acmag] = 1
ac dec 20 1k 10g
let probe_current = i(v_probe)
wrdata low_current.txt probe_current
.endc
.end
