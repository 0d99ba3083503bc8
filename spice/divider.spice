* =============================================================================
* divider.spice    Programmable TSPC divider with retimed output
* =============================================================================

* -----------------------------------------------------------------------------
* Divide-by-2/3 cell, modulus output active high
* -----------------------------------------------------------------------------

* A+ = !(A | M&P) swallows one C cycle when M is set; M+ = A & !MB sets M
* for one C cycle in each cycle of the chain. While HOLD is high the M flop
* sees A as high, so that a held cell 0 keeps M set. XA is a port so that
* the divider's hold can stop cell 0.

.subckt divider_cell_high VDD VSS C P MB A M XA HOLD

* A flop, AOI21 latch
XPA1   NA1   M      VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ three in series, settle XA within the clock-low half
XPA2   NA1   P      VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ same as XPA1
XPA3   NA2   A      NA1   VDD  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ same as XPA1
XPA4   XA    C      NA2   VDD  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ same as XPA1; clock next to XA against charge sharing
XNA1   XA    A      VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ one device, light load on A
XNA3   XA    P      NA3   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ two in series, wider than XNA1; static P next to XA
XNA2   NA3   M      VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ in series with XNA3

* A flop, precharged stage
XPA5   YA    C      VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ precharges YA within the clock-low half
XNA4   YA    XA     NA4   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ two in series, discharge YA before XA can fall
XNA5   NA4   C      VSS   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ in series with the one above

* A flop, output stage
XPA6   A     YA     VDD   VDD  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ drives the next cell's clock, about 14 um of gate
XNA6   A     C      NA6   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ two in series; clock next to A against charge sharing
XNA7   NA6   YA     VSS   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ in series with the one above

* M flop, NOR2 latch
XPM1   NM1   AB     VDD   VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ three in series, wider than the A flop as MB arrives late
XPM2   NM2   MB     NM1   VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ same as XPM1
XPM3   XM    C      NM2   VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ same as XPM1; clock next to XM
XNM1   XM    AB     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ one device, light load on AB
XNM2   XM    MB     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ one device, light load on MB

* M flop, precharged stage
XPM5   YM    C      VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ precharges YM within the clock-low half
XNM4   YM    XM     NM4   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ two in series, discharge YM before XM can fall
XNM5   NM4   C      VSS   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ in series with the one above

* M flop, output stage
XPM6   M     YM     VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ light load, at most the AOI, the cell below and one gate
XNM6   M     C      NM6   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ two in series, light load; clock next to M
XNM7   NM6   YM     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ in series with the one above

* A inverted, forced low while held
XPI1   NI1   A      VDD   VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ two in series, as fast as the first cut's 1 um inverter
XPI2   AB    HOLD   NI1   VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ in series with XPI1
XNI1   AB    A      VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ light load on A
XNI2   AB    HOLD   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, static

.ends divider_cell_high

* -----------------------------------------------------------------------------
* Divide-by-2/3 cell, modulus output active low
* -----------------------------------------------------------------------------

* MB+ = !(A & MI). MB falls straight from the clock edge, with no precharged
* stage in the path, so the previous cell sees it early. While MB stays high
* it dips at each clock edge until YM discharges; the wide stage-2 pull-down
* keeps the dip above 1.1 V at the slow corner.

.subckt divider_cell_low VDD VSS C P MI A MB M

* A flop, AOI21 latch
XPA1   NA1   M      VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ three in series, narrow for a light clock load; two C cycles to settle
XPA2   NA1   P      VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ same as XPA1
XPA3   NA2   A      NA1   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ same as XPA1
XPA4   XA    C      NA2   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ same as XPA1; clock next to XA against charge sharing
XNA1   XA    A      VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, light load on A
XNA3   XA    P      NA3   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ two in series, wider than XNA1; static P next to XA
XNA2   NA3   M      VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ in series with XNA3

* A flop, precharged stage
XPA5   YA    C      VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ narrow for a light clock load
XNA4   YA    XA     NA4   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ two in series, discharge YA before XA can fall
XNA5   NA4   C      VSS   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ in series with the one above

* A flop, output stage
XPA6   A     YA     VDD   VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ drives the next cell's clock
XNA6   A     C      NA6   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ two in series; clock next to A against charge sharing
XNA7   NA6   YA     VSS   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ in series with the one above

