* ------------------------------------------------------------------
* comparator.spice: offset-cancelled step comparator with SR latch
* ------------------------------------------------------------------

.subckt comparator VDD VSS OUT VTH_A VTH_B VTREF THSEL RATIO CAPTURE STEER TEST_EN BIAS
+ DECISION

* ------------------------------------------------------------------
* Strobe and enable
* ------------------------------------------------------------------

* Logic pfets use L=0.25 throughout. At L=0.15 a pfet_01v8 leaks about
* 50 nA per um at ff_hot, far above the 10 nA budget with TEST_EN low.
XEP    TEN_N    TEST_EN  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XEN    TEN_N    TEST_EN  VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42

* STEER_N is low only while STEER is high in test mode
XKP1   STEER_N  STEER    VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XKP2   STEER_N  TEST_EN  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XKN1   STEER_N  STEER    KS     VSS   sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26
XKN2   KS       TEST_EN  VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26

XKQP   STEER_T  STEER_N  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XKQN   STEER_T  STEER_N  VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42

* The latch decides on STEER's fall and resets as HOLD falls, so its
* reset kick on the latch side lands while that side is still zeroed. The
* output latch keeps the decision.
XRP1   RST      STEER_N  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XRP2   RST      TEST_EN  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XRP3   RST      SETTLE   VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XRN1   RST      STEER_N  RS     VSS   sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26
XRN2   RS       TEST_EN  RT     VSS   sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26
XRN3   RT       SETTLE   VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26

* ------------------------------------------------------------------
* Phase timing
* ------------------------------------------------------------------

* HOLD follows STEER up at once and falls about 35 ns after STEER, when
* 1.0 uA has discharged it. The latch has decided by then, so the
* reference plate can return to its rest source, and the zeroing phase
* starts only after that, while the injector still holds OUT's step.
XMC    NB       BIAS     VDD    VDD   sky130_fd_pr__pfet_01v8      W=2     L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58    $ 1.0 uA copy
XMNB   NB       NB       VSS    VSS   sky130_fd_pr__nfet_01v8      W=1     L=2     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNO   NB       TEN_N    VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42    $ parks the sink in receive

XDP    HOLD     STEER_N  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XDN    HOLD     STEER_N  DS     VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
XDS    DS       NB       VSS    VSS   sky130_fd_pr__nfet_01v8      W=1     L=2     ad=0.29   as=0.29   pd=2.58   ps=2.58    $ 1.0 uA discharge
XDR    HOLD     TEN_N    VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42    $ holds HOLD low in receive
XCD    HOLD     VSS      sky130_fd_pr__cap_mim_m3_1  W=4  L=4                                                            $ 35 fF, 35 ns with the gate load

* slow ramp, so long devices limit the crowbar current
XHP1   HOLD_N   HOLD     VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.5   ad=0.24   as=0.24   pd=2.26   ps=2.26
XHN1   HOLD_N   HOLD     VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.5   ad=0.12   as=0.12   pd=1.42   ps=1.42

* Three more stages put the reference plate's move about 1 ns behind the
* zeroing switches at STEER's rise.
XHP2   SETTLE   HOLD_N   VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XHN2   SETTLE   HOLD_N   VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
XHP3   SETTLE_N SETTLE   VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XHN3   SETTLE_N SETTLE   VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
XHP4   PHASE    SETTLE_N VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XHN4   PHASE    SETTLE_N VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
XHP5   PHASE_N  PHASE    VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XHN5   PHASE_N  PHASE    VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42

* ZERO = NOR(STEER_T, PHASE_LATE): it drops within one gate of STEER's
* rise and rises two gates after PHASE has fallen.
XZP1   PHASE_LN PHASE    VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XZN1   PHASE_LN PHASE    VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
XZP2   PHASE_L  PHASE_LN VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XZN2   PHASE_L  PHASE_LN VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42

