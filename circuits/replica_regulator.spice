* ------------------------------------------------------------------
* replica_regulator.spice: replica-biased supply rail of the TIA core
* ------------------------------------------------------------------

.subckt replica_regulator VDD VSS IREF RX_EN TEST_EN VREG VSENSE DSENSE VNW BIAS_INJ BIAS_CMP

* ------------------------------------------------------------------
* Enable logic
* ------------------------------------------------------------------

XEP    RX_N   RX_EN  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XEN    RX_N   RX_EN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------
* Reference mirror
* ------------------------------------------------------------------

* Every copy is built from the same 1 uA unit, because narrow devices
* carry less current than their width ratio gives.
XREF1   IREF   IREF   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2   L=8    ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 1 uA unit, long for matching
XREF2   IREF   IREF   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2   L=8    ad=0.58 as=0.58 pd=4.58  ps=4.58
XREF3   IREF   IREF   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2   L=8    ad=0.58 as=0.58 pd=4.58  ps=4.58
XREF4   IREF   IREF   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2   L=8    ad=0.58 as=0.58 pd=4.58  ps=4.58
XREF5   IREF   IREF   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2   L=8    ad=0.58 as=0.58 pd=4.58  ps=4.58
XREF6   IREF   IREF   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2   L=8    ad=0.58 as=0.58 pd=4.58  ps=4.58
XREF7   IREF   IREF   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2   L=8    ad=0.58 as=0.58 pd=4.58  ps=4.58
XREF8   IREF   IREF   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2   L=8    ad=0.58 as=0.58 pd=4.58  ps=4.58
XREF9   IREF   IREF   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2   L=8    ad=0.58 as=0.58 pd=4.58  ps=4.58
XREF10  IREF   IREF   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2   L=8    ad=0.58 as=0.58 pd=4.58  ps=4.58
XMOFF  IREF   RX_N   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1   L=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ grounds the mirror gates in power-down

XFEED1  PBIAS  IREF   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2   L=8    ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 10 uA to the replica mirror
XFEED2  PBIAS  IREF   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2   L=8    ad=0.58 as=0.58 pd=4.58  ps=4.58
XFEED3  PBIAS  IREF   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2   L=8    ad=0.58 as=0.58 pd=4.58  ps=4.58
XFEED4  PBIAS  IREF   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2   L=8    ad=0.58 as=0.58 pd=4.58  ps=4.58
XFEED5  PBIAS  IREF   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2   L=8    ad=0.58 as=0.58 pd=4.58  ps=4.58
XFEED6  PBIAS  IREF   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2   L=8    ad=0.58 as=0.58 pd=4.58  ps=4.58
XFEED7  PBIAS  IREF   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2   L=8    ad=0.58 as=0.58 pd=4.58  ps=4.58
XFEED8  PBIAS  IREF   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2   L=8    ad=0.58 as=0.58 pd=4.58  ps=4.58
XFEED9  PBIAS  IREF   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2   L=8    ad=0.58 as=0.58 pd=4.58  ps=4.58
XFEED10 PBIAS  IREF   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2   L=8    ad=0.58 as=0.58 pd=4.58  ps=4.58

XTAIL1  TAIL   IREF   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2   L=8    ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 4 uA OTA tail
XTAIL2  TAIL   IREF   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2   L=8    ad=0.58 as=0.58 pd=4.58  ps=4.58
XTAIL3  TAIL   IREF   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2   L=8    ad=0.58 as=0.58 pd=4.58  ps=4.58
XTAIL4  TAIL   IREF   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2   L=8    ad=0.58 as=0.58 pd=4.58  ps=4.58

XMPD   PBIAS  PBIAS  VDD  VDD  sky130_fd_pr__pfet_01v8 W=20  L=1    ad=5.8  as=5.8  pd=40.58 ps=40.58  $ wide, so the copy needs only 0.11 V at ss_cold
XMPOFF PBIAS  RX_EN  VDD  VDD  sky130_fd_pr__pfet_01v8 W=1   L=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMPR   REPLICA PBIAS VDD  VDD  sky130_fd_pr__pfet_01v8 W=20  L=1    ad=5.8  as=5.8  pd=40.58 ps=40.58  $ 10 uA into the replica

* ------------------------------------------------------------------
* Replica finger
* ------------------------------------------------------------------

