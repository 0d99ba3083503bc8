* =============================================================================
* bankdrv.spice    Behavioural bank drivers, fast and slewed modes
* =============================================================================
* Levels follow the corner's {vdd}, and VSS is taken as ground.

.subckt bankdrv VDD VSS IB_BANK
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 SLOW
+ G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14

.param w      = 0.02
.param g_on   = 0.5m
.param c_gate = 1p
.param i_fast = 1m
.param t_move = 90u
.param r_bias = 80k
.param i_bias = 10u

.func high(x) {0.5*(1 + tanh((x - 0.5*vdd)/w))}

* Bias input, 10 uA drops 0.8 V like the diode PMOS it stands for
Rbias VDD   IB_BANK {r_bias}

* -----------------------------------------------------------------------------
* Current limit
* -----------------------------------------------------------------------------
* Fast mode settles each gate with a 2 ns time constant. Slow mode limits
* the current, in proportion to the bias, so that a full swing of the gate
* takes t_move.
Blim  LIM   0 V = (1 - high(v(SLOW)))*i_fast + high(v(SLOW))*v(VDD,IB_BANK)/(r_bias*i_bias)*c_gate*vdd/t_move

* -----------------------------------------------------------------------------
* Drivers
* -----------------------------------------------------------------------------
* Each gate follows its T input, which is a full logic level already. The
* resistors give the operating point a path while a driver is at its limit.
Bg0   VSS   G0   I = max(-v(LIM), min(v(LIM), g_on*v(T0,G0)))
Cg0   G0    VSS {c_gate}
Rg0   G0    VSS 1G
Bg1   VSS   G1   I = max(-v(LIM), min(v(LIM), g_on*v(T1,G1)))
Cg1   G1    VSS {c_gate}
Rg1   G1    VSS 1G
Bg2   VSS   G2   I = max(-v(LIM), min(v(LIM), g_on*v(T2,G2)))
Cg2   G2    VSS {c_gate}
Rg2   G2    VSS 1G
Bg3   VSS   G3   I = max(-v(LIM), min(v(LIM), g_on*v(T3,G3)))
Cg3   G3    VSS {c_gate}
Rg3   G3    VSS 1G
Bg4   VSS   G4   I = max(-v(LIM), min(v(LIM), g_on*v(T4,G4)))
Cg4   G4    VSS {c_gate}
Rg4   G4    VSS 1G
Bg5   VSS   G5   I = max(-v(LIM), min(v(LIM), g_on*v(T5,G5)))
Cg5   G5    VSS {c_gate}
Rg5   G5    VSS 1G
Bg6   VSS   G6   I = max(-v(LIM), min(v(LIM), g_on*v(T6,G6)))
Cg6   G6    VSS {c_gate}
Rg6   G6    VSS 1G
Bg7   VSS   G7   I = max(-v(LIM), min(v(LIM), g_on*v(T7,G7)))
Cg7   G7    VSS {c_gate}
Rg7   G7    VSS 1G
Bg8   VSS   G8   I = max(-v(LIM), min(v(LIM), g_on*v(T8,G8)))
Cg8   G8    VSS {c_gate}
Rg8   G8    VSS 1G
Bg9   VSS   G9   I = max(-v(LIM), min(v(LIM), g_on*v(T9,G9)))
Cg9   G9    VSS {c_gate}
Rg9   G9    VSS 1G
Bg10  VSS   G10  I = max(-v(LIM), min(v(LIM), g_on*v(T10,G10)))
Cg10  G10   VSS {c_gate}
Rg10  G10   VSS 1G
Bg11  VSS   G11  I = max(-v(LIM), min(v(LIM), g_on*v(T11,G11)))
Cg11  G11   VSS {c_gate}
Rg11  G11   VSS 1G
Bg12  VSS   G12  I = max(-v(LIM), min(v(LIM), g_on*v(T12,G12)))
Cg12  G12   VSS {c_gate}
Rg12  G12   VSS 1G
Bg13  VSS   G13  I = max(-v(LIM), min(v(LIM), g_on*v(T13,G13)))
Cg13  G13   VSS {c_gate}
Rg13  G13   VSS 1G
Bg14  VSS   G14  I = max(-v(LIM), min(v(LIM), g_on*v(T14,G14)))
Cg14  G14   VSS {c_gate}
Rg14  G14   VSS 1G

.ends bankdrv
