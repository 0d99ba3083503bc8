* =============================================================================
* bankdrv.spice    Band switch drivers, fast or current-limited slewing
* =============================================================================

* -----------------------------------------------------------------------------
* One driver
* -----------------------------------------------------------------------------
* In slow mode each rail path is a 12.5 nA mirror leg, so the gate slews at
* about 15 mV/us on its MIM capacitor. SLOW low bypasses both legs.
.subckt bankdrv_slice VDD VSS T SLOW SLOWB PBIAS NBIAS G

* input inverter
XPI TB T VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ minimum logic inverter
+   ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI TB T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ minimum logic inverter
+   ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-up
* Both wide PMOS use l=0.3 because at l=0.15 and 125 C they leak about
* 6 nA/um, which would swamp the 12.5 nA slow-mode leg.
XPS SOURCE PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 $ one unit of the PMOS bias diode, 12.5 nA
+   ad=0.145 as=0.145 pd=1.58 ps=1.58
XPF SOURCE SLOW VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.3 $ rise within 10 ns at ss, see note
+   ad=2.32 as=2.32 pd=16.58 ps=16.58
XPU G TB SOURCE VDD sky130_fd_pr__pfet_01v8 w=8 l=0.3 $ rise within 10 ns at ss, see note
+   ad=2.32 as=2.32 pd=16.58 ps=16.58

* pull-down
XND G TB SINK VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 $ fall within 5 ns at ss
+   ad=0.435 as=0.435 pd=3.58 ps=3.58
XNS SINK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 $ one unit of the NMOS bias diode, 12.5 nA
+   ad=0.145 as=0.145 pd=1.58 ps=1.58
XNF SINK SLOWB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 $ fall within 5 ns at ss
+   ad=0.435 as=0.435 pd=3.58 ps=3.58

* slewing capacitor, 20 um x 20 um
XC G VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF sets the slow ramp with 12.5 nA

.ends bankdrv_slice

* -----------------------------------------------------------------------------
* Driver bank
* -----------------------------------------------------------------------------
.subckt bankdrv VDD VSS IB_BANK
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 SLOW
+ G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14

* bias input and 1/20 leg
XPD IB_BANK IB_BANK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=20 $ 20 units of 0.5 uA at 10 uA
+   ad=0.29 as=0.29 pd=2.58 ps=2.58
XPL NBIAS IB_BANK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 $ one unit, 0.5 uA
+   ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS and PMOS bias diodes, 40 slice units each
XND NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=40 $ 40 slice units share 0.5 uA
+   ad=0.145 as=0.145 pd=1.58 ps=1.58
XNL PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=40 $ copies the diode, 0.5 uA
+   ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=40 $ 40 slice units share 0.5 uA
+   ad=0.145 as=0.145 pd=1.58 ps=1.58

* mode inverter
XPM SLOWB SLOW VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ drives 15 bypass gates, about 20 fF
+   ad=0.29 as=0.29 pd=2.58 ps=2.58
XNM SLOWB SLOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ drives 15 bypass gates, about 20 fF
+   ad=0.145 as=0.145 pd=1.58 ps=1.58

* drivers
X0  VDD VSS T0  SLOW SLOWB PBIAS NBIAS G0  bankdrv_slice
X1  VDD VSS T1  SLOW SLOWB PBIAS NBIAS G1  bankdrv_slice
X2  VDD VSS T2  SLOW SLOWB PBIAS NBIAS G2  bankdrv_slice
X3  VDD VSS T3  SLOW SLOWB PBIAS NBIAS G3  bankdrv_slice
X4  VDD VSS T4  SLOW SLOWB PBIAS NBIAS G4  bankdrv_slice
X5  VDD VSS T5  SLOW SLOWB PBIAS NBIAS G5  bankdrv_slice
X6  VDD VSS T6  SLOW SLOWB PBIAS NBIAS G6  bankdrv_slice
X7  VDD VSS T7  SLOW SLOWB PBIAS NBIAS G7  bankdrv_slice
X8  VDD VSS T8  SLOW SLOWB PBIAS NBIAS G8  bankdrv_slice
X9  VDD VSS T9  SLOW SLOWB PBIAS NBIAS G9  bankdrv_slice
X10 VDD VSS T10 SLOW SLOWB PBIAS NBIAS G10 bankdrv_slice
X11 VDD VSS T11 SLOW SLOWB PBIAS NBIAS G11 bankdrv_slice
X12 VDD VSS T12 SLOW SLOWB PBIAS NBIAS G12 bankdrv_slice
X13 VDD VSS T13 SLOW SLOWB PBIAS NBIAS G13 bankdrv_slice
X14 VDD VSS T14 SLOW SLOWB PBIAS NBIAS G14 bankdrv_slice

* estimated wire loads
CwP PBIAS VSS 10f $ bias rail along 15 slices
CwN NBIAS VSS 10f $ bias rail along 15 slices
CwS SLOWB VSS 10f $ mode rail along 15 slices

.ends bankdrv
