* =============================================================================
* ring.spice    Three-stage current-starved ring with switched MIM bands
* =============================================================================

* -----------------------------------------------------------------------------
* Starved inverter cell
* -----------------------------------------------------------------------------
* k cells in parallel. A ring node is six cells and a replica stage one, so the
* replica's devices, bank and load are the ring node's divided by six in the
* same model bins and at every cap corner.
.subckt ring_stage IN OUT VBP VBN VDD VSS k=1
XPS XP  VBP VDD VDD sky130_fd_pr__pfet_01v8     w=72  l=0.3  m={k} mult={k} ad=20.9 as=20.9 pd=144.6 ps=144.6 $ starve, 2x Lmin for flicker, same L and density as XM1
XP  OUT IN  XP  VDD sky130_fd_pr__pfet_01v8     w=8   l=0.15 m={k} mult={k} ad=2.32 as=2.32 pd=16.6  ps=16.6  $ switch, with XN about 19 fF of gate a cell
XN  OUT IN  XN  VSS sky130_fd_pr__nfet_01v8_lvt w=2.7 l=0.15 m={k} mult={k} ad=0.78 as=0.78 pd=5.98  ps=5.98  $ LVT switch keeps headroom above the starve device
XNS XN  VBN VSS VSS sky130_fd_pr__nfet_01v8     w=24  l=0.3  m={k} mult={k} ad=6.96 as=6.96 pd=48.6  ps=48.6  $ starve, 2x Lmin for flicker, same L and density as XND
Cw  OUT VSS {2e-15*k}                                                                                         $ estimated wire load, stage to stage
.ends ring_stage

* -----------------------------------------------------------------------------
* Band bank, 15 thermometer units graded by 6.4%
* -----------------------------------------------------------------------------
* A unit is on when its G is high. Each unit is 6.4% above the one before, so
* the band steps stay nearly equal in frequency.
.subckt ring_bank OUT G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 VSS k=1
XC0  OUT N0  sky130_fd_pr__cap_mim_m3_1 w=1.025 l=1.025 m={k} mult={k} $ 2.76 fF a cell, 6.4% above the unit before
XS0  N0  G0  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={k} mult={k} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ wRC near 0.1 at 3 GHz
XC1  OUT N1  sky130_fd_pr__cap_mim_m3_1 w=1.060 l=1.060 m={k} mult={k} $ 2.93 fF a cell, 6.4% above the unit before
XS1  N1  G1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={k} mult={k} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ wRC near 0.1 at 3 GHz
XC2  OUT N2  sky130_fd_pr__cap_mim_m3_1 w=1.100 l=1.100 m={k} mult={k} $ 3.12 fF a cell, 6.4% above the unit before
XS2  N2  G2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={k} mult={k} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ wRC near 0.1 at 3 GHz
XC3  OUT N3  sky130_fd_pr__cap_mim_m3_1 w=1.135 l=1.135 m={k} mult={k} $ 3.30 fF a cell, 6.4% above the unit before
XS3  N3  G3  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={k} mult={k} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ wRC near 0.1 at 3 GHz
XC4  OUT N4  sky130_fd_pr__cap_mim_m3_1 w=1.180 l=1.180 m={k} mult={k} $ 3.54 fF a cell, 6.4% above the unit before
XS4  N4  G4  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={k} mult={k} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ wRC near 0.1 at 3 GHz
XC5  OUT N5  sky130_fd_pr__cap_mim_m3_1 w=1.220 l=1.220 m={k} mult={k} $ 3.75 fF a cell, 6.4% above the unit before
XS5  N5  G5  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={k} mult={k} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ wRC near 0.1 at 3 GHz
XC6  OUT N6  sky130_fd_pr__cap_mim_m3_1 w=1.260 l=1.260 m={k} mult={k} $ 3.98 fF a cell, 6.4% above the unit before
XS6  N6  G6  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={k} mult={k} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ wRC near 0.1 at 3 GHz
XC7  OUT N7  sky130_fd_pr__cap_mim_m3_1 w=1.305 l=1.305 m={k} mult={k} $ 4.23 fF a cell, 6.4% above the unit before
XS7  N7  G7  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={k} mult={k} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ wRC near 0.1 at 3 GHz
XC8  OUT N8  sky130_fd_pr__cap_mim_m3_1 w=1.355 l=1.355 m={k} mult={k} $ 4.53 fF a cell, 6.4% above the unit before
XS8  N8  G8  VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 m={k} mult={k} ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ wRC near 0.1 at 3 GHz
XC9  OUT N9  sky130_fd_pr__cap_mim_m3_1 w=1.400 l=1.400 m={k} mult={k} $ 4.81 fF a cell, 6.4% above the unit before
XS9  N9  G9  VSS VSS sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 m={k} mult={k} ad=0.1392 as=0.1392 pd=1.54 ps=1.54 $ wRC near 0.1 at 3 GHz
XC10 OUT N10 sky130_fd_pr__cap_mim_m3_1 w=1.450 l=1.450 m={k} mult={k} $ 5.12 fF a cell, 6.4% above the unit before
XS10 N10 G10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.51 l=0.15 m={k} mult={k} ad=0.1479 as=0.1479 pd=1.6 ps=1.6 $ wRC near 0.1 at 3 GHz
XC11 OUT N11 sky130_fd_pr__cap_mim_m3_1 w=1.500 l=1.500 m={k} mult={k} $ 5.44 fF a cell, 6.4% above the unit before
XS11 N11 G11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.54 l=0.15 m={k} mult={k} ad=0.1566 as=0.1566 pd=1.66 ps=1.66 $ wRC near 0.1 at 3 GHz
XC12 OUT N12 sky130_fd_pr__cap_mim_m3_1 w=1.550 l=1.550 m={k} mult={k} $ 5.78 fF a cell, 6.4% above the unit before
XS12 N12 G12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 m={k} mult={k} ad=0.1682 as=0.1682 pd=1.74 ps=1.74 $ wRC near 0.1 at 3 GHz
XC13 OUT N13 sky130_fd_pr__cap_mim_m3_1 w=1.605 l=1.605 m={k} mult={k} $ 6.16 fF a cell, 6.4% above the unit before
XS13 N13 G13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 m={k} mult={k} ad=0.1798 as=0.1798 pd=1.82 ps=1.82 $ wRC near 0.1 at 3 GHz
XC14 OUT N14 sky130_fd_pr__cap_mim_m3_1 w=1.660 l=1.660 m={k} mult={k} $ 6.55 fF a cell, 6.4% above the unit before
XS14 N14 G14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 m={k} mult={k} ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ wRC near 0.1 at 3 GHz
.ends ring_bank

