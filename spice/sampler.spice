* =============================================================================
* sampler.spice    Ring follower, sampling switches, holds and pump pair
* =============================================================================

.subckt sampler VDD VSS RING SMP SMPB VREF TAIL DP DN IB_SSPD

* -----------------------------------------------------------------------------
* Follower bias
* -----------------------------------------------------------------------------
XPM  NB     IB_SSPD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6              $ 10 uA, 1:1 with the pump's bias diode
XNB  NB     NB     VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ unit sink diode, 10 uA
XNF  FOUT   NB     VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 m=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 200 uA, follower's gm for 38 ps at ss and 125 C
XNR  REFF   NB     VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 40 uA, same density as the ring side
XCB  NB     VSS    sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                    $ 35 fF, 2.0 of the 2.3 ps that 10 x 10 buys at ss

* -----------------------------------------------------------------------------
* Followers
* -----------------------------------------------------------------------------
* RING sees only the follower's gate; the hold's charge comes from VDD. The
* followers are native, so HOLD stays within 0.1 V of the ring's own level
* from -40 to 125 C and the sink keeps its headroom when cold. An LVT
* follower left HOLD 83 mV above ground at ss, -40 C and 1.71 V.
XF   VDD    RING   FOUT VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ native, threshold near zero, so no clipping when cold
XFR  VDD    VREF   REFF VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ a fifth of XF
XCR  REFF   VSS    sky130_fd_pr__cap_mim_m3_1 w=8 l=8                                                    $ 0.13 pF, refills REFH within the aperture

* -----------------------------------------------------------------------------
* Switches and holds
* -----------------------------------------------------------------------------
* Both pair gates are sampled by matched switches, so the pedestal that
* remains after the dummies is common to both and the pair rejects it.
* The hold is the pair's gate, the switch, the dummy and the wire, with no
* MIM: with HOLD near 0.8 V the switch has only 0.2 V of overdrive at ss and
* 125 C, and any added capacitance costs tracking time.
XS   HOLD   SMP    FOUT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3.2 kOhm at ss and 125 C at W = 2, hence 4
XSR  REFH   SMP    REFF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XS
XSD  HOLD   SMPB   HOLD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ half of XS, shorted, takes back its channel charge
XSDR REFH   SMPB   REFH VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matched to XSD

* -----------------------------------------------------------------------------
* Input pair
* -----------------------------------------------------------------------------
* The hold side feeds DP, so a ring edge late against the sampling instant
* leaves HOLD low and raises VCTRL. The wells sit on TAIL, as the core unit's
* sits on its source, so the pair's gm follows the pump's constant-gm core.
XM1  DP     HOLD   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ LVT, copy of the pump's core unit XQ1
XM2  DN     REFH   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ matched to XM1

.ends sampler