XZP3   ZA       STEER_T  VDD    VDD   sky130_fd_pr__pfet_01v8      W=1.68  L=0.25  ad=0.49   as=0.49   pd=3.94   ps=3.94
XZP4   ZERO     PHASE_L  ZA     VDD   sky130_fd_pr__pfet_01v8      W=1.68  L=0.25  ad=0.49   as=0.49   pd=3.94   ps=3.94
XZN3   ZERO     STEER_T  VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26    $ fast fall at STEER's rise
XZN4   ZERO     PHASE_L  VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42

* LATE rises 91 to 120 ns after STEER's fall, when 1.0 uA has discharged
* LT, and falls as STEER rises. It ends the latch side's zeroing and parks
* the preamplifier, so that the gates are released with the pair in one
* state in every mode.
XWP    LT       STEER_N  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XWN    LT       STEER_N  LD     VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
XWS    LD       NB       VSS    VSS   sky130_fd_pr__nfet_01v8      W=1     L=2     ad=0.29   as=0.29   pd=2.58   ps=2.58    $ 1.0 uA discharge
XWR    LT       TEST_EN  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26    $ holds LT high in receive
XCW    LT       VSS      sky130_fd_pr__cap_mim_m3_1  W=6.5  L=6.5                                                        $ 90 fF, 91 to 120 ns with the gate load

* slow ramp, long devices
XWP1   LATE     LT       VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.5   ad=0.24   as=0.24   pd=2.26   ps=2.26
XWN1   LATE     LT       VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.5   ad=0.12   as=0.12   pd=1.42   ps=1.42
XWP2   LATE_N   LATE     VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XWN2   LATE_N   LATE     VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42

* LATE_D follows LATE through three slow gates, so the preamplifier parks
* only after the latch side's switches have opened.
XWP3   LATE_B   LATE_N   VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.5   ad=0.24   as=0.24   pd=2.26   ps=2.26
XWN3   LATE_B   LATE_N   VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.5   ad=0.12   as=0.12   pd=1.42   ps=1.42
XWP4   LATE_C   LATE_B   VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.5   ad=0.24   as=0.24   pd=2.26   ps=2.26
XWN4   LATE_C   LATE_B   VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.5   ad=0.12   as=0.12   pd=1.42   ps=1.42
XWP5   LATE_D   LATE_C   VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.5   ad=0.24   as=0.24   pd=2.26   ps=2.26
XWN5   LATE_D   LATE_C   VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.5   ad=0.12   as=0.12   pd=1.42   ps=1.42

* ------------------------------------------------------------------
* Mode decode
* ------------------------------------------------------------------

XMP1   RATIO_N  RATIO    VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN1   RATIO_N  RATIO    VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
XMP34  RATIO_P  RATIO_N  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN34  RATIO_P  RATIO_N  VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42

* SCALE = RATIO and not THSEL, from NOR(RATIO_N, THSEL)
XMP35  SC       RATIO_N  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMP36  SCALE    THSEL    SC     VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN35  SCALE    RATIO_N  VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
XMN36  SCALE    THSEL    VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
XMP37  SCALE_N  SCALE    VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN37  SCALE_N  SCALE    VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42

* Held zero: in ratio mode the reference side and the output storage are
* zeroed only while CAPTURE is high, so the held step survives the
* compare cycles. HELD = RATIO and not CAPTURE.
XMP2   HELD     RATIO_N  MX     VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMP3   MX       CAPTURE  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN2   HELD     RATIO_N  VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
XMN3   HELD     CAPTURE  VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
XMP21  HOLD_OK  HELD     VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN21  HOLD_OK  HELD     VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42

XMP4   HZERO_N  ZERO     VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMP5   HZERO_N  HOLD_OK  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN4   HZERO_N  ZERO     MY     VSS   sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN5   MY       HOLD_OK  VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMP6   HZERO    HZERO_N  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN6   HZERO    HZERO_N  VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42

* The signal side's zero passes the same two gates, so both zeroing
* switches open together and inject alike.
XMP18  SZERO_N  ZERO     VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMP19  SZERO_N  VDD      VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN18  SZERO_N  ZERO     MV     VSS   sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN19  MV       VDD      VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMP20  SZERO    SZERO_N  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN20  SZERO    SZERO_N  VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42