* Same W and L as one core finger, so the core draws sixteen times the
* replica current once VREG equals the replica's supply node.
XRN    TRIP   TRIP   VSS     VSS     sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRP    TRIP   TRIP   REPLICA VNW     sky130_fd_pr__pfet_01v8_lvt W=20 L=1   ad=5.8 as=5.8 pd=40.58 ps=40.58

* ------------------------------------------------------------------
* Reference filter
* ------------------------------------------------------------------

* 1 MOhm and 8 pF put the pole near 20 kHz. The bypass gate shorts the
* string until the start-up timer runs out.
XRF1   REPLICA F1     VSS  sky130_fd_pr__res_high_po W=0.35 L=90   $ 84 kOhm a unit, twelve in series
XRF2   F1     F2      VSS  sky130_fd_pr__res_high_po W=0.35 L=90
XRF3   F2     F3      VSS  sky130_fd_pr__res_high_po W=0.35 L=90
XRF4   F3     F4      VSS  sky130_fd_pr__res_high_po W=0.35 L=90
XRF5   F4     F5      VSS  sky130_fd_pr__res_high_po W=0.35 L=90
XRF6   F5     F6      VSS  sky130_fd_pr__res_high_po W=0.35 L=90
XRF7   F6     F7      VSS  sky130_fd_pr__res_high_po W=0.35 L=90
XRF8   F7     F8      VSS  sky130_fd_pr__res_high_po W=0.35 L=90
XRF9   F8     F9      VSS  sky130_fd_pr__res_high_po W=0.35 L=90
XRF10  F9     F10     VSS  sky130_fd_pr__res_high_po W=0.35 L=90
XRF11  F10    F11     VSS  sky130_fd_pr__res_high_po W=0.35 L=90
XRF12  F11    FILTERED VSS sky130_fd_pr__res_high_po W=0.35 L=90
XCF    FILTERED VSS   sky130_fd_pr__cap_mim_m3_1 W=63 L=63                                         $ 8 pF

XBPN   REPLICA BYPASS   FILTERED VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPP   REPLICA BYPASS_N FILTERED VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ carries the bypass at ss_cold, where the nfet has no overdrive

* ------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------

* The degeneration holds the OTA's Gm, and with it the crossover, within
* a narrow band over the corners.
XM1    MIRROR VSENSE   S1   VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ lvt, so the pair stays saturated with VREG at 1.3 V
XM2    GATE   FILTERED S2   VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRS1   S1     TAIL     VSS sky130_fd_pr__res_high_po W=0.35 L=22                              $ 20 kOhm, gm R near 1
XRS2   S2     TAIL     VSS sky130_fd_pr__res_high_po W=0.35 L=22
XM3    MIRROR MIRROR   VDD  VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ lvt, its gate level near the pass gate's
XM4    GATE   MIRROR   VDD  VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------
* Pass device
* ------------------------------------------------------------------

XPASS1 VREG   GATE     VDD  VDD sky130_fd_pr__pfet_01v8_lvt W=640 L=4 ad=185.6 as=185.6 pd=1280.58 ps=1280.58  $ L = 4 cuts gds, which sets the in-band supply rejection
XPASS2 VREG   GATE     VDD  VDD sky130_fd_pr__pfet_01v8_lvt W=640 L=4 ad=185.6 as=185.6 pd=1280.58 ps=1280.58  $ two halves, the kit bins stop at W = 640
XCC    GATE   VDD      sky130_fd_pr__cap_mim_m3_1 W=88 L=88                                                 $ dominant pole, sets the crossover
XGOFF  GATE   RX_EN    VDD  VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCREG  VREG   VSS      sky130_fd_pr__cap_mim_m3_1 W=100 L=100                                               $ 20 pF rail bypass
XDIS   VREG   RX_N     VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------
* Rail damper
* ------------------------------------------------------------------

* The main loop crosses over near 60 kHz, so in the signal band only the
* damper holds VREG. It senses the rail at the core through C1 (DSENSE),
* amplifies in XDA against a current-source load and drives the shunt pfet
* XSH through C2, which holds the rail near 60 Ohm from 1.3 to 3.9 MHz, so
* the core pfets add their gm. The load's gate follows DAMP_D only below
* about 54 kHz and is held to VREG above. All three gates are biased through
* long resistors that the start-up window shorts.

