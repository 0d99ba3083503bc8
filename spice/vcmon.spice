* =============================================================================
* vcmon.spice    Control-voltage window comparators and preset drivers
* =============================================================================

* -----------------------------------------------------------------------------
* StrongARM latch with SR output latch, Q high when DP falls first
* -----------------------------------------------------------------------------
* The input pair, from DP and DN to TAIL, is placed by the instance, because
* the two comparators need different devices.
.subckt vcmon_latch DP DN TAIL CK Q VDD VSS

* StrongARM core
XT   TAIL CK   VSS  VSS sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ tail, fast enough for a 10 ns half cycle
XN1  ON   OP   DP   VSS sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ latch, minimum-size speed
XN2  OP   ON   DN   VSS sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ latch, minimum-size speed
XP1  ON   OP   VDD  VDD sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ latch, minimum-size speed
XP2  OP   ON   VDD  VDD sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ latch, minimum-size speed
XR1  ON   CK   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset, 10 ns available
XR2  OP   CK   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset, 10 ns available
XR3  DP   CK   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset, 10 ns available
XR4  DN   CK   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset, 10 ns available

* Output inverters, both in the same state at every decision
XOP1 SN   ON   VDD  VDD sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ equal, state-free load on ON and OP
XON1 SN   ON   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equal, state-free load on ON and OP
XOP2 SP   OP   VDD  VDD sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ equal, state-free load on ON and OP
XON2 SP   OP   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equal, state-free load on ON and OP

* NOR latch, holds through reset
XSP1 QA   SP   VDD  VDD sky130_fd_pr__pfet_01v8     w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ series pair, twice the NMOS
XSP2 Q    QB   QA   VDD sky130_fd_pr__pfet_01v8     w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ series pair, twice the NMOS
XSN1 Q    SP   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum-size gate
XSN2 Q    QB   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum-size gate
XSP3 QC   SN   VDD  VDD sky130_fd_pr__pfet_01v8     w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ series pair, twice the NMOS
XSP4 QB   Q    QC   VDD sky130_fd_pr__pfet_01v8     w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ series pair, twice the NMOS
XSN3 QB   SN   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum-size gate
XSN4 QB   Q    VSS  VSS sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum-size gate

.ends vcmon_latch

* -----------------------------------------------------------------------------
* Inverter for logic and buffers
* -----------------------------------------------------------------------------
.subckt vcmon_inv IN OUT VDD VSS wp=1 wn=0.5
XP   OUT  IN   VDD  VDD sky130_fd_pr__pfet_01v8     w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set by instance
XN   OUT  IN   VSS  VSS sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set by instance
.ends vcmon_inv

* -----------------------------------------------------------------------------
* Preset switch select: S = SEL and EN, SB its complement
* -----------------------------------------------------------------------------
.subckt vcmon_select SEL EN S SB VDD VSS
XP1  SX   SEL  VDD  VDD sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ NAND, static input
XP2  SX   EN   VDD  VDD sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ NAND, static input
XN1  SX   SEL  NX   VSS sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ NAND, static input
XN2  NX   EN   VSS  VSS sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ NAND, static input
XI1  SX   S    VDD  VSS vcmon_inv wp=8 wn=4                                                     $ drives up to 0.9 pF of NMOS switch gates
XI2  S    SB   VDD  VSS vcmon_inv wp=8 wn=4                                                     $ drives up to 0.6 pF of PMOS switch gates
.ends vcmon_select

* -----------------------------------------------------------------------------
* Preset gate with a clamped NMOS pair
* -----------------------------------------------------------------------------
* The idle ladder rests at 0 V, which reverse-biases the PMOS. The NMOS is a
* series pair whose middle is pulled to VDD while idle, so that the device
* on the filter side sees a negative gate-source voltage of the whole of VC1
* or VCTRL. A single NMOS at zero gate drive leaked 90 pA/um at 125 C.
.subckt vcmon_preset A B S SB VDD VSS wn=1 wp=1 fingers=1
XNA  A    S    M    VSS sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} m={fingers} mult={fingers} $ set by instance, twice a single gate's width
XNB  M    S    B    VSS sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} m={fingers} mult={fingers} $ set by instance, twice a single gate's width
XNC  M    S    VDD  VDD sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ idle clamp, small
XP   A    SB   B    VDD sky130_fd_pr__pfet_01v8     w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} m={fingers} mult={fingers} $ set by instance
.ends vcmon_preset

