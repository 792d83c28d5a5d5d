* ------------------------------------------------------------------
* test_injector.spice: 4-bit cascoded current-steering test injector
* ------------------------------------------------------------------

.subckt test_injector VDD VSS VNW IN CODE3 CODE2 CODE1 CODE0 STEER TEST_EN BIAS

* reference
* Four units share the 4 uA from the regulator, so the reference's own
* mismatch averages over four draws.
XMR0  REF1 BIAS VDD  VDD sky130_fd_pr__pfet_01v8 W=2    L=4    ad=0.58 as=0.58 pd=4.58  ps=4.58    $ unit replicas
XMR3  REF1 BIAS VDD  VDD sky130_fd_pr__pfet_01v8 W=2    L=4    ad=0.58 as=0.58 pd=4.58  ps=4.58
XMR4  REF1 BIAS VDD  VDD sky130_fd_pr__pfet_01v8 W=2    L=4    ad=0.58 as=0.58 pd=4.58  ps=4.58
XMR5  REF1 BIAS VDD  VDD sky130_fd_pr__pfet_01v8 W=2    L=4    ad=0.58 as=0.58 pd=4.58  ps=4.58
* XMR2's drain is the diode node BIAS, so its V_SD falls as VDD rises. At
* ff_hot it still keeps 0.28 V against a V_DSAT of 0.11 V, and a unit copies
* the reference within 0.1 % at the three corners.
XMR1  REF2 VSS  REF1 VDD sky130_fd_pr__pfet_01v8 W=4    L=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58    $ switch replica, always on, 1 um a unit
XMR2  BIAS VSS  REF2 VDD sky130_fd_pr__pfet_01v8 W=8    L=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58   $ cascode replica, 2 um a unit, so the unit drains match
XMOFF BIAS TEST_EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ parks the mirror at VDD in receive

* unit sources, 1.0 uA each
* Bit 0 alone sets the high-gain step of the self-test's ratio steps, so
* it is two parallel pairs in series: one unit's current with half its
* mismatch. The lower pair has a well of its own on U0M, because with the
* wells on VDD the body effect leaves a stack short (four in series read
* 6.6% low at tt). W is trimmed to stay within 0.6% of a unit at the
* three corners.
XMU1A SRC0 BIAS U0M  U0M sky130_fd_pr__pfet_01v8 W=1.88 L=4 ad=0.55 as=0.55 pd=4.46 ps=4.46
XMU1B SRC0 BIAS U0M  U0M sky130_fd_pr__pfet_01v8 W=1.88 L=4 ad=0.55 as=0.55 pd=4.46 ps=4.46
XMU1C U0M  BIAS VDD  VDD sky130_fd_pr__pfet_01v8 W=1.88 L=4 ad=0.55 as=0.55 pd=4.46 ps=4.46
XMU1D U0M  BIAS VDD  VDD sky130_fd_pr__pfet_01v8 W=1.88 L=4 ad=0.55 as=0.55 pd=4.46 ps=4.46
XMU2  SRC1 BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 8 um2 a unit for mismatch
XMU3  SRC1 BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4  SRC2 BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU5  SRC2 BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU6  SRC2 BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU7  SRC2 BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU8  SRC3 BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU9  SRC3 BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU10 SRC3 BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU11 SRC3 BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU12 SRC3 BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU13 SRC3 BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU14 SRC3 BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU15 SRC3 BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steering switches
XSI0  CI0 GI0 SRC0 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58     $ 1 um per unit, triode with VSG above 1.1 V
XSD0  CD0 GD0 SRC0 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XSI1  CI1 GI1 SRC1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSD1  CD1 GD1 SRC1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSI2  CI2 GI2 SRC2 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XSD2  CD2 GD2 SRC2 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XSI3  CI3 GI3 SRC3 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSD3  CD3 GD3 SRC3 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output cascodes
* In test mode the cascode gates sit at VSS. Above the switches the stack then needs only
* one pfet threshold, and IN and DUMP stay 0.3 V inside saturation at ff_hot.
* The cascodes at IN sit in a well on VNW, because their drain junctions on
* a VDD well carried supply ripple into IN at -30 dB. In receive their gates
* go to VNW, which turns them off, and the CI nodes are held at VSS. Left
* floating, CI followed VDD through the switches' junctions and carried
* ripple through the cascodes' wells onto VNW.
XKI0  IN   KGATE CI0 VNW sky130_fd_pr__pfet_01v8 W=2  L=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58     $ 2 um per unit keeps the units 0.38 V out of triode at ss_cold
XKD0  DUMP VSS CD0 VDD sky130_fd_pr__pfet_01v8 W=2  L=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
XKI1  IN   KGATE CI1 VNW sky130_fd_pr__pfet_01v8 W=4  L=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
XKD1  DUMP VSS CD1 VDD sky130_fd_pr__pfet_01v8 W=4  L=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
XKI2  IN   KGATE CI2 VNW sky130_fd_pr__pfet_01v8 W=8  L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKD2  DUMP VSS CD2 VDD sky130_fd_pr__pfet_01v8 W=8  L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKI3  IN   KGATE CI3 VNW sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XKD3  DUMP VSS CD3 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* XKGP is long because its source is VNW, fed through 2.8 MOhm. At L = 0.15
* it leaked 22 nA in test mode at ff_hot and pulled VNW down by 60 mV.
XKGP  KGATE TEST_EN VNW VNW sky130_fd_pr__pfet_01v8 W=1 L=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58   $ VNW is quiet, so no ripple reaches the gates
XKGN  KGATE TEST_EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKC0  CI0  TEN_B   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ holds CI at VSS in receive
XKC1  CI1  TEN_B   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKC2  CI2  TEN_B   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKC3  CI3  TEN_B   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* dump load
XMDUMP DUMP DUMP VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ near 0.55 V at half scale

