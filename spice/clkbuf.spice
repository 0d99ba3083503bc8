* =============================================================================
* clkbuf.spice    Tapered sampling-clock buffer into the ADC load
* =============================================================================

.subckt clkbuf VDD VSS RING CLK_OUT

* -----------------------------------------------------------------------------
* Input stage on the ring node
* -----------------------------------------------------------------------------
XP1 N1 RING VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 $ ring load about 2 fF, like the divider's INV1
+   ad=0.348  as=0.348  pd=2.98  ps=2.98
XN1 N1 RING VSS VSS sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 $ P/N 2.6 puts the threshold at mid-swing
+   ad=0.1334 as=0.1334 pd=1.5   ps=1.5

* -----------------------------------------------------------------------------
* Taper
* -----------------------------------------------------------------------------
XP2 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 $ fan-out 3 from stage 1
+   ad=1.044  as=1.044  pd=7.78  ps=7.78
XN2 N2 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 $ fan-out 3 from stage 1
+   ad=0.435  as=0.435  pd=3.58  ps=3.58

XP3 N3 N2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 $ fan-out 2.8 from stage 2
+   ad=2.9    as=2.9    pd=20.58 ps=20.58
XN3 N3 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 $ fan-out 2.8 from stage 2
+   ad=1.305  as=1.305  pd=9.58  ps=9.58

* -----------------------------------------------------------------------------
* Output stage
* -----------------------------------------------------------------------------
XP4 CLK_OUT N3 VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.15 $ rise under 50 ps into 100 fF at ss
+   ad=8.12   as=8.12   pd=56.58 ps=56.58
XN4 CLK_OUT N3 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 $ fall under 50 ps into 100 fF at ss
+   ad=3.48   as=3.48   pd=24.58 ps=24.58

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
Cw1   N1      VSS 0.5f $ stage 1 to stage 2
Cw2   N2      VSS 1f   $ stage 2 to stage 3
Cw3   N3      VSS 2f   $ stage 3 to the wide output stage
Cwout CLK_OUT VSS 5f   $ output strap to the block edge

.ends clkbuf
