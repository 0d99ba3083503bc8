* =============================================================================
* ring.spice    Three-stage current-starved ring with switched MIM bands
* =============================================================================

* -----------------------------------------------------------------------------
* Starved inverter stage
* -----------------------------------------------------------------------------
.subckt ring_stage IN OUT VBP VBN VDD VSS
XPS XP  VBP VDD VDD sky130_fd_pr__pfet_01v8     w=48 l=0.3 ad=13.9 as=13.9 pd=96.6 ps=96.6 $ starve, 2x Lmin for flicker, wide for headroom, 4:1 of VBP
XP  OUT IN  XP  VDD sky130_fd_pr__pfet_01v8     w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ switch, strong so that the starve device sets f
XN  OUT IN  XN  VSS sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ LVT switch keeps headroom above the starve device
XNS XN  VBN VSS VSS sky130_fd_pr__nfet_01v8     w=16 l=0.3 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ starve, 2x Lmin for flicker, 4:1 of VBN
Cw  OUT VSS 4f                                                                              $ estimated wire load, stage to stage
.ends ring_stage

* -----------------------------------------------------------------------------
* Band bank, 15 thermometer units graded by 6%
* -----------------------------------------------------------------------------
* A unit is on when its G is high. Units grow geometrically so that every band
* step moves the frequency by the same 6%.
.subckt ring_bank OUT G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 VSS
XC0  OUT N0  sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15                                                $  3.36 fF, 6% above the unit before
XS0  N0  G0  VSS VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ wRC under 0.1 at 1.6 GHz
XC1  OUT N1  sky130_fd_pr__cap_mim_m3_1 w=1.18 l=1.18                                                $  3.56 fF, 6% above the unit before
XS1  N1  G1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.184 as=0.184 pd=1.85 ps=1.85 $ wRC under 0.1 at 1.6 GHz
XC2  OUT N2  sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22                                                $  3.78 fF, 6% above the unit before
XS2  N2  G2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.196 as=0.196 pd=1.93 ps=1.93 $ wRC under 0.1 at 1.6 GHz
XC3  OUT N3  sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26                                                $  4.00 fF, 6% above the unit before
XS3  N3  G3  VSS VSS sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.207 as=0.207 pd=2.01 ps=2.01 $ wRC under 0.1 at 1.6 GHz
XC4  OUT N4  sky130_fd_pr__cap_mim_m3_1 w=1.31 l=1.31                                                $  4.24 fF, 6% above the unit before
XS4  N4  G4  VSS VSS sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 ad=0.220 as=0.220 pd=2.09 ps=2.09 $ wRC under 0.1 at 1.6 GHz
XC5  OUT N5  sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35                                                $  4.50 fF, 6% above the unit before
XS5  N5  G5  VSS VSS sky130_fd_pr__nfet_01v8 w=0.80 l=0.15 ad=0.233 as=0.233 pd=2.19 ps=2.19 $ wRC under 0.1 at 1.6 GHz
XC6  OUT N6  sky130_fd_pr__cap_mim_m3_1 w=1.39 l=1.39                                                $  4.77 fF, 6% above the unit before
XS6  N6  G6  VSS VSS sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.247 as=0.247 pd=2.28 ps=2.28 $ wRC under 0.1 at 1.6 GHz
XC7  OUT N7  sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44                                                $  5.05 fF, 6% above the unit before
XS7  N7  G7  VSS VSS sky130_fd_pr__nfet_01v8 w=0.90 l=0.15 ad=0.262 as=0.262 pd=2.38 ps=2.38 $ wRC under 0.1 at 1.6 GHz
XC8  OUT N8  sky130_fd_pr__cap_mim_m3_1 w=1.49 l=1.49                                                $  5.36 fF, 6% above the unit before
XS8  N8  G8  VSS VSS sky130_fd_pr__nfet_01v8 w=0.96 l=0.15 ad=0.277 as=0.277 pd=2.49 ps=2.49 $ wRC under 0.1 at 1.6 GHz
XC9  OUT N9  sky130_fd_pr__cap_mim_m3_1 w=1.53 l=1.53                                                $  5.68 fF, 6% above the unit before
XS9  N9  G9  VSS VSS sky130_fd_pr__nfet_01v8 w=1.01 l=0.15 ad=0.294 as=0.294 pd=2.61 ps=2.61 $ wRC under 0.1 at 1.6 GHz
XC10 OUT N10 sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58                                                $  6.02 fF, 6% above the unit before
XS10 N10 G10 VSS VSS sky130_fd_pr__nfet_01v8 w=1.07 l=0.15 ad=0.312 as=0.312 pd=2.73 ps=2.73 $ wRC under 0.1 at 1.6 GHz
XC11 OUT N11 sky130_fd_pr__cap_mim_m3_1 w=1.64 l=1.64                                                $  6.38 fF, 6% above the unit before
XS11 N11 G11 VSS VSS sky130_fd_pr__nfet_01v8 w=1.14 l=0.15 ad=0.330 as=0.330 pd=2.86 ps=2.86 $ wRC under 0.1 at 1.6 GHz
XC12 OUT N12 sky130_fd_pr__cap_mim_m3_1 w=1.69 l=1.69                                                $  6.76 fF, 6% above the unit before
XS12 N12 G12 VSS VSS sky130_fd_pr__nfet_01v8 w=1.21 l=0.15 ad=0.350 as=0.350 pd=2.99 ps=2.99 $ wRC under 0.1 at 1.6 GHz
XC13 OUT N13 sky130_fd_pr__cap_mim_m3_1 w=1.74 l=1.74                                                $  7.17 fF, 6% above the unit before
XS13 N13 G13 VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.371 as=0.371 pd=3.14 ps=3.14 $ wRC under 0.1 at 1.6 GHz
XC14 OUT N14 sky130_fd_pr__cap_mim_m3_1 w=1.80 l=1.80                                                $  7.60 fF, 6% above the unit before
XS14 N14 G14 VSS VSS sky130_fd_pr__nfet_01v8 w=1.36 l=0.15 ad=0.393 as=0.393 pd=3.29 ps=3.29 $ wRC under 0.1 at 1.6 GHz
Cw  OUT VSS 6f                                                                          $ estimated wire load of the bank
.ends ring_bank

