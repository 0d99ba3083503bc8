* =============================================================================
* pulser.spice    Behavioural sampling aperture, pump gate and REFD
* =============================================================================
* Levels follow the corner's {vdd}, and VSS is taken as ground.

.subckt pulser VDD VSS REFS TP_IN TP_OUT SMP SMPB PMP PMPB REFD

.param w        = 0.02
.param aperture = 300p
.param refd_lag = 150p
.param zline    = 1k

.func high(x) {0.5*(1 + tanh((x - 0.5*vdd)/w))}
.func part(x) {min(1, max(0, x/vdd))}

Cin   REFS  VSS 5f

* -----------------------------------------------------------------------------
* Delayed copies of REFS
* -----------------------------------------------------------------------------
* The RC gives every edge about 50 ps, several time steps, and the outputs
* are products of these ramps, so the sampling instant and the pump charge
* do not depend on where the steps fall.
Bd0   D0    0 V = vdd*high(v(REFS))
Rd0   D0    D0S 1k
Cd0   D0S   0 50f
Ed0   DB    0 D0S 0 1
Tap   DB    0 DAP 0  Z0={zline} TD={aperture}
Rap   DAP   0 {zline}
Tlag  DB    0 DLAG 0 Z0={zline} TD={aperture + refd_lag}
Rlag  DLAG  0 {zline}

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------
* PMP starts at the sampling instant and ends when that edge has crossed the
* ring's four replica stages, so T_p tracks 2*T_vco/3.
Bsmp  SMP   VSS V = vdd*part(v(DB))*(1 - part(v(DAP)))
Etp   TP_IN VSS DAP 0 1
Bpmp  PMP   VSS V = vdd*part(v(DAP))*(1 - part(v(TP_OUT)))
Brefd REFD  VSS V = vdd*part(v(DB))*part(v(DLAG))
Esmpb SMPB  VSS VDD SMP 1
Epmpb PMPB  VSS VDD PMP 1

.ends pulser