.subckt vcmon VDD VSS REFS VCTRL VC1 PRE_EN PRE_MID PRE_LO PRE_HI VHI VLO

* -----------------------------------------------------------------------------
* Clock buffer
* -----------------------------------------------------------------------------
* The comparators rest in reset while the presets drive, so that their kick
* stays off VC1 while it settles and VHI and VLO hold their last decision.
XCP1 CKB  REFS VDD  VDD sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ NAND, light load on REFS
XCP2 CKB  PENB VDD  VDD sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ NAND, static input
XCN1 CKB  REFS CKX  VSS sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ NAND, light load on REFS
XCN2 CKX  PENB VSS  VSS sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ NAND, static input
XCK2 CKB  CK   VDD VSS vcmon_inv wp=2 wn=1                                                     $ drives two comparators' clock gates

* -----------------------------------------------------------------------------
* Threshold ladder, ten units of about 18 kOhm
* -----------------------------------------------------------------------------
* Equal units set the taps at 0.3 and 0.7 of VDD at every corner; about
* 10 uA flows. A tap sees about 38 kOhm, so its MIM holds it through the
* kick. VC1, the other input, rests on the 24 pF of C1.
XT1  VSS  T1   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2.4                                   $ ladder unit
XT2  T1   T2   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2.4                                   $ ladder unit
XT3  T2   TLO  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2.4                                   $ ladder unit
XT4  TLO  T4   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2.4                                   $ ladder unit
XT5  T4   T5   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2.4                                   $ ladder unit
XT6  T5   T6   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2.4                                   $ ladder unit
XT7  T6   THI  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2.4                                   $ ladder unit
XT8  THI  T8   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2.4                                   $ ladder unit
XT9  T8   T9   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2.4                                   $ ladder unit
XT10 T9   VDD  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2.4                                   $ ladder unit
XCLO TLO  VSS  sky130_fd_pr__cap_mim_m3_1 w=31 l=31                                           $ 2 pF, a few fC of kick move TLO by 1 mV
XCHI THI  VSS  sky130_fd_pr__cap_mim_m3_1 w=31 l=31                                           $ 2 pF, a few fC of kick move THI by 1 mV

* -----------------------------------------------------------------------------
* Window comparators on VC1
* -----------------------------------------------------------------------------
* The comparators sense VC1 directly, which equals VCTRL in steady state and
* carries none of the pump ripple. Their input gates add under 20 fF to C1,
* and C1 takes up their kick before R passes it to VCTRL. The low pair is
* native, because at ss, -40 C and 1.71 V an LVT pair at 0.3 VDD stays below
* threshold and never resolves.
XHP  HDP  VC1  HTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2   l=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58 $ LVT, well on at 0.7 VDD, small for low kick
XHN  HDN  THI  HTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2   l=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58 $ same as XHP
XCH  HDP  HDN  HTAIL CK  QHI VDD VSS vcmon_latch
XLP  LDP  TLO  LTAIL VSS sky130_fd_pr__nfet_03v3_nvt w=2   l=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58 $ native, well on at 0.3 VDD at ss, -40 C, shortest length
XLN  LDN  VC1  LTAIL VSS sky130_fd_pr__nfet_03v3_nvt w=2   l=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58 $ same as XLP
XCL  LDP  LDN  LTAIL CK  QLO VDD VSS vcmon_latch
XBH1 QHI  HB   VDD VSS vcmon_inv wp=1 wn=0.5                                                   $ isolates the latch from the output wire
XBH2 HB   VHI  VDD VSS vcmon_inv wp=2 wn=1                                                     $ drives the logic input
XBL1 QLO  LB   VDD VSS vcmon_inv wp=1 wn=0.5                                                   $ isolates the latch from the output wire
XBL2 LB   VLO  VDD VSS vcmon_inv wp=2 wn=1                                                     $ drives the logic input

