* =============================================================================
* filter.spice    Passive second-order loop filter, poly R and MIM
* =============================================================================
* VC1 is brought out so that the presets can drive C1 directly; through R
* alone the preset would take microseconds to settle.

.subckt filter VCTRL VC1 VSS

* -----------------------------------------------------------------------------
* R, 18.7 kOhm in four high-poly segments
* -----------------------------------------------------------------------------
* w = 1.41 um keeps the resistor's flicker and mismatch low; four segments of
* 19.06 um plus their heads give 18.7 kOhm at nominal sheet resistance
XR1 VCTRL RA  VSS sky130_fd_pr__res_high_po w=1.41 l=19.06 $ 4675 Ohm segment
XR2 RA    RB  VSS sky130_fd_pr__res_high_po w=1.41 l=19.06 $ 4675 Ohm segment
XR3 RB    RC  VSS sky130_fd_pr__res_high_po w=1.41 l=19.06 $ 4675 Ohm segment
XR4 RC    VC1 VSS sky130_fd_pr__res_high_po w=1.41 l=19.06 $ 4675 Ohm segment

* -----------------------------------------------------------------------------
* C1 and C2, MIM
* -----------------------------------------------------------------------------
XC1 VC1   VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=19       $ 19 x 1.265 pF = 24.0 pF, integrating cap
XC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5 m=1    $ 0.70 pF, ripple pole near 12 MHz

.ends filter
