* =============================================================================
* bias.spice    Behavioural bias current sinks
* =============================================================================
* Levels follow the corner's {vdd}, and VSS is taken as ground.

.subckt bias VDD VSS EN IB_SSPD IB_FLL IB_BANK

.param w      = 0.02
.param i_bias = 10u

Cen   EN    VSS 2f
Bon   ON    0 V = i_bias*0.5*(1 + tanh((v(EN) - 0.5*vdd)/w))

* The tanh keeps each sink out of saturation near VSS, like a mirror output.
Bssp  IB_SSPD VSS I = v(ON)*tanh(max(v(IB_SSPD), 0)/0.1)
Bfll  IB_FLL  VSS I = v(ON)*tanh(max(v(IB_FLL), 0)/0.1)
Bbank IB_BANK VSS I = v(ON)*tanh(max(v(IB_BANK), 0)/0.1)

.ends bias