* -----------------------------------------------------------------------------
* Fixed node load
* -----------------------------------------------------------------------------
.subckt ring_fixed OUT VSS k=1
XC  OUT VSS sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65 m={k} mult={k} $ 15.7 fF a cell, sets the band step near 7%
.ends ring_fixed

* -----------------------------------------------------------------------------
* Dummy of the RING node's taps
* -----------------------------------------------------------------------------
* The two other nodes carry the same divider and buffer inputs and the first
* cut's sampling switch, so that the three stages stay alike and the duty cycle
* stays near 50%.
.subckt ring_tapload IN VDD VSS
XPD  DA IN VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ copy of divider INV1
XND  DA IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of divider INV1
XPB  DB IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ copy of clkbuf input stage
XNB  DB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.133 pd=1.5  ps=1.5  $ copy of clkbuf input stage
XNS  DS VSS IN VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ off copy of the sampling switch
XPS  DS VDD IN VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ off copy of the sampling switch
.ends ring_tapload

* -----------------------------------------------------------------------------
* Dummy of a replica stage's input
* -----------------------------------------------------------------------------
* A ring node drives the next stage's six cells, so each replica output carries
* one cell's gates.
.subckt ring_gateload IN VDD VSS
XP  DG IN VDD VDD sky130_fd_pr__pfet_01v8     w=8   l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ copy of a cell's PMOS switch gate
XN  DG IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.7 l=0.15 ad=0.78 as=0.78 pd=5.98 ps=5.98 $ copy of a cell's NMOS switch gate
.ends ring_gateload

.subckt ring VDD VSS VCTRL G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14
+ RING DZU_IN DZU_OUT DZD_IN DZD_OUT TP_IN TP_OUT