* MB flop, NAND2 latch
XPM1   NM1   A      VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ parallel pair, light load on A and MI
XPM2   NM1   MI     VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ same as XPM1
XPM3   XM    C      NM1   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ in series with the pair; clock next to XM
XNM1   XM    MI     NM2   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ two in series
XNM2   NM2   A      VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ in series with XNM1

* MB flop, precharged stage
XPMB5  YM    C      VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ narrow for a light clock load
XNMB4  YM    XM     NMB4  VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ two in series, wide so that YM falls before MB dips far
XNMB5  NMB4  C      VSS   VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ in series with the one above

* MB flop, output stage
XPMB6  MB    YM     VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ holds MB high, light load
XNMB6  MB    C      NMB6  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ two in series, pull MB low within 40 ps of the clock
XNMB7  NMB6  YM     VSS   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ in series with the one above

* M for the AOI
XPI1   M     MB     VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ drives the AOI's two gates
XNI1   M     MB     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ drives the AOI's two gates

.ends divider_cell_low

* -----------------------------------------------------------------------------
* Divide-by-2 stage with reset
* -----------------------------------------------------------------------------

.subckt divider_toggle VDD VSS C ENB Q

* latch
XP1    N1    Q      VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ two in series, settle X within the clock-low half
XP2    X     C      N1    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ same as XP1; clock next to X
XN1    X     Q      VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ one device, light load on Q

* precharged stage
XP3    Y     C      VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ precharges Y within the clock-low half
XN2    Y     X      N2    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ two in series, discharge Y before X can fall
XN3    N2    C      VSS   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ in series with XN2

* output stage
XP4    Q     Y      VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ drives the next stage's clock
XN4    Q     C      N3    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ two in series; clock next to Q
XN5    N3    Y      VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ in series with XN4

* Q floats while the clock is low, so the reset holds it low once the
* gated clock has stopped.
XN6    Q     ENB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, only holds a stopped stage

.ends divider_toggle

* -----------------------------------------------------------------------------
* Divider
* -----------------------------------------------------------------------------

.subckt divider VDD VSS RING P0 P1 P2 P3 CNT_EN RSTB REFD DIV DIV8

* input stage, replicated by refbuf and pulser
XPI1   CKB   RING   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ fixed, replicated
XNI1   CKB   RING   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ fixed, replicated
XPI2   CK    CKB    VDD   VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ fixed, replicated
XNI2   CK    CKB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ fixed, replicated

* modulus-extension chain, N = 16 + P
* The cells alternate in modulus polarity, so that each MB reaches its
* neighbour without an inverter.
Xcell0 VDD VSS CK P0 MB1 A0 M0 XA0 HOLD  divider_cell_high
Xcell1 VDD VSS A0 P1 M2  A1 MB1 M1      divider_cell_low
Xcell2 VDD VSS A1 P2 MB3 A2 M2 XA2 HOLD divider_cell_high
Xcell3 VDD VSS A2 P3 VDD A3 MB3 M3      divider_cell_low

* retiming flop, replicated by pulser
* EARLY is high for the CK cycle before M1 rises, so DIV rises on the edge
* that starts a chain cycle. After the release that edge is N ring cycles
* after the CK edge that REFD was retimed from, as in lock. The gate's three
* stages hold EARLY through the flop's hold time after A0 moves.
Xearly  A0 A1 M2 VSS VSS VDD VDD EARLY sky130_fd_sc_hd__and3b_1
Xretime CK EARLY GO VSS VSS VDD VDD DIV sky130_fd_sc_hd__dfrtp_1

* reset release, armed by REFD low and set by REFD high
* The ARM and SETB gates are the only loads on REFD. Both are small, with
* weak pull-ups, so that REFD carries about 2 um of gate and SETB falls early
* on REFD's slow edge.
XPD1   ARM   REFD   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, arms while REFD is low
XPD2   ARM   ARMB   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, static
XND1   ARM   REFD   ND1   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, ARM falls only before arming
XND2   ND1   ARMB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ in series with XND1
XPD3   ARMB  ARM    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, not timed
XPD4   ARMB  RSTB   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, not timed
XND3   ARMB  ARM    ND2   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, not timed
XND4   ND2   RSTB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ in series with XND3
XPD5   SETB  REFD   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, lowers the trip point on REFD
XPD6   SETB  ARM    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, static
XND5   SETB  REFD   ND3   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ two in series, SETB about 75 ps after REFD at ss
XND6   ND3   ARM    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ static, wide so that the stack acts nearly as XND5 alone