* delay bias
XMC   NB   BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ 1.0 uA copy
XMNB  NB   NB   VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable and strobe gating
XEP   TEN_B TEST_EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XEN   TEN_B TEST_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XYP1  STEER_N STEER   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XYP2  STEER_N TEST_EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XYN1  STEER_N STEER   YS  VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XYN2  YS      TEST_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* falling-edge delay
* STEER strobes the comparator on its falling edge. The injected current must
* outlast that decision, so the steering signal rises with STEER and falls only
* after DELAY has been discharged by 1.0 uA (about 40 ns).
XDP   DELAY STEER_N VDD   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDN   DELAY STEER_N DS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDS   DS    NB      VSS   VSS sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1.0 uA discharge
XDR   DELAY TEN_B   VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ holds DELAY low in receive
XCD   DELAY VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4                                                     $ 40 ns with the gate load
XQP   DLY_N DELAY VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26   $ long, to limit crowbar current on the slow ramp
XQN   DLY_N DELAY VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
XRP   ROUTE DLY_N VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XRN   ROUTE DLY_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bit gates
XGP0  GI0 ROUTE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGQ0  GI0 CODE0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGN0  GI0 ROUTE GS0 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGM0  GS0 CODE0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XHP0  GD0 GI0   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XHN0  GD0 GI0   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

XGP1  GI1 ROUTE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGQ1  GI1 CODE1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGN1  GI1 ROUTE GS1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGM1  GS1 CODE1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XHP1  GD1 GI1   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XHN1  GD1 GI1   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

XGP2  GI2 ROUTE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGQ2  GI2 CODE2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGN2  GI2 ROUTE GS2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGM2  GS2 CODE2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XHP2  GD2 GI2   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XHN2  GD2 GI2   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

XGP3  GI3 ROUTE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGQ3  GI3 CODE3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGN3  GI3 ROUTE GS3 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGM3  GS3 CODE3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XHP3  GD3 GI3   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XHN3  GD3 GI3   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimates
CW1   BIAS  VSS 8f
CW2   SRC3  VSS 3f
CW3   DUMP  VSS 5f
CW4   ROUTE VSS 4f

.ends test_injector