* -----------------------------------------------------------------------------
* Bias, fixed current and V-to-I
* -----------------------------------------------------------------------------
* XM1 is held by XCG as a flipped voltage follower, so its drain VSUM sits 0.3
* to 0.5 V below VDD and sums the fixed current of XR0 with the V-to-I current of
* XVI. A plain diode would put VSUM near 0.5 V, below the native's source at
* the top of the window.
XR0  VSUM  VSS   VSS sky130_fd_pr__res_xhigh_po w=2.85 l=6.6 $ 4.8 kOhm, fixed part of the current; xhigh_po is flat within 0.1% from -40 to 125 C
XVI  VSUM  VCTRL VS  VSS sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ native, V_GS - Vth 0.19 to 0.40 V and gm/Id under 7 /V at 0.3 VDD over the corners
XRD  VS    VSS   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.55 $ 2.3 kOhm, with the 1/gm of XVI sets K_vco
XM1  VSUM  VBP   VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.3 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ summing input, 10x the first cut's gate area, 1:3.6 to the starve devices
XCG  VBP   VCG   VSUM VDD sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ follower, matched to XDC
XRB  VBP   VSS   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=21 $ 31 kOhm, follower bias of 13 to 36 uA over the corners; also starts the bias
XRC  VDD   VCS   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=19.6 $ 29 kOhm, with XRS puts VSUM 0.3 to 0.5 V below VDD, XM1 saturated by at least 0.14 V
XDC  VCG   VCG   VCS VDD sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ copies the follower's V_SG
XRS  VCG   VSS   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=12.5 $ 18.5 kOhm
XM2  VBN   VBP   VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.3 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ mirror to the NMOS side, as XM1
XND  VBN   VBN   VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ NMOS diode, 10x the first cut's gate area

* -----------------------------------------------------------------------------
* Replica bias
* -----------------------------------------------------------------------------
* The replica stages take the bias through 10 kOhm and 0.3 pF, so that their
* switching once a reference cycle does not kick the ring's bias. Without it a
* pump-pulse edge moved the ring's period by 8% at tt. A larger capacitor
* holds the replica bias away from the ring's for over 100 ns after a change.
XRPR VBP   VBPR  VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.8 $ 10 kOhm
XCPR VBPR  VDD   sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, tau about 8 ns with the replica gates
XRNR VBN   VBNR  VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.8 $ 10 kOhm
XCNR VBNR  VSS   sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF

* -----------------------------------------------------------------------------
* Ring, six cells a node
* -----------------------------------------------------------------------------
X1  RING N1 VBP VBN VDD VSS ring_stage k=6
X2  N1   N2 VBP VBN VDD VSS ring_stage k=6
X3  N2 RING VBP VBN VDD VSS ring_stage k=6
XB1 N1   G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 VSS ring_bank k=6
XB2 N2   G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 VSS ring_bank k=6
XB3 RING G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 VSS ring_bank k=6
XF1 N1   VSS ring_fixed k=6
XF2 N2   VSS ring_fixed k=6
XF3 RING VSS ring_fixed k=6
XL1 N1   VDD VSS ring_tapload
XL2 N2   VDD VSS ring_tapload

* -----------------------------------------------------------------------------
* Replica stages, dead zone
* -----------------------------------------------------------------------------
* A buf_4 edge is about a third of a ring edge and made the first replica
* stage 28% fast at tt. The input resistor slows it to a ring-like edge near
* 1 GHz, where the replicas are used.
XRU DZU_IN DZU_G  VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.35 $ 2.0 kOhm into the stage's 19 fF
XU  DZU_G DZU_OUT VBPR VBNR VDD VSS ring_stage
XBU DZU_OUT G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 VSS ring_bank
XFU DZU_OUT VSS ring_fixed
XGU DZU_OUT VDD VSS ring_gateload
XRD2 DZD_IN DZD_G VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.35 $ as XRU
XD  DZD_G DZD_OUT VBPR VBNR VDD VSS ring_stage
XBD DZD_OUT G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 VSS ring_bank
XFD DZD_OUT VSS ring_fixed
XGD DZD_OUT VDD VSS ring_gateload

* -----------------------------------------------------------------------------
* Replica stages, pump pulse
* -----------------------------------------------------------------------------
XRT  TP_IN TP_G   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=0.95 $ 1.4 kOhm, less than XRU because the three stages behind it run 3% slow
XT1  TP_G  TA     VBPR VBNR VDD VSS ring_stage
XT2  TA    TB     VBPR VBNR VDD VSS ring_stage
XT3  TB    TC     VBPR VBNR VDD VSS ring_stage
XT4  TC    TP_OUT VBPR VBNR VDD VSS ring_stage
XBT1 TA     G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 VSS ring_bank
XBT2 TB     G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 VSS ring_bank
XBT3 TC     G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 VSS ring_bank
XBT4 TP_OUT G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 VSS ring_bank
XFT1 TA     VSS ring_fixed
XFT2 TB     VSS ring_fixed
XFT3 TC     VSS ring_fixed
XFT4 TP_OUT VSS ring_fixed
XGT  TP_OUT VDD VSS ring_gateload

.ends ring