* Latch side zeroed while HZERO is high, until LATE
XMP25  LZERO_N  HZERO    VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMP26  LZERO_N  LATE_N   VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN25  LZERO_N  HZERO    ML     VSS   sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN26  ML       LATE_N   VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMP27  LZERO    LZERO_N  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN27  LZERO    LZERO_N  VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42

* PARK = SZERO_D and (LATE_D or HELD). With the held side not zeroed the
* preamplifier parks through the whole zeroing phase, so the floating
* latch side rests at one level on both sides and any leak is common.
XMP28  SZERO_B  SZERO    VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN28  SZERO_B  SZERO    VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
XMP29  SZERO_D  SZERO_B  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN29  SZERO_D  SZERO_B  VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
XMP30  PARK_N   SZERO_D  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMP31  PARK_N   LATE_D   MJ     VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMP38  MJ       HELD     VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN30  PARK_N   SZERO_D  MK     VSS   sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN31  MK       LATE_D   VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN38  MK       HELD     VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMP32  PARK     PARK_N   VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN32  PARK     PARK_N   VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42

* Dummy zero: while the held side is not zeroed, DZERO fires a half-size
* dummy on VCM with HZERO's timing, so VCM takes the same charge as the
* signal gate is released in every mode.
XMP22  DZERO_N  ZERO     VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMP23  DZERO_N  HELD     VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN22  DZERO_N  ZERO     MD     VSS   sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN23  MD       HELD     VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMP24  DZERO    DZERO_N  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN24  DZERO    DZERO_N  VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42

* reference plate to VTREF: PHASE low and RATIO low
XMP7   REST_N   PHASE_N  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMP8   REST_N   RATIO_N  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN7   REST_N   PHASE_N  MZ     VSS   sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN8   MZ       RATIO_N  VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMP9   TO_REST  REST_N   VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN9   TO_REST  REST_N   VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42

* reference plate to the threshold: PHASE high and RATIO low
XMP10  LEVEL_N  PHASE    VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMP11  LEVEL_N  RATIO_N  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN10  LEVEL_N  PHASE    MW     VSS   sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN11  MW       RATIO_N  VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMP12  TO_LEVEL LEVEL_N  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN12  TO_LEVEL LEVEL_N  VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42

* Reference plate to OUT: RATIO and CAPTURE, while STEER is high or the
* comparator zeroes. It opens at STEER's fall, before the injector lets
* OUT go, so the plate holds the step.
XMP13  TRACK_N  RATIO    VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMP14  TRACK_N  CAPTURE  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMP15  TRACK_N  STEER_T  TB     VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMP16  TB       ZERO     VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN13  TRACK_N  RATIO    TC     VSS   sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN14  TC       CAPTURE  TD     VSS   sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN15  TD       STEER_T  VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN16  TD       ZERO     VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMP17  TRACK    TRACK_N  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN17  TRACK    TRACK_N  VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
XMP33  TRACK_B  TRACK    VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN33  TRACK_B  TRACK    VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42

* ------------------------------------------------------------------
* Threshold multiplexer
* ------------------------------------------------------------------

XSLP   THSEL_N  THSEL    VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26
XSLN   THSEL_N  THSEL    VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42

XGAN   VTH      THSEL_N  VTH_A  VSS   sky130_fd_pr__nfet_01v8      W=1     L=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ the nfet carries the low thresholds
XGAP   VTH      THSEL    VTH_A  VDD   sky130_fd_pr__pfet_01v8      W=1     L=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XGBN   VTH      THSEL    VTH_B  VSS   sky130_fd_pr__nfet_01v8      W=1     L=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XGBP   VTH      THSEL_N  VTH_B  VDD   sky130_fd_pr__pfet_01v8      W=1     L=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------
* Sampling network
* ------------------------------------------------------------------

