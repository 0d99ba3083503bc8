* =============================================================================
* pump.spice    Gated transconductor pump with gain trim
* =============================================================================

.subckt pump VDD VSS IB_SSPD TAIL DP DN PMP PMPB EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VCTRL

* -----------------------------------------------------------------------------
* Tail bias
* -----------------------------------------------------------------------------
XPB  IB_SSPD IB_SSPD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode for the 10 uA from bias
XPB2 VBT     IB_SSPD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ 4:1, 40 uA into the tail diode
XNB  VBT     VBT     VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail diode, long for matching

* -----------------------------------------------------------------------------
* Tail
* -----------------------------------------------------------------------------
* The pair runs continuously so that its loads have settled when the pulse
* comes. Only the output sources are pulsed.
XNE  TAIL  EN   TG2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable, 30 mV drop at 80 uA
XNT  TG2   VBT  VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1   ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 80 uA tail, 2:1 of the diode, sets the pump's saturated charge

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
* Diodes are 20 output units wide, so each output unit carries 1/20 of its
* side's current. Minimum length keeps the load nodes fast.
XPDP DP DP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ load of the VREF side, 20 units
XPDN DN DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ load of the hold side, 20 units
XPMN NB DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ folds the hold side down, 1:1
XNMN NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sink diode, 20 units like the source side

* -----------------------------------------------------------------------------
* Output, base units
* -----------------------------------------------------------------------------
XPU0 VCTRL DP VU VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ source, three units always on
XND0 VCTRL NB VD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sink, three units always on

* -----------------------------------------------------------------------------
* Output, trim units
* -----------------------------------------------------------------------------
XIT0P TRIM0B TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ trim inverter
XIT0N TRIM0B TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ trim inverter
XIT1P TRIM1B TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ trim inverter
XIT1N TRIM1B TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ trim inverter
XIT2P TRIM2B TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ trim inverter
XIT2N TRIM2B TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ trim inverter

XPU1  PU1 DP VU VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ TRIM0, one unit
XPS1  VCTRL TRIM0B PU1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit switch
XPU2  PU2 DP VU VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ TRIM1, two units
XPS2  VCTRL TRIM1B PU2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ unit switch, scaled
XPU3  PU3 DP VU VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ TRIM2, four units
XPS3  VCTRL TRIM2B PU3 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ unit switch, scaled

XND1  ND1 NB VD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ TRIM0, one unit
XNS1  VCTRL TRIM0 ND1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit switch
XND2  ND2 NB VD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ TRIM1, two units
XNS2  VCTRL TRIM1 ND2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ unit switch, scaled
XND3  ND3 NB VD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ TRIM2, four units
XNS3  VCTRL TRIM2 ND3 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ unit switch, scaled

* -----------------------------------------------------------------------------
* Pulse switches in the output sources
* -----------------------------------------------------------------------------
* Switching the sources rather than the output keeps the output on VCTRL, so no
* floating node integrates the pair's current between pulses.
XPSW VU PMPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ source switch, 20 mV drop at the largest trim
XNSW VD PMP  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink switch, half the PMOS
Cw1 VCTRL VSS 3f                                                                             $ estimated wire load, output to the filter

.ends pump
