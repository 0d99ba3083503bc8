* =============================================================================
* ring.spice    Three-stage current-starved ring with switched MIM bands
* =============================================================================

* -----------------------------------------------------------------------------
* Starved inverter cell
* -----------------------------------------------------------------------------
* k cells in parallel. A ring node is six cells and a replica stage one, so the
* replica's devices, bank and load are the ring node's divided by six in the
* same model bins and at every corner. The fixed part of the current comes from
* XRP and XRN, beside the starve devices, so that no bias line carries it and
* it adds only their own thermal noise.
.subckt ring_stage IN OUT VBP VBN VDD VSS k=1
XRP  XP    VDD   VSS sky130_fd_pr__res_high_po w=2.85 l=11.3 m={k} mult={k}                              $ 1.43 kOhm, fixed share; high_po, whose noise and tc are modelled
XPS  XP    VBP   VDD   VDD sky130_fd_pr__pfet_01v8     w=36    l=0.3  m={k} mult={k} ad=10.44 as=10.44 pd=72.58 ps=72.58 $ control share, 4.9:1 to XM1 a node, same L
XP   OUT   IN    XP    VDD sky130_fd_pr__pfet_01v8     w=10    l=0.15 m={k} mult={k} ad=2.9 as=2.9 pd=20.58 ps=20.58 $ switch, sized so the ss 125 C slopes stay straight
XN   OUT   IN    XN    VSS sky130_fd_pr__nfet_01v8_lvt w=3.4   l=0.15 m={k} mult={k} ad=0.986 as=0.986 pd=7.38 ps=7.38 $ LVT switch keeps headroom above the starve device
XNS  XN    VBN   VSS   VSS sky130_fd_pr__nfet_01v8     w=10.8  l=0.8  m={k} mult={k} ad=3.132 as=3.132 pd=22.18 ps=22.18 $ control share, 5.1:1 to XND a node, same L
XRN  XN    VSS   VSS sky130_fd_pr__res_high_po w=2.85 l=9.3 m={k} mult={k}                               $ 1.2 kOhm, fixed share, ratio to XRP sets the duty cycle
Cw   OUT   VSS   {2e-15*k}                                                                               $ estimated wire load, stage to stage
.ends ring_stage

