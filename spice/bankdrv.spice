* =============================================================================
* bankdrv.spice    Band switch drivers, fast or current-limited slewing
* =============================================================================

* -----------------------------------------------------------------------------
* One driver
* -----------------------------------------------------------------------------
* In slow mode each rail path is a 12.5 nA mirror leg, so the gate slews at
* about 15 mV/us on its MIM capacitor. The fast devices bypass the legs in
* fast mode, and in slow mode once the gate has passed the level detector in
* the direction of T, so that a gate at rest is always held by them and the
* legs act only while a unit moves. The rest of a move is fast, where the
* bank switch is already close to fully on or off.
.subckt bankdrv_slice VDD VSS T SLOWB PBIAS NBIAS G

* input inverter
XPI TB T VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ minimum logic inverter
+   ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI TB T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ minimum logic inverter
+   ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level detectors on G
* Both trip on an NMOS threshold like the bank switch's own. GHB falls one
* threshold above it, where a switch is within a few kOhm of fully on, and
* GLO falls just below it, where a switch is above 1 MOhm.
XPH GHB VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 $ weak load, 0.5 uA while G is high
+   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNH GHB G  GHS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 $ bank switch type, source one threshold up
+   ad=0.58 as=0.58 pd=4.58 ps=4.58
XNG GHS GHS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 $ diode, one threshold
+   ad=0.58 as=0.58 pd=4.58 ps=4.58
XPL GLO VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 $ weak load, 0.5 uA while G is high
+   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNL GLO G  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 $ bank switch type, strong against the load
+   ad=1.16 as=1.16 pd=8.58 ps=8.58
XHI GHB VSS VSS VDD VDD GHI sky130_fd_sc_hd__inv_1 $ squares the slow detector edge

* fast enables, on in fast mode or past the detector
XFU T   GHI SLOWB VSS VSS VDD VDD FUB sky130_fd_sc_hd__a21oi_1 $ drives one bypass gate
XFD TB  GLO SLOWB VSS VSS VDD VDD FDN sky130_fd_sc_hd__a21o_1  $ drives one bypass gate

* pull-up
* Every PMOS that is off while a leg slews is 0.5 um long. At 0.3 um and
* 125 C an 8 um PMOS leaked 5 to 16 nA, as much as the leg itself.
XPS SOURCE PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 $ one unit of the PMOS bias diode, 12.5 nA
+   ad=0.145 as=0.145 pd=1.58 ps=1.58
XPF SOURCE FUB VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.5 $ rise within 20 ns at ss, 125 C
+   ad=4.06 as=4.06 pd=28.58 ps=28.58
XPU G TB SOURCE VDD sky130_fd_pr__pfet_01v8 w=14 l=0.5 $ rise within 20 ns at ss, 125 C
+   ad=4.06 as=4.06 pd=28.58 ps=28.58

* pull-down
XND G TB SINK VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 $ fall within 10 ns at ss, 125 C
+   ad=0.87 as=0.87 pd=6.58 ps=6.58
XNS SINK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 $ one unit of the NMOS bias diode, 12.5 nA
+   ad=0.145 as=0.145 pd=1.58 ps=1.58
XNF SINK FDN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 $ fall within 10 ns at ss, 125 C
+   ad=0.87 as=0.87 pd=6.58 ps=6.58

* slewing capacitor, 20 um x 20 um
XC G VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF sets the slow ramp with 12.5 nA

* estimated wire loads
Cw1 FUB VSS 2f $ enable to bypass
Cw2 FDN VSS 2f $ enable to bypass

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
XPM SLOWB SLOW VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ drives 30 enable gate inputs, about 40 fF
+   ad=0.29 as=0.29 pd=2.58 ps=2.58
XNM SLOWB SLOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ drives 30 enable gate inputs, about 40 fF
+   ad=0.145 as=0.145 pd=1.58 ps=1.58

* drivers
X0  VDD VSS T0  SLOWB PBIAS NBIAS G0  bankdrv_slice
X1  VDD VSS T1  SLOWB PBIAS NBIAS G1  bankdrv_slice
X2  VDD VSS T2  SLOWB PBIAS NBIAS G2  bankdrv_slice
X3  VDD VSS T3  SLOWB PBIAS NBIAS G3  bankdrv_slice
X4  VDD VSS T4  SLOWB PBIAS NBIAS G4  bankdrv_slice
X5  VDD VSS T5  SLOWB PBIAS NBIAS G5  bankdrv_slice
X6  VDD VSS T6  SLOWB PBIAS NBIAS G6  bankdrv_slice
X7  VDD VSS T7  SLOWB PBIAS NBIAS G7  bankdrv_slice
X8  VDD VSS T8  SLOWB PBIAS NBIAS G8  bankdrv_slice
X9  VDD VSS T9  SLOWB PBIAS NBIAS G9  bankdrv_slice
X10 VDD VSS T10 SLOWB PBIAS NBIAS G10 bankdrv_slice
X11 VDD VSS T11 SLOWB PBIAS NBIAS G11 bankdrv_slice
X12 VDD VSS T12 SLOWB PBIAS NBIAS G12 bankdrv_slice
X13 VDD VSS T13 SLOWB PBIAS NBIAS G13 bankdrv_slice
X14 VDD VSS T14 SLOWB PBIAS NBIAS G14 bankdrv_slice

* estimated wire loads
CwP PBIAS VSS 10f $ bias rail along 15 slices
CwN NBIAS VSS 10f $ bias rail along 15 slices
CwS SLOWB VSS 10f $ mode rail along 15 slices

.ends bankdrv