* -----------------------------------------------------------------------------
* Preset ladder, ten units of 62 Ohm, powered while PRE_EN is high
* -----------------------------------------------------------------------------
* The bottom is tied to VSS so that an idle ladder rests at 0 V and draws
* nothing. The top unit is shortened by the switch's resistance. A tap
* impedance near 150 Ohm lets C1 settle within four reference cycles.
XPE  PRE_EN PENB VDD VSS vcmon_inv wp=4 wn=2                                                   $ drives the ladder switch gate
XPT  PTOP PENB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 m=15 mult=15 $ about 25 Ohm, the rest of the top unit
XL1  VSS  L1   VSS sky130_fd_pr__res_high_po w=5.73 l=2 m=3 mult=3                          $ ladder unit
XL2  L1   L2   VSS sky130_fd_pr__res_high_po w=5.73 l=2 m=3 mult=3                          $ ladder unit
XL3  L2   PLO  VSS sky130_fd_pr__res_high_po w=5.73 l=2 m=3 mult=3                          $ ladder unit
XL4  PLO  L4   VSS sky130_fd_pr__res_high_po w=5.73 l=2 m=3 mult=3                          $ ladder unit
XL5  L4   PMID VSS sky130_fd_pr__res_high_po w=5.73 l=2 m=3 mult=3                          $ ladder unit
XL6  PMID L6   VSS sky130_fd_pr__res_high_po w=5.73 l=2 m=3 mult=3                          $ ladder unit
XL7  L6   PHI  VSS sky130_fd_pr__res_high_po w=5.73 l=2 m=3 mult=3                          $ ladder unit
XL8  PHI  L8   VSS sky130_fd_pr__res_high_po w=5.73 l=2 m=3 mult=3                          $ ladder unit
XL9  L8   L9   VSS sky130_fd_pr__res_high_po w=5.73 l=2 m=3 mult=3                          $ ladder unit
XL10 L9   PTOP VSS sky130_fd_pr__res_high_po w=5.73 l=2 m=5 mult=5                          $ 37 Ohm, with XPT one unit

* -----------------------------------------------------------------------------
* Preset switches onto VC1 and VCTRL
* -----------------------------------------------------------------------------
* VC1 carries C1 and needs the wide gates; VCTRL only has to follow it. The
* PMOS at the high tap is four times the first cut's width, because at ss,
* -40 C and 1.71 V neither device is far above threshold there. The VCTRL
* gates drive C2 alone and are kept narrow, because their junctions stay on
* VCTRL when idle.
XSLO PRE_LO  PRE_EN SLO  SLOB  VDD VSS vcmon_select
XSMI PRE_MID PRE_EN SMID SMIDB VDD VSS vcmon_select
XSHI PRE_HI  PRE_EN SHI  SHIB  VDD VSS vcmon_select
XGL1 PLO  VC1   SLO  SLOB  VDD VSS vcmon_preset wn=10 wp=6  fingers=15                        $ about 100 Ohm at 0.3 VDD, slow corner
XGM1 PMID VC1   SMID SMIDB VDD VSS vcmon_preset wn=16 wp=24 fingers=15                        $ about 100 Ohm at mid-rail, slow corner
XGH1 PHI  VC1   SHI  SHIB  VDD VSS vcmon_preset wn=6  wp=24 fingers=15                        $ about 100 Ohm at 0.7 VDD, slow corner
XGL2 PLO  VCTRL SLO  SLOB  VDD VSS vcmon_preset wn=4  wp=2                                    $ C2 only, an eighth of the width that also drove two RCs
XGM2 PMID VCTRL SMID SMIDB VDD VSS vcmon_preset wn=6  wp=6                                    $ C2 only, an eighth of the width that also drove two RCs
XGH2 PHI  VCTRL SHI  SHIB  VDD VSS vcmon_preset wn=2  wp=8                                    $ C2 only, an eighth of the width that also drove two RCs

* estimated wire loads
Cw1 VHI VSS 5f $ to the logic
Cw2 VLO VSS 5f $ to the logic

.ends vcmon