* OUT reaches its sampling capacitor only in test mode, so in receive the
* TIA sees one switch's junction and not 0.26 pF.
XSO    SIG      TEST_EN  OUT    VSS   sky130_fd_pr__nfet_01v8      W=1     L=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ 8 kOhm, 2 ns into the 0.26 pF

* Both sampling capacitors are 23 equal units, so their ratio holds at
* every capacitor corner. In the ratio mode the held side parks one unit
* (REF_A) on VTREF, and with THSEL low two more (REF_B), so the held step
* reaches GR scaled by 22/23 or 20/23.
XCS1   GS       SIG      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24  $ 11.4 fF a unit, 0.26 pF in all
XCS2   GS       SIG      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCS3   GS       SIG      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCS4   GS       SIG      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCS5   GS       SIG      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCS6   GS       SIG      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCS7   GS       SIG      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCS8   GS       SIG      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCS9   GS       SIG      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCS10  GS       SIG      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCS11  GS       SIG      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCS12  GS       SIG      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCS13  GS       SIG      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCS14  GS       SIG      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCS15  GS       SIG      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCS16  GS       SIG      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCS17  GS       SIG      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCS18  GS       SIG      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCS19  GS       SIG      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCS20  GS       SIG      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCS21  GS       SIG      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCS22  GS       SIG      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCS23  GS       SIG      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCR1   GR       REF      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24  $ matches XCS unit for unit
XCR2   GR       REF      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCR3   GR       REF      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCR4   GR       REF      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCR5   GR       REF      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCR6   GR       REF      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCR7   GR       REF      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCR8   GR       REF      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCR9   GR       REF      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCR10  GR       REF      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCR11  GR       REF      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCR12  GR       REF      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCR13  GR       REF      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCR14  GR       REF      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCR15  GR       REF      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCR16  GR       REF      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCR17  GR       REF      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCR18  GR       REF      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCR19  GR       REF      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCR20  GR       REF      sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCR21  GR       REF_B    sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24  $ parked with THSEL low
XCR22  GR       REF_B    sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24
XCR23  GR       REF_A    sky130_fd_pr__cap_mim_m3_1  W=2.24  L=2.24  $ parked in the ratio mode
XCH    REF      VSS      sky130_fd_pr__cap_mim_m3_1  W=32  L=32                                                          $ 2 pF holds the captured step

* The threshold switches are long, so the held plate leaks little at
* ff_hot, and wide, so it settles within each phase. The held plate
* tracks OUT only at low gain, where the current it draws leaves no tail
* worth a millivolt on OUT through R_L.
XSR    REF      TO_REST  VTREF  VSS   sky130_fd_pr__nfet_01v8      W=4     L=1     ad=1.16   as=1.16   pd=8.58   ps=8.58
XST    REF      TO_LEVEL VTH    VSS   sky130_fd_pr__nfet_01v8      W=4     L=1     ad=1.16   as=1.16   pd=8.58   ps=8.58
XSC    REF      TRACK    SIG    VSS   sky130_fd_pr__nfet_01v8      W=1     L=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58    $ 25 ns with XSO into the held plate
XSD    REF      TRACK_B  REF    VSS   sky130_fd_pr__nfet_01v8      W=0.5   L=0.5   ad=0.15   as=0.15   pd=1.58   ps=1.58    $ half of XSC, turns on as XSC opens and takes its charge back

* Zeroing switches, one size for both sides so their charge cancels. Long
* gates keep the held side's leakage to a fraction of a mV over a step.
* They are wide because VCM leaves them 0.1 V of overdrive at ss_cold.
XZS    GS       SZERO    VCM    VSS   sky130_fd_pr__nfet_01v8      W=1     L=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XZR    GR       HZERO    VCM    VSS   sky130_fd_pr__nfet_01v8      W=1     L=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XZD    VCM      DZERO    VCM    VSS   sky130_fd_pr__nfet_01v8      W=0.5   L=1     ad=0.15   as=0.15   pd=1.58   ps=1.58    $ dummy of XZR, both ends on VCM