* Where the main loop hands the rail over, the damper's coupling corners
* must add little phase lead, or the two loops cancel and the rail rings.
* C1 and C2 therefore sit near 11 kHz, and the load turns into a current
* source only near the main loop's crossover.
XC1    DSENSE  DAMP_IN  sky130_fd_pr__cap_mim_m3_1 W=63 L=63                                      $ 8 pF, corner near 11 kHz
XRB1   DAMP_IN DI1     VSS  sky130_fd_pr__res_high_po W=0.35 L=200   $ 186 kOhm a unit, 1.9 MOhm in all
XRB2   DI1     DI2     VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRB3   DI2     DI3     VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRB4   DI3     DI4     VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRB5   DI4     DI5     VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRB6   DI5     DI6     VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRB7   DI6     DI7     VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRB8   DI7     DI8     VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRB9   DI8     DI9     VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRB10  DI9     DAMP_BN VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XDAB   DAMP_IN BYPASS  DAMP_BN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDBIAS DAMP_BN DAMP_BN VSS  VSS sky130_fd_pr__nfet_01v8_lvt W=1  L=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ sets DAMP_IN, and so XDA's current
XDFEED DAMP_BN PBIAS   VDD  VDD sky130_fd_pr__pfet_01v8     W=4 L=1   ad=1.16 as=1.16 pd=8.58  ps=8.58
XDA    DAMP_D  DAMP_IN VSS  VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 27 uA at tt, gm near 0.4 mS

* current-source load, a diode below 20 kHz
XDL    DAMP_D  LOAD_G  VREG VREG sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ source on VREG, so supply ripple never reaches DAMP_D
XRL1   DAMP_D  LG1     VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRL2   LG1     LG2     VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRL3   LG2     LG3     VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRL4   LG3     LG4     VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRL5   LG4     LG5     VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRL6   LG5     LG6     VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRL7   LG6     LG7     VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRL8   LG7     LG8     VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRL9   LG8     LG9     VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRL10  LG9     LOAD_G  VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XCL    LOAD_G  VREG    sky130_fd_pr__cap_mim_m3_1 W=28 L=28                                       $ 1.6 pF to VREG, 54 kHz with the string
XLBN   DAMP_D  BYPASS   LOAD_G VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLBP   DAMP_D  BYPASS_N LOAD_G VREG sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XC2    DAMP_D  SHUNT_G  sky130_fd_pr__cap_mim_m3_1 W=63 L=63                                      $ 8 pF, corner near 11 kHz with the gate string
XRG1   SHUNT_G SI1     VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRG2   SI1     SI2     VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRG3   SI2     SI3     VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRG4   SI3     SI4     VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRG5   SI4     SI5     VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRG6   SI5     SI6     VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRG7   SI6     SI7     VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRG8   SI7     SI8     VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRG9   SI8     SI9     VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRG10  SI9     SHUNT_B VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XSHB   SHUNT_G BYPASS  SHUNT_B VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSBIAS SHUNT_B SHUNT_B VREG VREG sky130_fd_pr__pfet_01v8_lvt W=6  L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 2 uA copy, DIBL makes XSH carry about 29 uA at tt
XSSRC1 SHUNT_B IREF    VSS  VSS sky130_fd_pr__nfet_01v8     W=2  L=8    ad=0.58 as=0.58 pd=4.58  ps=4.58   $ two units, 2 uA into the shunt's bias copy
XSSRC2 SHUNT_B IREF    VSS  VSS sky130_fd_pr__nfet_01v8     W=2  L=8    ad=0.58 as=0.58 pd=4.58  ps=4.58
XSH    VSS     SHUNT_G VREG VREG sky130_fd_pr__pfet_01v8_lvt W=36 L=0.35 ad=10.4 as=10.4 pd=72.58  ps=72.58   $ gm sets the rail's 60 Ohm, W limited by the damper's 45 degrees at ff_hot

* ------------------------------------------------------------------
* Well bias
* ------------------------------------------------------------------

