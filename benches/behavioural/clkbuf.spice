* =============================================================================
* clkbuf.spice    Behavioural clock buffer
* =============================================================================
* Levels follow the corner's {vdd}, and VSS is taken as ground.

.subckt clkbuf VDD VSS RING CLK_OUT
.param w = 0.02
Cin   RING  VSS 5f
Bbuf  OUT0  VSS V = 0.5*vdd*(1 + tanh((v(RING) - 0.5*vdd)/w))
Rout  OUT0  CLK_OUT 100
.ends clkbuf
