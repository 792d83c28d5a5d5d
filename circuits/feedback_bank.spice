* ------------------------------------------------------------------
* feedback_bank.spice: switched feedback resistors of the receive TIA
* ------------------------------------------------------------------

.subckt feedback_bank IN OUT GAIN_HI VDD VNW VSS

* ------------------------------------------------------------------
* High-gain string R_H
* ------------------------------------------------------------------

* All 29 units are equal, so the gain step rests on the unit count. The
* DC ratio sits above 10 to make up the high-gain setting's loss at
* 2.6 MHz, so it must be re-derived whenever the core or C_F changes.
XRH1   IN   H1   VSS sky130_fd_pr__res_high_po W=0.35 L=6.2   $ 7.1 kOhm unit, narrow for low substrate C
XRH2   H1   H2   VSS sky130_fd_pr__res_high_po W=0.35 L=6.2
XRH3   H2   H3   VSS sky130_fd_pr__res_high_po W=0.35 L=6.2
XRH4   H3   H4   VSS sky130_fd_pr__res_high_po W=0.35 L=6.2
XRH5   H4   H5   VSS sky130_fd_pr__res_high_po W=0.35 L=6.2
XRH6   H5   H6   VSS sky130_fd_pr__res_high_po W=0.35 L=6.2
XRH7   H6   H7   VSS sky130_fd_pr__res_high_po W=0.35 L=6.2
XRH8   H7   H8   VSS sky130_fd_pr__res_high_po W=0.35 L=6.2
XRH9   H8   H9   VSS sky130_fd_pr__res_high_po W=0.35 L=6.2
XRH10  H9   H10  VSS sky130_fd_pr__res_high_po W=0.35 L=6.2
XRH11  H10  H11  VSS sky130_fd_pr__res_high_po W=0.35 L=6.2
XRH12  H11  H12  VSS sky130_fd_pr__res_high_po W=0.35 L=6.2
XRH13  H12  H13  VSS sky130_fd_pr__res_high_po W=0.35 L=6.2
XRH14  H13  H14  VSS sky130_fd_pr__res_high_po W=0.35 L=6.2
XRH15  H14  H15  VSS sky130_fd_pr__res_high_po W=0.35 L=6.2
XRH16  H15  H16  VSS sky130_fd_pr__res_high_po W=0.35 L=6.2
XRH17  H16  H17  VSS sky130_fd_pr__res_high_po W=0.35 L=6.2
XRH18  H17  H18  VSS sky130_fd_pr__res_high_po W=0.35 L=6.2
XRH19  H18  H19  VSS sky130_fd_pr__res_high_po W=0.35 L=6.2
XRH20  H19  H20  VSS sky130_fd_pr__res_high_po W=0.35 L=6.2
XRH21  H20  H21  VSS sky130_fd_pr__res_high_po W=0.35 L=6.2
XRH22  H21  OUT  VSS sky130_fd_pr__res_high_po W=0.35 L=6.2

* ------------------------------------------------------------------
* Low-gain leg
* ------------------------------------------------------------------

* The gate sits at the IN end, on the virtual ground. At the OUT end the
* nfet half loses its overdrive on the output swing at ss_cold.
* Two units and a fifth of a unit (five in parallel) give a DC ratio of
* 11, which centres the step at 2.6 MHz on 20 dB.
XRL1   LEG  L1   VSS sky130_fd_pr__res_high_po W=0.35 L=6.2
XRL2   L1   L2   VSS sky130_fd_pr__res_high_po W=0.35 L=6.2
XRL3   L2   OUT  VSS sky130_fd_pr__res_high_po W=0.35 L=6.2
XRL4   L2   OUT  VSS sky130_fd_pr__res_high_po W=0.35 L=6.2
XRL5   L2   OUT  VSS sky130_fd_pr__res_high_po W=0.35 L=6.2
XRL6   L2   OUT  VSS sky130_fd_pr__res_high_po W=0.35 L=6.2
XRL7   L2   OUT  VSS sky130_fd_pr__res_high_po W=0.35 L=6.2
XMSN   IN   GATE_N LEG VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ under 1% of the leg at ss_cold
XMSP   IN   GATE_P LEG VNW sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ helps only at fast corners; well on VNW, off the raw supply

* ------------------------------------------------------------------
* Gate drive
* ------------------------------------------------------------------

XMI1N  GATE_N GAIN_HI VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMI1P  GATE_N GAIN_HI VDD VDD sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2N  GATE_P GATE_N  VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMI2P  GATE_P GATE_N  VDD VDD sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends feedback_bank
