* ------------------------------------------------------------------
* comparator.spice: self-test threshold comparator with SR latch
* ------------------------------------------------------------------

.subckt comparator VDD VSS VREG OUT VTH_A VTH_B VTREF THSEL STEER TEST_EN BIAS DECISION

* ------------------------------------------------------------------
* Trip-point reference
* ------------------------------------------------------------------

* One whole core finger on VREG, so TRIP follows the rest level of OUT over
* corners. A quarter finger tripped 11 to 12 mV high from the kit's
* narrow-width terms. W and L must stay in step with tia_core. The core's
* wells sit on VNW, which equals VDD at DC, and this finger runs in test
* mode only, so its well stays on VDD.
XTN    TRIP     TRIP     TRS    VSS   sky130_fd_pr__nfet_01v8_lvt  W=8     L=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58   $ core finger, 10 uA in test only
XTP    TRIP     TRIP     VREG   VDD   sky130_fd_pr__pfet_01v8_lvt  W=20    L=1     ad=5.8    as=5.8    pd=40.58  ps=40.58
XTS    TRS      TEST_EN  VSS    VSS   sky130_fd_pr__nfet_01v8      W=16    L=0.15  ad=4.64   as=4.64   pd=32.58  ps=32.58   $ full VDD on the gate, shifts TRIP by about 0.3 mV

* ------------------------------------------------------------------
* Threshold multiplexer
* ------------------------------------------------------------------

* Logic pfets use L=0.25 throughout. At L=0.15 a pfet_01v8 leaks about
* 50 nA per um at ff_hot, far above the 10 nA budget with TEST_EN low.
XSLP   THSEL_N  THSEL    VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XSLN   THSEL_N  THSEL    VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42

XGAN   VTH      THSEL_N  VTH_A  VSS   sky130_fd_pr__nfet_01v8      W=1     L=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ the nfet carries the low thresholds
XGAP   VTH      THSEL    VTH_A  VDD   sky130_fd_pr__pfet_01v8      W=1     L=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XGBN   VTH      THSEL    VTH_B  VSS   sky130_fd_pr__nfet_01v8      W=1     L=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XGBP   VTH      THSEL_N  VTH_B  VDD   sky130_fd_pr__pfet_01v8      W=1     L=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------
* Strobe
* ------------------------------------------------------------------

* The falling edge of STEER strobes the comparator directly. The injector
* keeps its current on for 30 to 50 ns after that edge, so the decision is
* made while OUT is still held at its stepped level.
XKP    STEER_N  STEER    VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XKN    STEER_N  STEER    VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42

XRP1   RST      STEER_N  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XRP2   RST      TEST_EN  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XRN1   RST      STEER_N  RS     VSS   sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26
XRN2   RS       TEST_EN  VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26

* ------------------------------------------------------------------
* Tail currents
* ------------------------------------------------------------------

* enable
XEP    TEN_N    TEST_EN  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XEN    TEN_N    TEST_EN  VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42

* reference
XBD    BIAS     BIAS     VDD    VDD   sky130_fd_pr__pfet_01v8      W=2     L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58    $ 1.0 uA reference, same unit as the injector
XBOFF  BIAS     TEST_EN  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26    $ parks the mirror at VDD in receive

* mirror units
XM1A   T1       BIAS     VDD    VDD   sky130_fd_pr__pfet_01v8      W=2     L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58    $ two units, 2.0 uA a tail
XM1B   T1       BIAS     VDD    VDD   sky130_fd_pr__pfet_01v8      W=2     L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM2A   T2       BIAS     VDD    VDD   sky130_fd_pr__pfet_01v8      W=2     L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM2B   T2       BIAS     VDD    VDD   sky130_fd_pr__pfet_01v8      W=2     L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58

* The tail switches follow TEST_EN and not the strobe. With the tails
* running through reset, the pair sources do not jump at the strobe, so TRIP
* and VTH take no kick and both pairs start from their static split.
XW1    S1       TEN_N    T1     VDD   sky130_fd_pr__pfet_01v8      W=2     L=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58    $ wide, so the mirror keeps its headroom
XW2    S2       TEN_N    T2     VDD   sky130_fd_pr__pfet_01v8      W=2     L=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58

* ------------------------------------------------------------------
* Input pairs
* ------------------------------------------------------------------

* All four inputs share one well tied to S1. Pair 2 runs about 0.1 V lower
* in common mode, and the reverse bias lifts S2 towards S1, so both pairs
* keep about the same drain headroom while P and Q integrate.
XI1P   AP       OUT      S1     S1    sky130_fd_pr__pfet_01v8_lvt  W=2     L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58    $ long, steers 0.72 of the tail at 250 mV
XI1Q   AQ       TRIP     S1     S1    sky130_fd_pr__pfet_01v8_lvt  W=2     L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XI2P   AP       VTREF    S2     S1    sky130_fd_pr__pfet_01v8_lvt  W=2     L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XI2Q   AQ       VTH      S2     S1    sky130_fd_pr__pfet_01v8_lvt  W=2     L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58

* cascodes
XCAP   P        VSS      AP     VDD   sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58    $ gate at VSS holds the input drains near 0.7 V
XCAQ   Q        VSS      AQ     VDD   sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58

* ------------------------------------------------------------------
* Regeneration
* ------------------------------------------------------------------

XCPP   OP       ON       P      P     sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ well on its own source, turns on near 0.4 V
XCPQ   ON       OP       Q      Q     sky130_fd_pr__pfet_01v8_lvt  W=1     L=0.35  ad=0.29   as=0.29   pd=2.58   ps=2.58
XCNP   OP       ON       VSS    VSS   sky130_fd_pr__nfet_01v8_lvt  W=1     L=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58    $ lvt starts regeneration earlier, 2 mV less offset
XCNQ   ON       OP       VSS    VSS   sky130_fd_pr__nfet_01v8_lvt  W=1     L=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58

* reset
XZP    P        RST      VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
XZQ    Q        RST      VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
XZOP   OP       RST      VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
XZON   ON       RST      VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42

* ------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------

XLP1   LA       ON       VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XLP2   QL       QL_N     LA     VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XLN1   QL       ON       VSS    VSS   sky130_fd_pr__nfet_01v8      W=1.68  L=0.15  ad=0.49   as=0.49   pd=3.94   ps=3.94    $ OP and ON sit near 1 V at the decision
XLN2   QL       QL_N     VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42

XLP3   LC       OP       VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XLP4   QL_N     QL       LC     VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XLN3   QL_N     OP       VSS    VSS   sky130_fd_pr__nfet_01v8      W=1.68  L=0.15  ad=0.49   as=0.49   pd=3.94   ps=3.94
XLN4   QL_N     QL       VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42

* output buffer
XOP    DECISION QL_N     VDD    VDD   sky130_fd_pr__pfet_01v8      W=1.68  L=0.25  ad=0.49   as=0.49   pd=3.94   ps=3.94    $ drives 20 fF and a kit inverter
XON    DECISION QL_N     VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26

* ------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------

* bias and reference lines, metal 1, about 40 um each
CW1    BIAS  VSS  4f
CW2    TRIP  VSS  3f
CW3    VTH   VSS  3f
CW4    RST   VSS  4f

* latch core
CW5    S1    VSS  2f
CW6    S2    VSS  2f
CW7    AP    VSS  1f
CW8    AQ    VSS  1f
CW9    P     VSS  1f
CW10   Q     VSS  1f
CW11   OP    VSS  1.5f
CW12   ON    VSS  1.5f
CW13   QL    VSS  1f
CW14   QL_N  VSS  1f

.ends comparator
