* =============================================================================
* pulser.spice    Sampling aperture, pump pulse and replica sampling edge
* =============================================================================

.subckt pulser VDD VSS REFS TP_IN TP_OUT SMP SMPB PMP PMPB REFD

* -----------------------------------------------------------------------------
* Aperture, REFS and not REFS delayed
* -----------------------------------------------------------------------------
* Seven inverters give about 250 ps of tracking at tt, about seven of the
* hold's time constants at the slow corner.
XD1 REFS VSS VSS VDD VDD D1 sky130_fd_sc_hd__inv_1 $ aperture delay, minimum drive
XD2 D1   VSS VSS VDD VDD D2 sky130_fd_sc_hd__inv_1 $ aperture delay
XD3 D2   VSS VSS VDD VDD D3 sky130_fd_sc_hd__inv_1 $ aperture delay
XD4 D3   VSS VSS VDD VDD D4 sky130_fd_sc_hd__inv_1 $ aperture delay
XD5 D4   VSS VSS VDD VDD D5 sky130_fd_sc_hd__inv_1 $ aperture delay
XD6 D5   VSS VSS VDD VDD D6 sky130_fd_sc_hd__inv_1 $ aperture delay
XD7 D6   VSS VSS VDD VDD D7 sky130_fd_sc_hd__inv_1 $ aperture delay, inverted REFS
XA1 REFS D7 VSS VSS VDD VDD APB sky130_fd_sc_hd__nand2_1 $ low during the aperture

* -----------------------------------------------------------------------------
* Switch drive
* -----------------------------------------------------------------------------
XS1 APB  VSS VSS VDD VDD SMP   sky130_fd_sc_hd__inv_4 $ both sampling gates and the wire, a sharp turn-off
XS2 APB  VSS VSS VDD VDD APB2  sky130_fd_sc_hd__inv_1 $ second phase
XS3 APB2 VSS VSS VDD VDD SMPB  sky130_fd_sc_hd__inv_4 $ complementary gate, one stage behind
Cw1 SMP  VSS 4f                                                        $ estimated wire load, SMP to the sampler
Cw2 SMPB VSS 4f                                                        $ estimated wire load, SMPB to the sampler

* -----------------------------------------------------------------------------
* Pump pulse, four replica ring stages
* -----------------------------------------------------------------------------
* TIM rises at the sampling instant and falls after REFS, so the replica stages
* are always settled low before they time the pulse. It is gated by REFS
* delayed (D6) rather than REFS itself, because HLD is still high for a moment
* after REFS rises and would let a pulse through with the old held value.
XH1 SMP  VSS VSS VDD VDD HLD   sky130_fd_sc_hd__inv_2 $ hold phase
XH2 D6 HLD VSS VSS VDD VDD TIMB sky130_fd_sc_hd__nand2_1 $ held and REFS high
XT1 TIMB VSS VSS VDD VDD TIM   sky130_fd_sc_hd__inv_2 $ drives the pulse gate and the replica's buffer
XT0 TIM  VSS VSS VDD VDD TP_IN sky130_fd_sc_hd__buf_4 $ drives the replica chain's input resistor and first cell
XT2 TP_OUT VSS VSS VDD VDD TPN sky130_fd_sc_hd__inv_1 $ squares the replica's slow edge
XT3 TIM TPN VSS VSS VDD VDD PMPB sky130_fd_sc_hd__nand2_1 $ pulse while holding and not yet timed out
XT4 PMPB VSS VSS VDD VDD PMP   sky130_fd_sc_hd__inv_2 $ pump gate
Cw3 TP_IN VSS 4f                                                        $ estimated wire load, to the ring's replica
Cw4 PMP  VSS 3f                                                         $ estimated wire load, PMP to the pump
Cw5 PMPB VSS 3f                                                         $ estimated wire load, PMPB to the pump

* -----------------------------------------------------------------------------
* REFD, sampling edge through the divider's retiming path
* -----------------------------------------------------------------------------
* INV1, INV2, the retiming flop and the clock loads are copies of the
* divider's, so REFD sees the same delay from the aperture's end as DIV sees
* from the ring's edge. In lock the ring crosses VREF about the follower's
* and the hold's lag (about 110 ps at tt) before SMP falls, so the copy of
* INV1 takes the aperture's end from XAR, a copy of XA1 that drives nothing
* else and rises well ahead of the loaded APB. With the cells as drawn, APB
* put the lock point 75 ps towards the dead zone's down edge and D6 100 ps
* towards its up edge (whole top, tt).
XAR REFS D7 VSS VSS VDD VDD APBR sky130_fd_sc_hd__nand2_1 $ copy of XA1, loaded by the copy of INV1 alone
XP1 CKBR APBR VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ copy of divider INV1
XN1 CKBR APBR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of divider INV1
XP2 CKR  CKBR VDD VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ copy of divider INV2
XN2 CKR  CKBR VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ copy of divider INV2
XPL CKL  CKR  VDD VDD sky130_fd_pr__pfet_01v8 w=6.34 l=0.15 ad=1.84 as=1.84 pd=13.3 ps=13.3 $ copy of the divider's clock gates, cell 0 and the tap gate
XNL CKL  CKR  VSS VSS sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.36 as=1.36 pd=9.94 ps=9.94 $ copy of the divider's clock gates, cell 0 and the tap gate
CwA APBR VSS 1f                                                                             $ estimated wire load, XAR to the copy of INV1
CwR CKR  VSS 2f                                                                             $ estimated wire load, as the divider's CK
XF1 CKR VDD REFS VSS VSS VDD VDD REFD sky130_fd_sc_hd__dfrtp_1 $ copy of the retiming flop, cleared while REFS is low
XF2 CKR VSS VSS VDD VDD GOR sky130_fd_sc_hd__inv_1 $ copy of the release flop's clock gates, within 1 ps on CKR's rise
Cw6 REFD VSS 5f                                                         $ estimated wire load, REFD to the pfd

.ends pulser
