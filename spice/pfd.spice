* =============================================================================
* pfd.spice    Phase-frequency detector with replica-timed dead zone
* =============================================================================

.subckt pfd VDD VSS REFD DIV EN DZU_IN DZU_OUT DZD_IN DZD_OUT UPZ DNZ

* -----------------------------------------------------------------------------
* Flops and reset
* -----------------------------------------------------------------------------
Xup      REFD VDD RSTB VSS VSS VDD VDD UP      sky130_fd_sc_hd__dfrtp_1 $ kit flop, D tied high
Xdn      DIV  VDD RSTB VSS VSS VDD VDD DN      sky130_fd_sc_hd__dfrtp_1 $ kit flop, D tied high

* The reset is delayed so that both flops reach full swing before they clear,
* which removes the detector's own dead zone.
Xboth    UP DN VSS VSS VDD VDD BOTHB           sky130_fd_sc_hd__nand2_1 $ minimum size
Xdelay   BOTHB VSS VSS VDD VDD BOTHBD          sky130_fd_sc_hd__clkdlybuf4s25_1 $ about 0.3 ns of reset delay
Xrst     BOTHBD EN VSS VSS VDD VDD RSTB        sky130_fd_sc_hd__and2_1 $ minimum size

* -----------------------------------------------------------------------------
* Dead zone, up
* -----------------------------------------------------------------------------
* UPZ = UP_ONLY and UP delayed by one replica stage. The replica is driven by
* UP, which stays high until the reset, so that its output always swings in
* full. Driven by UP_ONLY it swallowed short pulses, and the zone read 1.5
* stages. The two buffers on the direct side stand for the replica's driver
* and squaring inverter less the and2b. The count is set on the cells as
* drawn, because their junctions and wiring slow a buf_1 by more than the
* replica side's buf_4 and inv_2.
Xupdrv   UP VSS VSS VDD VDD DZU_IN             sky130_fd_sc_hd__buf_4 $ x4 for the replica stage's 20 fF gate, a 60 ps edge
Xupsq    DZU_OUT VSS VSS VDD VDD UPLATE        sky130_fd_sc_hd__inv_2 $ x2 squares the slow stage edge sooner
Xuponly  DN UP VSS VSS VDD VDD UPONLY          sky130_fd_sc_hd__and2b_1 $ minimum size
Xupnear1 UPONLY VSS VSS VDD VDD UPNEAR         sky130_fd_sc_hd__buf_1 $ minimum size, matching delay
Xupnear2 UPNEAR VSS VSS VDD VDD UPEARLY        sky130_fd_sc_hd__buf_1 $ minimum size, matching delay
Xupgate  UPEARLY UPLATE VSS VSS VDD VDD UPZB   sky130_fd_sc_hd__nand2_2 $ x2 for a deep dip from a short overlap

* The gate's output sets a latch, so that UPZ is a whole pulse or none: a
* short overlap left the gate's own output a runt that the logic could count
* and the pump did not pass. The latch clears once UPNEAR has fallen and its
* own output, delayed by a buffer, has risen, so every pulse is at least the
* latch's set and clear time wide and its charge is always delivered.
Xupeb    UPNEAR VSS VSS VDD VDD UPEB           sky130_fd_sc_hd__inv_2 $ clear request, from the earlier tap of the direct side
Xuprb    UPEB UPQD VSS VSS VDD VDD UPRB        sky130_fd_sc_hd__nand2_1 $ clear only after the latch has set
Xupq     UPZB UPQB VSS VSS VDD VDD UPQ         sky130_fd_sc_hd__nand2_1 $ latch, set side, minimum size for a light node
Xupqb    UPRB UPQ VSS VSS VDD VDD UPQB         sky130_fd_sc_hd__nand2_1 $ latch, clear side
Xupqd    UPQ VSS VSS VDD VDD UPQD              sky130_fd_sc_hd__buf_1 $ holds the clear off until the latch has resolved
Xupout   UPQ VSS VSS VDD VDD UPZ               sky130_fd_sc_hd__buf_4 $ drives the pump gate and the logic's synchroniser

* -----------------------------------------------------------------------------
* Dead zone, down
* -----------------------------------------------------------------------------
Xdndrv   DN VSS VSS VDD VDD DZD_IN             sky130_fd_sc_hd__buf_4 $ x4 for the replica stage's 20 fF gate, a 60 ps edge
Xdnsq    DZD_OUT VSS VSS VDD VDD DNLATE        sky130_fd_sc_hd__inv_2 $ x2 squares the slow stage edge sooner
Xdnonly  UP DN VSS VSS VDD VDD DNONLY          sky130_fd_sc_hd__and2b_1 $ minimum size
Xdnnear1 DNONLY VSS VSS VDD VDD DNNEAR         sky130_fd_sc_hd__buf_1 $ minimum size, matching delay
Xdnnear2 DNNEAR VSS VSS VDD VDD DNEARLY        sky130_fd_sc_hd__buf_1 $ minimum size, matching delay
Xdngate  DNEARLY DNLATE VSS VSS VDD VDD DNZB   sky130_fd_sc_hd__nand2_2 $ x2 for a deep dip from a short overlap
Xdneb    DNNEAR VSS VSS VDD VDD DNEB           sky130_fd_sc_hd__inv_2 $ clear request, from the earlier tap of the direct side
Xdnrb    DNEB DNQD VSS VSS VDD VDD DNRB        sky130_fd_sc_hd__nand2_1 $ clear only after the latch has set
Xdnq     DNZB DNQB VSS VSS VDD VDD DNQ         sky130_fd_sc_hd__nand2_1 $ latch, set side, minimum size for a light node
Xdnqb    DNRB DNQ VSS VSS VDD VDD DNQB         sky130_fd_sc_hd__nand2_1 $ latch, clear side
Xdnqd    DNQ VSS VSS VDD VDD DNQD              sky130_fd_sc_hd__buf_1 $ holds the clear off until the latch has resolved
Xdnout   DNQ VSS VSS VDD VDD DNZ               sky130_fd_sc_hd__buf_4 $ drives the pump gate and the logic's synchroniser

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
Cw1 UP     VSS 2f $ flop to gates
Cw2 DN     VSS 2f $ flop to gates
Cw3 RSTB   VSS 3f $ reset to both flops
Cw4 DZU_IN VSS 4f $ to the ring's replica stage
Cw5 DZD_IN VSS 4f $ to the ring's replica stage
Cw6 UPZ    VSS 5f $ to the dzpump and the logic
Cw7 DNZ    VSS 5f $ to the dzpump and the logic

.ends pfd
