* =============================================================================
* filter.spice    Ideal loop filter
* =============================================================================

.subckt filter VCTRL VC1 VSS
R1    VCTRL VC1 18.7k
C1    VC1   VSS 24p
C2    VCTRL VSS 0.7p
.ends filter