* RUN latch, holds GO after REFD falls
XPU1   RUN   SETB   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ sets RUN, drives the RUNB gate
XPU2   RUN   RUNB   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, static
XNU1   RUN   SETB   NU1   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, RUN falls only at the reset
XNU2   NU1   RUNB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ in series with XNU1
XPU3   RUNB  RUN    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, RUNB rises only at the reset
XPU4   RUNB  RSTB   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ same as XPU3
XNU3   RUNB  RUN    NU2   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ two in series, drive about 3 um of gates
XNU4   NU2   RSTB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ in series with XNU3

* release flop, TSPC on SETB with a set-only output
* XS must rise before CK edge j + 1, about 270 ps after REFD at ss and
* N = 22, so SETB feeds the flop directly and the RUN latch only holds GO.
* GO rises at most about 165 ps after the edge. HOLD then stops YS and
* turns the keeper on, so GO stays static. RUNB opens the pull-up before it
* pulls GO low, so the reset meets no contention.
XPS1   NS1   SETB   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ two in series, XS about 75 ps after SETB at ss
XPS2   XS    CK     NS1   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ in series with XPS1; clock next to XS
XNS1   XS    SETB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, clears XS after REFD falls
XPS3   YS    CK     VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ narrow, so that an inv_1 copies the clock load
XNS2   YS    XS     NS2   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ three in series, YS about 60 ps after the edge
XNS3   NS2   HOLD   NS3   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ static, stops YS once GO is set
XNS4   NS3   CK     VSS   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ in series with XNS2
XPS4   NS4   YS     VDD   VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ two in series, drive about 4 um of gates
XPS5   NS4   HOLD   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, keeper
XPS6   GO    RUNB   NS4   VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ in series with XPS4
XNS5   GO    RUNB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ reset, not timed
XPH    HOLD  GO     VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ drives about 5 um of hold gates
XNH    HOLD  GO     VSS   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ HOLD about 90 ps after GO at ss

* chain hold, end-of-cycle state
* Every A is low and every modulus signal active, so the first cycle after
* the release carries every swallow. Cell 0 keeps its clock and is stopped
* through XA0; its M flop keeps M0 set. The later cells' clocks stop low,
* their precharged nodes stay high and their output stages float, so small
* devices set the outputs with no contention. A1 low keeps EARLY low.
XNR0   XA0   HOLD   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ overcomes cell 0's three-high PMOS stack when P0 is low, XA0 near 0.1 V
XNR1   A1    HOLD   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, output stage off while held
XNR2   A2    HOLD   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, output stage off while held
XNR3   A3    HOLD   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, output stage off while held
XNR4   MB1   HOLD   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, output stage off while held
XNR5   MB3   HOLD   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, output stage off while held
XPR2   M2    GO     VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, output stage off while held

* counting tap clock gate
XPG1   CKGB  CK     VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ light load on CK
XPG2   CKGB  CNT_EN VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ same as XPG1
XNG1   CKGB  CK     NG1   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ two in series, light load on CK
XNG2   NG1   CNT_EN VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ in series with XNG1
XPG3   CKG   CKGB   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ clocks the first stage
XNG3   CKG   CKGB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ clocks the first stage
XPG4   ENB   CNT_EN VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, static
XNG4   ENB   CNT_EN VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, static

* counting tap, CK / 8
Xtoggle1 VDD VSS CKG ENB Q1 divider_toggle
Xtoggle2 VDD VSS Q1  ENB Q2 divider_toggle
Xtoggle3 VDD VSS Q2  ENB Q3 divider_toggle

* counting tap buffer
XPB1   Q3B   Q3     VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, light load on a dynamic node
XNB1   Q3B   Q3     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, light load on a dynamic node
XPB2   DIV8  Q3B    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ drives one logic input and its wire
XNB2   DIV8  Q3B    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ drives one logic input and its wire

* estimated wire loads
CwCK   CK   VSS 2f   $ CK to the first cell, the two flops and the tap gate
CwDIV  DIV  VSS 5f   $ DIV to the pfd
CwDIV8 DIV8 VSS 5f   $ DIV8 to the logic
CwHOLD HOLD VSS 3f   $ HOLD across the chain
CwREFD REFD VSS 2f   $ REFD to the arming gates

.ends divider
