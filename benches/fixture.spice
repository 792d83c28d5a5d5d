* ------------------------------------------------------------------
* fixture.spice: CMUT element, next stage and bench drivers
* ------------------------------------------------------------------

* element capacitance and its DC leakage path to the bias source
.subckt cmut_element IN BIAS
C_element   IN BIAS   5p
R_element   IN BIAS   1meg
.ends cmut_element

.subckt next_stage OUT VSS
R_stage     OUT VSS   250k
C_stage     OUT VSS   150f
.ends next_stage

* bench logic source through 100 Ohm and two kit inverters
.subckt logic_drive SOURCE OUT VDD VSS
R_source    SOURCE A  100
X_first     A   VSS VSS VDD VDD MID sky130_fd_sc_hd__inv_1
X_second    MID VSS VSS VDD VDD OUT sky130_fd_sc_hd__inv_1
.ends logic_drive

* bench thresholds through 1 kOhm
.subckt thresholds VTREF VTH_A VTH_B VSS
V_tref      TREF_SOURCE VSS  {vtref}
V_tha       THA_SOURCE  VSS  {vtref - 0.115}
V_thb       THB_SOURCE  VSS  {vtref - 0.220}
R_tref      TREF_SOURCE VTREF 1k
R_tha       THA_SOURCE  VTH_A 1k
R_thb       THB_SOURCE  VTH_B 1k
.ends thresholds
