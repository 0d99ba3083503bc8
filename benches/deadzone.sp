* deadzone circuit: pfd and dzpump on the ring's replica stages
* =============================================================================
* deadzone.sp    Dead zone and helper charge, circuit part
* =============================================================================
* benches/fits/deadzone.py adds the band, the control level, the REFD and DIV
* schedule and the control section.
.option num_threads=1
.options method=trap

* -----------------------------------------------------------------------------
* Supply and bias
* -----------------------------------------------------------------------------
Vdd   VDD  0 {vdd}
Vhi   HI   0 {vdd}
Rben  HI   BEN  1k
Rfen  HI   FEN  1k
Rlo   0    LO   1k
Xbias VDD 0 BEN IB_SSPD IB_FLL IB_BANK bias
Vssp  VDD IB_SSPD 0
Vbnk  VDD IB_BANK 0

* -----------------------------------------------------------------------------
* Ring at the band and control level
* -----------------------------------------------------------------------------
* Band b has units 0 to b-1 on. RSTOP is opened for the period run and closed
* for the skew runs, where only the replica stages matter and a stopped ring
* lets the time step grow between edges.
Vtune VTUNE 0 {share*vdd}
Vg0   G0  0 {band > 0  ? vdd : 0}
Vg1   G1  0 {band > 1  ? vdd : 0}
Vg2   G2  0 {band > 2  ? vdd : 0}
Vg3   G3  0 {band > 3  ? vdd : 0}
Vg4   G4  0 {band > 4  ? vdd : 0}
Vg5   G5  0 {band > 5  ? vdd : 0}
Vg6   G6  0 {band > 6  ? vdd : 0}
Vg7   G7  0 {band > 7  ? vdd : 0}
Vg8   G8  0 {band > 8  ? vdd : 0}
Vg9   G9  0 {band > 9  ? vdd : 0}
Vg10  G10 0 {band > 10 ? vdd : 0}
Vg11  G11 0 {band > 11 ? vdd : 0}
Vg12  G12 0 {band > 12 ? vdd : 0}
Vg13  G13 0 {band > 13 ? vdd : 0}
Vg14  G14 0 {band > 14 ? vdd : 0}
Rtp   TP_IN 0 1k
Rstop RING STOP 1e12
Vstop STOP 0 0
Xring VDD 0 VTUNE G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14
+     RING DZU_IN DZU_OUT DZD_IN DZD_OUT TP_IN TP_OUT ring
.ic v(xring.n1)=0 v(xring.n2)={vdd} v(ring)=0

* -----------------------------------------------------------------------------
* REFD and DIV through kit buffers
* -----------------------------------------------------------------------------
* The sources REFSRC and DIVSRC are added by the script. Equal buffers keep
* the skew at the detector that of the sources.
Rref  REFSRC REFA 1k
Rdiv  DIVSRC DIVA 1k
Xbref REFA 0 0 VDD VDD REFD sky130_fd_sc_hd__buf_1
Xbdiv DIVA 0 0 VDD VDD DIV  sky130_fd_sc_hd__buf_1
Cwr   REFD 0 5f
Cwd   DIV  0 5f

* -----------------------------------------------------------------------------
* Detector, helper pump and filter
* -----------------------------------------------------------------------------
Xpfd  VDD 0 REFD DIV FEN DZU_IN DZU_OUT DZD_IN DZD_OUT UPZ DNZ pfd
Xsyu  UPZ 0 0 VDD VDD UPZ_SYNC sky130_fd_sc_hd__buf_1
Xsyd  DNZ 0 0 VDD VDD DNZ_SYNC sky130_fd_sc_hd__buf_1
Xfll  VDD 0 IB_FLL UPZ DNZ FEN PUMP dzpump
Vsense PUMP FCTRL 0
Xfilt FCTRL FC1 0 filter
.ic v(fctrl)={share*vdd} v(fc1)={share*vdd}