* -----------------------------------------------------------------------------
* Band bank, 15 thermometer units graded by 7.5%
* -----------------------------------------------------------------------------
* A unit is on when its G is high. Each unit is 7.5% above the one before,
* so the band steps stay nearly equal in frequency.
.subckt ring_bank OUT G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 VSS k=1
XC0   OUT N0   sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115 m={k} mult={k}                                 $ 3.20 fF a cell, smallest unit
XS0  N0    G0    VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m={k} mult={k} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ wRC near 0.1 at 3 GHz
XC1   OUT N1   sky130_fd_pr__cap_mim_m3_1 w=1.161 l=1.161 m={k} mult={k}                                 $ 3.44 fF a cell, 7.5% above unit 0
XS1  N1    G1    VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m={k} mult={k} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ wRC near 0.1 at 3 GHz
XC2   OUT N2   sky130_fd_pr__cap_mim_m3_1 w=1.209 l=1.209 m={k} mult={k}                                 $ 3.70 fF a cell, 7.5% above unit 1
XS2  N2    G2    VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m={k} mult={k} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ wRC near 0.1 at 3 GHz
XC3   OUT N3   sky130_fd_pr__cap_mim_m3_1 w=1.259 l=1.259 m={k} mult={k}                                 $ 3.97 fF a cell, 7.5% above unit 2
XS3  N3    G3    VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 m={k} mult={k} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ wRC near 0.1 at 3 GHz
XC4   OUT N4   sky130_fd_pr__cap_mim_m3_1 w=1.311 l=1.311 m={k} mult={k}                                 $ 4.27 fF a cell, 7.5% above unit 3
XS4  N4    G4    VSS   VSS sky130_fd_pr__nfet_01v8     w=0.43  l=0.15 m={k} mult={k} ad=0.1247 as=0.1247 pd=1.44 ps=1.44 $ wRC near 0.1 at 3 GHz
XC5   OUT N5   sky130_fd_pr__cap_mim_m3_1 w=1.365 l=1.365 m={k} mult={k}                                 $ 4.59 fF a cell, 7.5% above unit 4
XS5  N5    G5    VSS   VSS sky130_fd_pr__nfet_01v8     w=0.46  l=0.15 m={k} mult={k} ad=0.1334 as=0.1334 pd=1.5 ps=1.5 $ wRC near 0.1 at 3 GHz
XC6   OUT N6   sky130_fd_pr__cap_mim_m3_1 w=1.420 l=1.420 m={k} mult={k}                                 $ 4.93 fF a cell, 7.5% above unit 5
XS6  N6    G6    VSS   VSS sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 m={k} mult={k} ad=0.145 as=0.145 pd=1.58 ps=1.58 $ wRC near 0.1 at 3 GHz
XC7   OUT N7   sky130_fd_pr__cap_mim_m3_1 w=1.478 l=1.478 m={k} mult={k}                                 $ 5.30 fF a cell, 7.5% above unit 6
XS7  N7    G7    VSS   VSS sky130_fd_pr__nfet_01v8     w=0.53  l=0.15 m={k} mult={k} ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ wRC near 0.1 at 3 GHz
XC8   OUT N8   sky130_fd_pr__cap_mim_m3_1 w=1.538 l=1.538 m={k} mult={k}                                 $ 5.70 fF a cell, 7.5% above unit 7
XS8  N8    G8    VSS   VSS sky130_fd_pr__nfet_01v8     w=0.57  l=0.15 m={k} mult={k} ad=0.1653 as=0.1653 pd=1.72 ps=1.72 $ wRC near 0.1 at 3 GHz
XC9   OUT N9   sky130_fd_pr__cap_mim_m3_1 w=1.600 l=1.600 m={k} mult={k}                                 $ 6.12 fF a cell, 7.5% above unit 8
XS9  N9    G9    VSS   VSS sky130_fd_pr__nfet_01v8     w=0.62  l=0.15 m={k} mult={k} ad=0.1798 as=0.1798 pd=1.82 ps=1.82 $ wRC near 0.1 at 3 GHz
XC10  OUT N10  sky130_fd_pr__cap_mim_m3_1 w=1.665 l=1.665 m={k} mult={k}                                 $ 6.58 fF a cell, 7.5% above unit 9
XS10 N10   G10   VSS   VSS sky130_fd_pr__nfet_01v8     w=0.66  l=0.15 m={k} mult={k} ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ wRC near 0.1 at 3 GHz
XC11  OUT N11  sky130_fd_pr__cap_mim_m3_1 w=1.731 l=1.731 m={k} mult={k}                                 $ 7.08 fF a cell, 7.5% above unit 10
XS11 N11   G11   VSS   VSS sky130_fd_pr__nfet_01v8     w=0.71  l=0.15 m={k} mult={k} ad=0.2059 as=0.2059 pd=2 ps=2 $ wRC near 0.1 at 3 GHz
XC12  OUT N12  sky130_fd_pr__cap_mim_m3_1 w=1.801 l=1.801 m={k} mult={k}                                 $ 7.60 fF a cell, 7.5% above unit 11
XS12 N12   G12   VSS   VSS sky130_fd_pr__nfet_01v8     w=0.77  l=0.15 m={k} mult={k} ad=0.2233 as=0.2233 pd=2.12 ps=2.12 $ wRC near 0.1 at 3 GHz
XC13  OUT N13  sky130_fd_pr__cap_mim_m3_1 w=1.872 l=1.872 m={k} mult={k}                                 $ 8.17 fF a cell, 7.5% above unit 12
XS13 N13   G13   VSS   VSS sky130_fd_pr__nfet_01v8     w=0.82  l=0.15 m={k} mult={k} ad=0.2378 as=0.2378 pd=2.22 ps=2.22 $ wRC near 0.1 at 3 GHz
XC14  OUT N14  sky130_fd_pr__cap_mim_m3_1 w=1.947 l=1.947 m={k} mult={k}                                 $ 8.78 fF a cell, 7.5% above unit 13
XS14 N14   G14   VSS   VSS sky130_fd_pr__nfet_01v8     w=0.89  l=0.15 m={k} mult={k} ad=0.2581 as=0.2581 pd=2.36 ps=2.36 $ wRC near 0.1 at 3 GHz
.ends ring_bank

