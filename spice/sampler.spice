* =============================================================================
* sampler.spice    Ring follower, sampling switches, holds and pump pair
* =============================================================================

.subckt sampler VDD VSS RING SMP SMPB VREF TAIL DP DN IB_SSPD

* -----------------------------------------------------------------------------
* Follower bias
* -----------------------------------------------------------------------------
XPM  NB     IB_SSPD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6              $ 10 uA, 1:1 with the pump's bias diode
XNB  NB     NB     VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ unit sink diode, 10 uA
XNF  FOUT   NB     VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 m=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 150 uA, sets the follower's gm for 40 ps at ss and 125 C
XNR  REFF   NB     VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 m=3 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 30 uA, same density as the ring side
Cw1  NB     VSS 3f                                                                                       $ estimated wire load, sink gates

* -----------------------------------------------------------------------------
* Followers
* -----------------------------------------------------------------------------
* RING sees only the follower's gate; the hold's charge comes from VDD. The
* VREF follower runs at the same current density, so both sides carry the
* same level shift, about 0.65 V down, into the pair. The follower clips
* near 0.3 V of ring level below VREF, which bounds how far the hold swings
* during the aperture.
XF   VDD    RING   FOUT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thin oxide, about 5 fF on RING, gain 0.8
XFR  VDD    VREF   REFF VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a fifth of XF
XCR  REFF   VSS    sky130_fd_pr__cap_mim_m3_1 w=8 l=8                                                    $ 0.13 pF, refills REFH within the aperture
Cw2  FOUT   VSS 2f                                                                                       $ estimated wire load, follower to switch
Cw3  REFF   VSS 2f                                                                                       $ estimated wire load, follower to switch

* -----------------------------------------------------------------------------
* Switches and holds
* -----------------------------------------------------------------------------
* Both pair gates are sampled by matched switches, so the pedestal that
* remains after the dummies is common to both and the pair rejects it.
XS   HOLD   SMP    FOUT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ LVT, 0.5 kOhm with HOLD near 0.2 V
XSR  REFH   SMP    REFF VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ matched to XS
XSD  HOLD   SMPB   HOLD VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half of XS, shorted, takes back its channel charge
XSDR REFH   SMPB   REFH VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ matched to XSD
XCH  HOLD   VSS    sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5                                                $ 4.5 fF, keeps HOLD above ground after turn-off
XCHR REFH   VSS    sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5                                                $ matched to XCH
Cw4  HOLD   VSS 2f                                                                                       $ estimated wire load, hold node
Cw5  REFH   VSS 2f                                                                                       $ estimated wire load, matched to HOLD

* -----------------------------------------------------------------------------
* Input pair
* -----------------------------------------------------------------------------
* The hold side feeds DP, so a ring edge late against the sampling instant
* leaves HOLD low and raises VCTRL.
XM1  DP     HOLD   TAIL VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ LVT, so its drain can sit at 0.3 V with the gate near 0.2 V
XM2  DN     REFH   TAIL VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ matched to XM1
Cw6  TAIL   VSS 2f                                                                                       $ estimated wire load, pair to pump

.ends sampler
