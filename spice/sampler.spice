* =============================================================================
* sampler.spice    Sampling switch, hold capacitor and pump input pair
* =============================================================================

.subckt sampler VDD VSS RING SMP SMPB VREF TAIL DP DN

* -----------------------------------------------------------------------------
* Track and hold
* -----------------------------------------------------------------------------
XNS HOLD SMP  RING VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1.5 kOhm with the PMOS, tau 40 ps with the hold cap
XPS HOLD SMPB RING VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS, flat on-resistance across the ring swing
XCH HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 m=1                                    $ 25 fF, about 8x the kick of the switch's channel charge
Cw1 HOLD VSS 2f                                                                             $ estimated wire load, hold node

* -----------------------------------------------------------------------------
* Input pair
* -----------------------------------------------------------------------------
* The hold side drives DN, so a ring edge early against the reference pulls
* VCTRL down.
XM1 DN HOLD TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ LVT for headroom under VREF, strong inversion for +/-0.2 V of linear range
XM2 DP VREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XM1
Cw2 TAIL VSS 2f                                                                          $ estimated wire load, pair to pump

.ends sampler
