* =============================================================================
* refbuf.spice    Reference input buffer and sampler threshold
* =============================================================================

.subckt refbuf VDD VSS REF REFS VREF

* -----------------------------------------------------------------------------
* Input buffer, four inverters
* -----------------------------------------------------------------------------
XP1 RA  REF VDD VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ threshold near VDD/2 for a 50 Ohm source
XN1 RA  REF VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS for a centred threshold
XP2 RB  RA  VDD VDD sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper of 2
XN2 RB  RA  VSS VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper of 2
XP3 RC  RB  VDD VDD sky130_fd_pr__pfet_01v8 w=8   l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ taper of 2
XN3 RC  RB  VSS VSS sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper of 2
XP4 REFS RC VDD VDD sky130_fd_pr__pfet_01v8 w=12  l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ drives pulser and both comparator clocks, about 60 fF
XN4 REFS RC VSS VSS sky130_fd_pr__nfet_01v8 w=6   l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ drives pulser and both comparator clocks
Cw1 REFS VSS 15f                                                                          $ estimated wire load, REFS to pulser and vcmon

* -----------------------------------------------------------------------------
* VREF, self-biased replica of the divider's input inverter
* -----------------------------------------------------------------------------
* The replica must match INV1 of the divider exactly; its threshold is where
* the divider sees a ring edge.
XPR VREF VREF VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ copy of divider INV1
XNR VREF VREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of divider INV1
XCR VREF VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1                                       $ 0.8 pF, holds VREF against the pair's gate kick
Cw2 VREF VSS 5f                                                                             $ estimated wire load, VREF to the sampler

.ends refbuf