* Held-step scale. The parked units' plates sit on VTREF, which is still
* in the ratio mode, and rejoin REF in the threshold mode.
XQA1   REF_A    RATIO_N  REF    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
XQA2   REF_A    RATIO_P  VTREF  VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
XQB1   REF_B    SCALE_N  REF    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
XQB2   REF_B    SCALE    VTREF  VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42

* ------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------

* An lvt pair near weak inversion with 200 kOhm loads gives a gain of 5
* to 8, which divides the latch's own offset. The pair's offset is stored
* on the coupling capacitors while the comparator zeroes. The wells sit on
* VDD, so the gates do not couple to the common source through them.
* The gates rest at VCM, about 0.7 V, so at ff_hot the pair stays out of
* triode when the steps pull both gates 0.25 V down. VCM takes every
* zeroing switch's charge and must recover within the phase, or the held
* side keeps a level that the compare cycles no longer see.
XVC    VCM      BIAS     VDD    VDD   sky130_fd_pr__pfet_01v8      W=10    L=2     ad=2.9    as=2.9    pd=20.58  ps=20.58   $ about 10 uA
XVD    VCM      VCM      VSS    VSS   sky130_fd_pr__nfet_01v8      W=10    L=2     ad=2.9    as=2.9    pd=20.58  ps=20.58   $ diode, 0.6 to 0.8 V over the corners, 5 kOhm
XVF    VCM      VSS      sky130_fd_pr__cap_mim_m3_1  W=22  L=22                                                          $ 1 pF takes the switches' charge
XPT1   PT       BIAS     VDD    VDD   sky130_fd_pr__pfet_01v8      W=2     L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58    $ four units, 4.0 uA
XPT2   PT       BIAS     VDD    VDD   sky130_fd_pr__pfet_01v8      W=2     L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XPT3   PT       BIAS     VDD    VDD   sky130_fd_pr__pfet_01v8      W=2     L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XPT4   PT       BIAS     VDD    VDD   sky130_fd_pr__pfet_01v8      W=2     L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XPW    PS       TEN_N    PT     VDD   sky130_fd_pr__pfet_01v8      W=2     L=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58

* Parked, the pair's source and drains sit at VSS, so each gate is
* released with its device off and in one state, whatever the other gate
* holds.
XKPS   PS       PARK     VSS    VSS   sky130_fd_pr__nfet_01v8      W=1     L=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ sinks the 4 uA tail
XKPA   DS1      PARK     VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
XKPB   DR1      PARK     VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42

XPA    DS1      GS       PS     VDD   sky130_fd_pr__pfet_01v8_lvt  W=16    L=1     ad=4.64   as=4.64   pd=32.58  ps=32.58   $ near weak inversion at 2 uA, L against DIBL
XPB    DR1      GR       PS     VDD   sky130_fd_pr__pfet_01v8_lvt  W=16    L=1     ad=4.64   as=4.64   pd=32.58  ps=32.58

* 200 kOhm a side, four 50 kOhm units
XRA1   DS1      RA1      VSS    sky130_fd_pr__res_high_po  W=0.35  L=52
XRA2   RA1      RA2      VSS    sky130_fd_pr__res_high_po  W=0.35  L=52
XRA3   RA2      RA3      VSS    sky130_fd_pr__res_high_po  W=0.35  L=52
XRA4   RA3      VSS      VSS    sky130_fd_pr__res_high_po  W=0.35  L=52
XRB1   DR1      RB1      VSS    sky130_fd_pr__res_high_po  W=0.35  L=52
XRB2   RB1      RB2      VSS    sky130_fd_pr__res_high_po  W=0.35  L=52
XRB3   RB2      RB3      VSS    sky130_fd_pr__res_high_po  W=0.35  L=52
XRB4   RB3      VSS      VSS    sky130_fd_pr__res_high_po  W=0.35  L=52