* -----------------------------------------------------------------------------
* Fixed node load
* -----------------------------------------------------------------------------
.subckt ring_fixed OUT VDD VSS
XC  OUT VSS sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 $ 18 fF, with the devices' 38 fF sets the bank's 2.4:1 span
.ends ring_fixed

* -----------------------------------------------------------------------------
* Dummy of the RING node's taps
* -----------------------------------------------------------------------------
* The two other nodes carry the same sampler, divider and buffer inputs so that
* the three stages stay alike and the duty cycle stays near 50%.
.subckt ring_tapload IN VDD VSS
XPD  DA IN VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of divider INV1
XND  DA IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of divider INV1
XPB  DB IN VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of clkbuf input stage
XNB  DB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of clkbuf input stage
XNS  DS VSS IN VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off copy of the sampling switch
XPS  DS VDD IN VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off copy of the sampling switch
.ends ring_tapload

* -----------------------------------------------------------------------------
* Dummy of a ring stage's input
* -----------------------------------------------------------------------------
* Replica outputs drive small logic, so each gets the gate load that a ring
* node sees from the next stage.
.subckt ring_gateload IN VDD VSS
XP  DG IN VDD VDD sky130_fd_pr__pfet_01v8     w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ copy of the stage's PMOS gate
XN  DG IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the stage's NMOS gate
.ends ring_gateload

.subckt ring VDD VSS VCTRL G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14
+ RING DZU_IN DZU_OUT DZD_IN DZD_OUT TP_IN TP_OUT

* -----------------------------------------------------------------------------
* V-to-I
* -----------------------------------------------------------------------------
XVI  VBP  VCTRL VS  VSS sky130_fd_pr__nfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ V-to-I, long for flicker
XRD  VS   VSS   VSS sky130_fd_pr__res_high_po w=1.41 l=27  $ 6.5 kOhm degeneration, sets K_vco
XR0  VBP  VSS   VSS sky130_fd_pr__res_high_po w=1.41 l=18.5 $ 4.5 kOhm, fixed part of the current, sets the band centre
XPD  VBP  VBP   VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ diode, quarter of a starve device
XPM  VBN  VBP   VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ mirror to the NMOS side
XND  VBN  VBN   VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, quarter of a starve device

* -----------------------------------------------------------------------------
* Ring
* -----------------------------------------------------------------------------
X1  RING N1 VBP VBN VDD VSS ring_stage
X2  N1   N2 VBP VBN VDD VSS ring_stage
X3  N2 RING VBP VBN VDD VSS ring_stage
XB1 N1   G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 VSS ring_bank
XB2 N2   G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 VSS ring_bank
XB3 RING G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 VSS ring_bank
XF1 N1   VDD VSS ring_fixed
XF2 N2   VDD VSS ring_fixed
XF3 RING VDD VSS ring_fixed
XL1 N1   VDD VSS ring_tapload
XL2 N2   VDD VSS ring_tapload

* -----------------------------------------------------------------------------
* Replica stages, dead zone
* -----------------------------------------------------------------------------
XU  DZU_IN DZU_OUT VBP VBN VDD VSS ring_stage
XBU DZU_OUT G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 VSS ring_bank
XFU DZU_OUT VDD VSS ring_fixed
XGU DZU_OUT VDD VSS ring_gateload
XLU DZU_OUT VDD VSS ring_tapload
XD  DZD_IN DZD_OUT VBP VBN VDD VSS ring_stage
XBD DZD_OUT G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 VSS ring_bank
XFD DZD_OUT VDD VSS ring_fixed
XGD DZD_OUT VDD VSS ring_gateload
XLD DZD_OUT VDD VSS ring_tapload

* -----------------------------------------------------------------------------
* Replica stages, pump pulse
* -----------------------------------------------------------------------------
XT1 TP_IN TA VBP VBN VDD VSS ring_stage
XT2 TA    TB VBP VBN VDD VSS ring_stage
XT3 TB    TC VBP VBN VDD VSS ring_stage
XT4 TC TP_OUT VBP VBN VDD VSS ring_stage
XBT1 TA     G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 VSS ring_bank
XBT2 TB     G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 VSS ring_bank
XBT3 TC     G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 VSS ring_bank
XBT4 TP_OUT G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 VSS ring_bank
XFT1 TA     VDD VSS ring_fixed
XFT2 TB     VDD VSS ring_fixed
XFT3 TC     VDD VSS ring_fixed
XFT4 TP_OUT VDD VSS ring_fixed
XGT TP_OUT VDD VSS ring_gateload
XLT1 TA VDD VSS ring_tapload
XLT2 TB VDD VSS ring_tapload
XLT3 TC VDD VSS ring_tapload
XLT4 TP_OUT VDD VSS ring_tapload

.ends ring
