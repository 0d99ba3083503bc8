* =============================================================================
* ring.spice    Behavioural ring oscillator with band code and replicas
* =============================================================================
* Levels follow the corner's {vdd}, and VSS is taken as ground.

.subckt ring VDD VSS VCTRL
+ G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14
+ RING DZU_IN DZU_OUT DZD_IN DZD_OUT TP_IN TP_OUT

.param f_mid     = 1.0e9
.param kvco      = 250e6
.param step      = 1.06
.param overdrive = 1.11
.param f_floor   = 0.1e9
.param c_stage   = 10f
.param w_in      = 0.1
.param w_rail    = 0.1

* Replica stage drive into its node, x the input and y the node
.func stage(x, y) {0.5*v(SLEW)*((1 - tanh((x - 0.5*vdd)/w_in))*min(1, max(0, vdd - y)/w_rail)
+                  - (1 + tanh((x - 0.5*vdd)/w_in))*min(1, max(0, y)/w_rail))}

* -----------------------------------------------------------------------------
* Band code and frequency
* -----------------------------------------------------------------------------
* Each bank gate adds its share of VDD to the code, so a slewed gate moves
* the band smoothly.
Bcode CODE  0 V = (v(G0) + v(G1) + v(G2) + v(G3) + v(G4) + v(G5) + v(G6) + v(G7) + v(G8) + v(G9)
+                 + v(G10) + v(G11) + v(G12) + v(G13) + v(G14))/vdd

* FREQ is the frequency in GHz.
Bfreq FREQ  0 V = max(f_floor, f_mid*pwr(step, 8 - v(CODE)) + kvco*(v(VCTRL) - 0.5*vdd))/1e9

* -----------------------------------------------------------------------------
* Phase integrator, in cycles
* -----------------------------------------------------------------------------
* PH starts at 0, RING at mid-level and rising. The second source holds it
* there for the operating point only.
Cph   PH    0 1p
Bph   0     PH I = (time > 0 ? 1e-3*v(FREQ) : 0)
Bph0  PH    0  I = (time > 0 ? 0 : 1e-3*v(PH))

* -----------------------------------------------------------------------------
* Output wave
* -----------------------------------------------------------------------------
* A triangle on the phase, overdriven and clipped at the rails, gives
* 4 V/ns at mid-level at 1 GHz and 1.8 V.
Bring RING  VSS V = 0.5*vdd*(1 + max(-1, min(1, overdrive*(4*abs(v(PH) - 0.75 - floor(v(PH) - 0.25)) - 1))))

* -----------------------------------------------------------------------------
* Replica stages
* -----------------------------------------------------------------------------
* Each stage drives its node at VDD/2 per T_vco/6 against its input, so its
* delay to mid-level tracks the ring's period. The drive turns over along a
* tanh that is odd about the input's mid-level and several time steps wide,
* so the delay keeps its value wherever the steps fall. Within w_rail of a
* rail the drive fades, which settles the node with a 20 ps time constant.
Bslew SLEW  0 V = c_stage*0.5*vdd*6e9*v(FREQ)

Bdzu  VSS   DZU_OUT I = stage(v(DZU_IN), v(DZU_OUT))
Cdzu  DZU_OUT VSS {c_stage}
Bdzd  VSS   DZD_OUT I = stage(v(DZD_IN), v(DZD_OUT))
Cdzd  DZD_OUT VSS {c_stage}

Btp1  VSS   TP1    I = stage(v(TP_IN), v(TP1))
Ctp1  TP1   VSS {c_stage}
Btp2  VSS   TP2    I = stage(v(TP1), v(TP2))
Ctp2  TP2   VSS {c_stage}
Btp3  VSS   TP3    I = stage(v(TP2), v(TP3))
Ctp3  TP3   VSS {c_stage}
Btp4  VSS   TP_OUT I = stage(v(TP3), v(TP_OUT))
Ctp4  TP_OUT VSS {c_stage}

* Replica inputs, about 3 fF of gate each, and DC paths for the stage nodes
Cdzui DZU_IN VSS 3f
Cdzdi DZD_IN VSS 3f
Ctpi  TP_IN  VSS 3f
Rdzu  DZU_OUT VSS 1G
Rdzd  DZD_OUT VSS 1G
Rtp1  TP1   VSS 1G
Rtp2  TP2   VSS 1G
Rtp3  TP3   VSS 1G
Rtp4  TP_OUT VSS 1G

.ends ring
