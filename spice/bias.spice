* =============================================================================
* bias.spice    Constant-gm beta multiplier with start-up and enable
* =============================================================================

.subckt bias VDD VSS EN IB_SSPD IB_FLL IB_BANK

* -----------------------------------------------------------------------------
* Enable
* -----------------------------------------------------------------------------
XPI  ENB  EN   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ small inverter, static input
XNI  ENB  EN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small inverter, static input
XPD  PG   EN   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ pulls the PMOS gates to VDD when off
XND1 NG   ENB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ grounds the core NMOS gates when off
XND2 NO   ENB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ grounds the output gates when off

* -----------------------------------------------------------------------------
* Beta multiplier core, K = 4
* -----------------------------------------------------------------------------
* The core NMOS is the W=4 L=1 unit at 10 uA, and R is 1.5 of the loop
* filter's resistor segments, so that gm*R of the unit holds over corners.
XP1  NG   PG   VDD  VDD  sky130_fd_pr__pfet_01v8 w=8    l=2    ad=2.32  as=2.32  pd=16.6 ps=16.6 $ L=2 for mirror accuracy over supply
XP2  PG   PG   VDD  VDD  sky130_fd_pr__pfet_01v8 w=8    l=2    ad=2.32  as=2.32  pd=16.6 ps=16.6 $ same as XP1
XN1  NG   NG   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58 ps=8.58 $ constant-gm unit device
XN2  PG   NG   NS   VSS  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58 ps=8.58 m=4 $ K = 4 units
XR1  NS   NR   VSS       sky130_fd_pr__res_high_po w=1.41 l=19.06                          $ filter segment, 4675 Ohm
XR2  NR   VSS  VSS       sky130_fd_pr__res_high_po w=1.41 l=19.06                          $ with XR3, half a segment
XR3  NR   VSS  VSS       sky130_fd_pr__res_high_po w=1.41 l=19.06                          $ with XR2, half a segment

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
* SU stays high while NG is below an NMOS threshold and pulls PG down; the
* weak pull-up sinks about 1 uA once the core runs.
XPS  SU   ENB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA
XNS1 SU   NG   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58 $ senses the core, trips near NMOS Vt
XNS2 SU   ENB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ holds start-up off when disabled
XNS3 PG   SU   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58 $ kick into the PMOS gates

* -----------------------------------------------------------------------------
* Output mirror, long channel
* -----------------------------------------------------------------------------
XP3  NO   PG   VDD  VDD  sky130_fd_pr__pfet_01v8 w=8    l=2    ad=2.32  as=2.32  pd=16.6 ps=16.6 $ same as XP1
XN3  NO   NO   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4    l=4    ad=1.16  as=1.16  pd=8.58 ps=8.58 $ L=4 for output resistance
XN4  IB_SSPD NO VSS VSS  sky130_fd_pr__nfet_01v8 w=4    l=4    ad=1.16  as=1.16  pd=8.58 ps=8.58 $ 1:1 with XN3
XN5  IB_FLL  NO VSS VSS  sky130_fd_pr__nfet_01v8 w=4    l=4    ad=1.16  as=1.16  pd=8.58 ps=8.58 $ 1:1 with XN3
XN6  IB_BANK NO VSS VSS  sky130_fd_pr__nfet_01v8 w=4    l=4    ad=1.16  as=1.16  pd=8.58 ps=8.58 $ 1:1 with XN3

* estimated wire loads
Cw1 IB_SSPD VSS 10f $ run to the pump
Cw2 IB_FLL  VSS 10f $ run to the dzpump
Cw3 IB_BANK VSS 15f $ run to the bank drivers

.ends bias