* -----------------------------------------------------------------------------
* Fixed node load
* -----------------------------------------------------------------------------
.subckt ring_fixed OUT VSS k=1
XC   OUT   VSS   sky130_fd_pr__cap_mim_m3_1 w=2.656 l=2.656 m={k} mult={k}                               $ 15.7 fF a cell, sets the band step near 7.5%
.ends ring_fixed

* -----------------------------------------------------------------------------
* Dummy of the RING node's taps
* -----------------------------------------------------------------------------
* The two other nodes carry the same divider, buffer and sampler inputs, so that
* the three stages stay alike and the duty cycle stays near 50%. The sampler's
* native follower is copied with a resistor for its sink, because the dummy has
* no bias port. Without a sink its source would charge to the peak and leave
* the gate unloaded.
.subckt ring_tapload IN VDD VSS
XPD  DA    IN    VDD   VDD sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ copy of divider INV1
XND  DA    IN    VSS   VSS sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ copy of divider INV1
XPB  DB    IN    VDD   VDD sky130_fd_pr__pfet_01v8     w=1.2   l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ copy of clkbuf input stage
XNB  DB    IN    VSS   VSS sky130_fd_pr__nfet_01v8     w=0.46  l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5  $ copy of clkbuf input stage
XF   VDD   IN    DF    VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ copy of the sampler's follower
XRF  DF    VSS   VSS sky130_fd_pr__res_high_po w=0.69 l=20                                               $ 9.96 kOhm sink, so the gate sees the follower's bootstrap
Cw   DF    VSS   2f                                                                                      $ estimated wire load, follower to switch
.ends ring_tapload

* -----------------------------------------------------------------------------
* Dummy of a replica stage's input
* -----------------------------------------------------------------------------
* A ring node drives the next stage's six cells, so each replica output carries
* one cell's gates.
.subckt ring_gateload IN VDD VSS
XP   DG    IN    VDD   VDD sky130_fd_pr__pfet_01v8     w=10    l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ copy of a cell's PMOS switch gate
XN   DG    IN    VSS   VSS sky130_fd_pr__nfet_01v8_lvt w=3.4   l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38  $ copy of a cell's NMOS switch gate
.ends ring_gateload

.subckt ring VDD VSS VCTRL G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14
+ RING DZU_IN DZU_OUT DZD_IN DZD_OUT TP_IN TP_OUT

