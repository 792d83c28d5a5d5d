* ------------------------------------------------------------------
* tia_core.spice: inverter core of the receive TIA, 16 fingers
* ------------------------------------------------------------------

.subckt tia_core IN OUT VREG VNW VSS

* ------------------------------------------------------------------
* Fingers
* ------------------------------------------------------------------

* The regulator's replica copies one whole finger. A change of W or L
* must be made there too, or the core current no longer tracks IREF.
*
* The pfet wells sit on VNW, VDD filtered in the regulator. The body effect
* lifts VREG above the trip point, which the low-gain swing needs, while the
* filter keeps supply ripple off the wells in the signal band.
XMN1   OUT IN VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=8  L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ gm_n 0.19 mS at 10 uA, L for gain
XMP1   OUT IN VREG VNW  sky130_fd_pr__pfet_01v8_lvt W=20 L=1   ad=5.8  as=5.8  pd=40.58 ps=40.58  $ L = 1 lifts V_SG, so OUT swings 0.25 V above rest at ff, 1.62 V
XMN2   OUT IN VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=8  L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2   OUT IN VREG VNW  sky130_fd_pr__pfet_01v8_lvt W=20 L=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
XMN3   OUT IN VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=8  L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP3   OUT IN VREG VNW  sky130_fd_pr__pfet_01v8_lvt W=20 L=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
XMN4   OUT IN VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=8  L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP4   OUT IN VREG VNW  sky130_fd_pr__pfet_01v8_lvt W=20 L=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
XMN5   OUT IN VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=8  L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP5   OUT IN VREG VNW  sky130_fd_pr__pfet_01v8_lvt W=20 L=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
XMN6   OUT IN VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=8  L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP6   OUT IN VREG VNW  sky130_fd_pr__pfet_01v8_lvt W=20 L=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
XMN7   OUT IN VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=8  L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP7   OUT IN VREG VNW  sky130_fd_pr__pfet_01v8_lvt W=20 L=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
XMN8   OUT IN VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=8  L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP8   OUT IN VREG VNW  sky130_fd_pr__pfet_01v8_lvt W=20 L=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
XMN9   OUT IN VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=8  L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP9   OUT IN VREG VNW  sky130_fd_pr__pfet_01v8_lvt W=20 L=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
XMN10  OUT IN VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=8  L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP10  OUT IN VREG VNW  sky130_fd_pr__pfet_01v8_lvt W=20 L=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
XMN11  OUT IN VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=8  L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP11  OUT IN VREG VNW  sky130_fd_pr__pfet_01v8_lvt W=20 L=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
XMN12  OUT IN VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=8  L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP12  OUT IN VREG VNW  sky130_fd_pr__pfet_01v8_lvt W=20 L=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
XMN13  OUT IN VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=8  L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP13  OUT IN VREG VNW  sky130_fd_pr__pfet_01v8_lvt W=20 L=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
XMN14  OUT IN VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=8  L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP14  OUT IN VREG VNW  sky130_fd_pr__pfet_01v8_lvt W=20 L=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
XMN15  OUT IN VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=8  L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP15  OUT IN VREG VNW  sky130_fd_pr__pfet_01v8_lvt W=20 L=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
XMN16  OUT IN VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=8  L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP16  OUT IN VREG VNW  sky130_fd_pr__pfet_01v8_lvt W=20 L=1   ad=5.8  as=5.8  pd=40.58 ps=40.58

.ends tia_core
