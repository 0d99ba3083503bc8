* =============================================================================
* vcmon.spice    Behavioural window comparators and preset switches
* =============================================================================
* Levels follow the corner's {vdd}, and VSS is taken as ground.

.subckt vcmon VDD VSS REFS VCTRL VC1 PRE_EN PRE_MID PRE_LO PRE_HI VHI VLO

.param w    = 0.02
.param r_sw = 500

.func high(x) {0.5*(1 + tanh((x - 0.5*vdd)/w))}

Crefs REFS  VSS 5f

* -----------------------------------------------------------------------------
* Window comparators
* -----------------------------------------------------------------------------
* The 1 MHz RC works on a copy, so VCTRL carries no load from it.
Ecopy COPY  0 VCTRL 0 1
Rsee  COPY  SEEN 160k
Csee  SEEN  0 1p
Bhi   VHI   VSS V = 0.5*vdd*(1 + tanh((v(SEEN) - 0.7*vdd)/0.005))
Blo   VLO   VSS V = 0.5*vdd*(1 + tanh((0.3*vdd - v(SEEN))/0.005))

* -----------------------------------------------------------------------------
* Preset switches
* -----------------------------------------------------------------------------
* One 500 Ohm switch from each ladder tap to VCTRL and to VC1
Bmid  MID   0 V = high(v(PRE_EN))*high(v(PRE_MID))/r_sw
Blow  LOW   0 V = high(v(PRE_EN))*high(v(PRE_LO))/r_sw
Bhigh HIGH  0 V = high(v(PRE_EN))*high(v(PRE_HI))/r_sw
Bpv   VSS   VCTRL I = v(MID)*(0.5*vdd - v(VCTRL)) + v(LOW)*(0.3*vdd - v(VCTRL)) + v(HIGH)*(0.7*vdd - v(VCTRL))
Bpc   VSS   VC1   I = v(MID)*(0.5*vdd - v(VC1)) + v(LOW)*(0.3*vdd - v(VC1)) + v(HIGH)*(0.7*vdd - v(VC1))

.ends vcmon