* -----------------------------------------------------------------------------
* Bias and V-to-I
* -----------------------------------------------------------------------------
* XM1 is held by XCG as a flipped voltage follower, so its drain VSUM sits 0.3
* to 0.5 V below VDD and sums the V-to-I current of XVI with the follower's
* own bias. The narrow native's 1/gm makes the V-to-I convex, which offsets
* the ring's concave f(I) at the fast end of each corner.
XVI  VSUM  VCTRL VS    VSS sky130_fd_pr__nfet_03v3_nvt w=1.7   l=0.9  ad=0.493 as=0.493 pd=3.98 ps=3.98  $ native, V_GS - Vth at least 0.34 V over the window
XRD  VS    VSS   VSS sky130_fd_pr__res_high_po w=1.41 l=1.4                                              $ 601 Ohm, with the 1/gm of XVI sets K_vco
XM1  VSUM  VBP   VDD   VDD sky130_fd_pr__pfet_01v8     w=44    l=0.3  ad=12.76 as=12.76 pd=88.58 ps=88.58 $ summing input, at the starve PMOS's L
XCG  VBP   VCG   VSUM  VDD sky130_fd_pr__pfet_01v8     w=10    l=0.3  ad=2.9 as=2.9 pd=20.58 ps=20.58    $ follower, matched to XDC
XRB  VBP   VSS   VSS sky130_fd_pr__res_high_po w=0.69 l=64.7                                             $ 31 kOhm, follower bias; also starts the bias
XRC  VDD   VCS   VSS sky130_fd_pr__res_high_po w=0.69 l=60.5                                             $ 29.1 kOhm, with XRS keeps XM1 saturated
XDC  VCG   VCG   VCS   VDD sky130_fd_pr__pfet_01v8     w=10    l=0.3  ad=2.9 as=2.9 pd=20.58 ps=20.58    $ copies the follower's V_SG
XRS  VCG   VSS   VSS sky130_fd_pr__res_high_po w=0.69 l=38.2                                             $ 18.5 kOhm, with XRC sets the cascode level
XM2  VBN   VBP   VDD   VDD sky130_fd_pr__pfet_01v8     w=44    l=0.3  ad=12.76 as=12.76 pd=88.58 ps=88.58 $ mirror to the NMOS side, as XM1
XND  VBN   VBN   VSS   VSS sky130_fd_pr__nfet_01v8     w=12.8  l=0.8  ad=3.712 as=3.712 pd=26.18 ps=26.18 $ NMOS diode, L 0.8 keeps the VBN pole above 30 MHz at ss 125 C

* -----------------------------------------------------------------------------
* Replica bias
* -----------------------------------------------------------------------------
* The replica stages take the bias through 10 kOhm and 0.3 pF, so that their
* switching once a reference cycle does not kick the ring's bias. A larger
* capacitor loads VBN and pulls its pole toward the loop (1 pF through 5 kOhm
* put it at 26 MHz at ss 125 C).
XRPR VBP   VBPR  VSS sky130_fd_pr__res_high_po w=1.41 l=42.2                                             $ 10 kOhm, isolates VBP from the replica edges
XCPR VBPR  VDD   sky130_fd_pr__cap_mim_m3_1 w=12 l=12                                                    $ 0.3 pF, tau about 3 ns with the replica gates
XRNR VBN   VBNR  VSS sky130_fd_pr__res_high_po w=1.41 l=42.2                                             $ 10 kOhm, as XRPR
XCNR VBNR  VSS   sky130_fd_pr__cap_mim_m3_1 w=12 l=12                                                    $ 0.3 pF, as XCPR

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
* A buf_4 edge is about a third of a ring edge. The input resistor slows it to
* a ring-like edge near 1 GHz, where the replicas are used.
XRU  DZU_IN DZU_G VSS sky130_fd_pr__res_high_po w=1.41 l=5.74                                            $ 1.6 kOhm into the stage's gates
XU   DZU_G DZU_OUT VBPR VBNR VDD VSS ring_stage
XBU  DZU_OUT G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 VSS ring_bank
XFU  DZU_OUT VSS ring_fixed
XGU  DZU_OUT VDD VSS ring_gateload
XRD2 DZD_IN DZD_G VSS sky130_fd_pr__res_high_po w=1.41 l=5.74                                            $ as XRU
XD   DZD_G DZD_OUT VBPR VBNR VDD VSS ring_stage
XBD  DZD_OUT G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 VSS ring_bank
XFD  DZD_OUT VSS ring_fixed
XGD  DZD_OUT VDD VSS ring_gateload

* -----------------------------------------------------------------------------
* Replica stages, pump pulse
* -----------------------------------------------------------------------------
XRT  TP_IN TP_G   VSS sky130_fd_pr__res_high_po w=1.41 l=3.57                                            $ 1.1 kOhm, less than XRU because the three stages behind it run slow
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
