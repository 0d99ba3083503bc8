* =============================================================================
* dzpump.spice    Dead-zone charge pump of the frequency-locked helper
* =============================================================================

.subckt dzpump VDD VSS IB_FLL UPZ DNZ EN VCTRL

* -----------------------------------------------------------------------------
* Switch drive
* -----------------------------------------------------------------------------
Xupgate UPZ EN VSS VSS VDD VDD UPB sky130_fd_sc_hd__nand2_2 $ x2 so that 30 ps pulses reach the switch
Xdngate DNZ EN VSS VSS VDD VDD DNG sky130_fd_sc_hd__and2_2  $ x2 so that 30 ps pulses reach the switch

* -----------------------------------------------------------------------------
* Reference branches
* -----------------------------------------------------------------------------
* Each reference device has its own always-on copy of one output switch
* finger, so that the mirrors see the same source drop as the outputs.
XPrefsw PS     VSS    VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ one up switch finger
XPdiode IB_FLL IB_FLL PS  VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.3  ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 10 uA unit, Vsd,sat near 0.2 V for 1.3 V output
XPcpysw PC     VSS    VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ one up switch finger
XPcopy  NB     IB_FLL PC  VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.3  ad=0.696 as=0.696 pd=5.38 ps=5.38 $ one unit, 10 uA into the NMOS diode
XNdiode NB     NB     NS  VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.3  ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 10 uA unit, Vds,sat well under 0.5 V
XNrefsw NS     VDD    VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one down switch finger

* bias decoupling
XCpbias IB_FLL VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF holds the gate against the switching kick
XCnbias NB     VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF holds the gate against the switching kick

* -----------------------------------------------------------------------------
* Output branches
* -----------------------------------------------------------------------------
* The switches sit at the mirror sources, so their gate charge never reaches
* VCTRL. The source node's own charge still drains into VCTRL for a few ns
* after each pulse, about 10 fC a pulse at tt.
XPsw    XP     UPB    VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 m=7 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ 30 mV drop at 70 uA, small off leakage
XPout   VCTRL  IB_FLL XP  VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.3  m=7 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 7 units for 70 uA
XNout   VCTRL  NB     XN  VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.3  m=7 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 7 units for 70 uA
XNsw    XN     DNG    VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=7 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 20 mV drop at 70 uA, small off leakage

* estimated wire loads
Cw1 UPB   VSS 2f $ gate to switches
Cw2 DNG   VSS 2f $ gate to switches
Cw3 VCTRL VSS 3f $ output to the filter

.ends dzpump
