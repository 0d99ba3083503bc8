* ring.sp    Ring with the blocks on its nodes, for the tuning sweep
.option num_threads=1
.options method=trap bypass=1

* -----------------------------------------------------------------------------
* Supplies and static levels
* -----------------------------------------------------------------------------
* The ring has its own supply source so that its power can be read alone.
VDD  vdd  0 {vdd}
VDDR vddr 0 {vdd}
VHI  hi   0 {vdd}
RHI  hi   one  1k
RLO  0    zero 1k
RREF 0    ref  1k
RIB  ib   0    80k
RTL  tail 0    10k
RDP  vdd  dp   10k
RDN  vdd  dn   10k
CL   clk_out 0 100f

* -----------------------------------------------------------------------------
* Ring and the blocks on its nodes
* -----------------------------------------------------------------------------
* The sampler's switch is held open and its bias input is drawn to about
* 10 uA. RING also drives a copy of the divider's input stage, INV1 into
* INV2, because the counter behind it costs five times the ring's CPU time
* and loads RING only through INV1.
XRING vddr 0 vctrl g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14
+     ring dzu_in dzu_out dzd_in dzd_out tp_in tp_out               ring
*@sampler
XREFB vdd 0 ref refs vref                                           refbuf
XBUF  vdd 0 ring clk_out                                            clkbuf
XPI1  ckb ring vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XNI1  ckb ring 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPI2  ck  ckb  vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XNI2  ck  ckb  0   0   sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
CCK   ck  0 5f

* -----------------------------------------------------------------------------
* Replica stages
* -----------------------------------------------------------------------------
* The replica run drives and loads them as pfd and pulser do. The sweep holds
* them still, because their switching kicks the ring's bias.
*@replica
XDU  dzu_src 0 0 vdd vdd dzu_in sky130_fd_sc_hd__buf_4
XDD  dzd_src 0 0 vdd vdd dzd_in sky130_fd_sc_hd__buf_4
XDT  tp_src  0 0 vdd vdd tp_in  sky130_fd_sc_hd__buf_4
CWU  dzu_in 0 4f
CWD  dzd_in 0 4f
CWT  tp_in  0 4f
XLU  dzu_out 0 0 vdd vdd dzu_sq sky130_fd_sc_hd__inv_1
XLD  dzd_out 0 0 vdd vdd dzd_sq sky130_fd_sc_hd__inv_1
XLT  tp_out  0 0 vdd vdd tp_sq  sky130_fd_sc_hd__inv_1
*@still
RDZU dzu_in 0 1k
RDZD dzd_in 0 1k
RTP  tp_in  0 1k
*@end

* -----------------------------------------------------------------------------
* Control, bank gates and replica inputs
* -----------------------------------------------------------------------------
* The bench writes PWL sources for vctrl, g0 to g14 and, in the replica run,
* the three replica sources here, and its own control section after them.
*@stimulus
.ic v(xring.n1)=0 v(xring.n2)={vdd} v(ring)=0
.end