* VNW is VDD through two RC sections (1.9 MOhm and 4 pF, then 0.93 MOhm and
* 2 pF), so supply ripple in the signal band stays off the n-wells of the
* core, the replica and the injector's output cascodes, whose body effect
* would carry it to OUT. It carries only junction leakage, and the start-up
* window shorts both strings so the wells come up with VDD.
XRW1   VDD     W1      VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRW2   W1      W2      VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRW3   W2      W3      VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRW4   W3      W4      VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRW5   W4      W5      VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRW6   W5      W6      VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRW7   W6      W7      VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRW8   W7      W8      VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRW9   W8      W9      VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRW10  W9      WELL_F  VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XCW1   WELL_F  VSS     sky130_fd_pr__cap_mim_m3_1 W=45 L=45                                       $ 4 pF, 21 kHz with the first string
XRW11  WELL_F  W11     VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRW12  W11     W12     VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRW13  W12     W13     VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRW14  W13     W14     VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XRW15  W14     VNW     VSS  sky130_fd_pr__res_high_po W=0.35 L=200
XCW2   VNW     VSS     sky130_fd_pr__cap_mim_m3_1 W=32 L=32                                       $ 2 pF, 85 kHz with the second
XWBP1  WELL_F  BYPASS_N VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWBP2  VNW     BYPASS_N WELL_F VNW sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------
* Pass-gate pre-bias
* ------------------------------------------------------------------

* For the start-up window the gate hangs on a 1/22 copy of the pass
* device carrying the replica current, so the rail starts near its level.
* The ratio covers the core and the damper's shunt current.
XPCOPY PRESET PRESET   VDD  VDD sky130_fd_pr__pfet_01v8_lvt W=58 L=4    ad=16.8 as=16.8 pd=116.58 ps=116.58  $ 1280 um over 22
XPSRC1  PRESET IREF     PS   VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSRC2  PRESET IREF     PS   VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSRC3  PRESET IREF     PS   VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSRC4  PRESET IREF     PS   VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSRC5  PRESET IREF     PS   VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSRC6  PRESET IREF     PS   VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSRC7  PRESET IREF     PS   VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSRC8  PRESET IREF     PS   VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSRC9  PRESET IREF     PS   VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSRC10 PRESET IREF     PS   VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSW   PS     BYPASS   VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPJN   GATE   BYPASS   PRESET VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPJP   GATE   BYPASS_N PRESET VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------
* Start-up timer
* ------------------------------------------------------------------

* TIMER charges from zero after power-up or RX_EN, and the window closes
* when it crosses the inverter threshold, about 5 us later.
XTSRC  TIMER  PBIAS    VDD  VDD sky130_fd_pr__pfet_01v8 W=1 L=5 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ about 0.2 uA
XTCAP  TIMER  VSS      sky130_fd_pr__cap_mim_m3_1 W=24 L=24                                        $ 1.2 pF
XTRST  TIMER  RX_N     VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTIP   BYPASS TIMER    VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long, to limit crowbar current on the slow ramp
XTIN   BYPASS TIMER    VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTBP   BYPASS_N BYPASS VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTBN   BYPASS_N BYPASS VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------
* Self-test bias
* ------------------------------------------------------------------

XBIS   BIAS_INJ TEST_EN INJ_S VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBI1   INJ_S    IREF    VSS   VSS sky130_fd_pr__nfet_01v8 W=2 L=8    ad=0.58 as=0.58 pd=4.58 ps=4.58   $ four units, 4.0 uA, so the injector scale averages their mismatch
XBI2   INJ_S    IREF    VSS   VSS sky130_fd_pr__nfet_01v8 W=2 L=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
XBI3   INJ_S    IREF    VSS   VSS sky130_fd_pr__nfet_01v8 W=2 L=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
XBI4   INJ_S    IREF    VSS   VSS sky130_fd_pr__nfet_01v8 W=2 L=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
XBCS   BIAS_CMP TEST_EN CMP_S VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBC    CMP_S    IREF    VSS   VSS sky130_fd_pr__nfet_01v8 W=2 L=8    ad=0.58 as=0.58 pd=4.58 ps=4.58   $ one unit, 1.0 uA for the comparator tails

* ------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------

C_gate    GATE     VSS  15f
C_replica REPLICA  VSS  5f
C_filter  FILTERED VSS  5f
C_iref    IREF     VSS  20f
C_damp_in DAMP_IN  VSS  5f
C_damp_d  DAMP_D   VSS  5f
C_load_g  LOAD_G   VSS  5f
C_well    VNW      VSS  5f
C_shunt_g SHUNT_G  VSS  8f
C_timer   TIMER    VSS  3f

.ends replica_regulator