* Output offset storage. The latch side rests at VCM too, so the pair's
* full swing in the compare cycles keeps it above ground, where the switch
* junctions would conduct. The capacitors are small enough for the 200 kOhm
* loads to store the offset within the zeroing phase. The latch resets
* while this side is still zeroed, so its kick is stored with the offset.
XCA    LS       DS1      sky130_fd_pr__cap_mim_m3_1  W=11  L=11                                                          $ 0.25 pF, 50 ns with the 200 kOhm load
XCB    LR       DR1      sky130_fd_pr__cap_mim_m3_1  W=11  L=11
XZLS   LS       LZERO    VCM    VSS   sky130_fd_pr__nfet_01v8      W=2     L=1     ad=0.58   as=0.58   pd=4.58   ps=4.58    $ 7 ns into 0.28 pF at ss_cold, long against leakage
XZLR   LR       LZERO    VCM    VSS   sky130_fd_pr__nfet_01v8      W=2     L=1     ad=0.58   as=0.58   pd=4.58   ps=4.58

* ------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------

XBD    BIAS     BIAS     VDD    VDD   sky130_fd_pr__pfet_01v8      W=2     L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58    $ 1.0 uA reference, same unit as the injector
XBOFF  BIAS     TEST_EN  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.25  ad=0.24   as=0.24   pd=2.26   ps=2.26    $ parks the mirrors at VDD in receive

XM1A   T1       BIAS     VDD    VDD   sky130_fd_pr__pfet_01v8      W=2     L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58    $ two units, 2.0 uA
XM1B   T1       BIAS     VDD    VDD   sky130_fd_pr__pfet_01v8      W=2     L=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XW1    S1       TEN_N    T1     VDD   sky130_fd_pr__pfet_01v8      W=2     L=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58

* A larger step makes the signal side's gate lower, so AP wins and the
* decision is 1. The latch's areas are twice what its speed needs, to
* keep its offset small against the preamplifier's gain.
XIP    AP       LR       S1     S1    sky130_fd_pr__pfet_01v8_lvt  W=8     L=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58
XIQ    AQ       LS       S1     S1    sky130_fd_pr__pfet_01v8_lvt  W=8     L=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58

* cascodes
XCAP   P        VSS      AP     VDD   sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58    $ gate at VSS holds the input drains near 0.7 V
XCAQ   Q        VSS      AQ     VDD   sky130_fd_pr__pfet_01v8_lvt  W=2     L=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58

XCPP   OP       ON       P      P     sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58    $ well on its own source, turns on near 0.4 V
XCPQ   ON       OP       Q      Q     sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XCNP   OP       ON       VSS    VSS   sky130_fd_pr__nfet_01v8_lvt  W=4     L=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XCNQ   ON       OP       VSS    VSS   sky130_fd_pr__nfet_01v8_lvt  W=4     L=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58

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
CW1    BIAS     VSS  4f
CW2    VTH      VSS  3f
CW3    RST      VSS  4f
CW4    VTREF    VSS  4f
CW26   VCM      VSS  3f

* sampling network, with each MIM bottom plate's own 3 fF
CW5    SIG      VSS  5f
CW6    REF      VSS  5f
CW7    GS       VSS  2f
CW8    GR       VSS  2f
CW9    DS1      VSS  4f
CW10   DR1      VSS  4f
CW11   LS       VSS  1.5f
CW12   LR       VSS  1.5f

* latch core
CW13   S1       VSS  2f
CW14   AP       VSS  1f
CW15   AQ       VSS  1f
CW16   P        VSS  1f
CW17   Q        VSS  1f
CW18   OP       VSS  1.5f
CW19   ON       VSS  1.5f
CW20   QL       VSS  1f
CW21   QL_N     VSS  1f

* phase lines to the switches
CW22   ZERO     VSS  3f
CW23   HZERO    VSS  3f
CW25   SZERO    VSS  2f
CW24   HOLD     VSS  1f
CW27   LT       VSS  1f
CW28   LZERO    VSS  2f
CW29   PARK     VSS  3f
CW30   DZERO    VSS  1f

* held-step scale, the parked plates and their select lines
CW31   REF_A    VSS  1f
CW32   REF_B    VSS  1f
CW33   SCALE    VSS  1f
CW34   SCALE_N  VSS  1f

.ends comparator
