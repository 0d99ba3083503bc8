* =============================================================================
* dzpump.spice    Behavioural dead-zone charge pump
* =============================================================================
* Levels follow the corner's {vdd}, and VSS is taken as ground.

.subckt dzpump VDD VSS IB_FLL UPZ DNZ EN VCTRL

.param w      = 0.02
.param i_pump = 70u
.param r_bias = 80k
.param i_bias = 10u

.func high(x) {0.5*(1 + tanh((x - 0.5*vdd)/w))}

* Bias input, 10 uA drops 0.8 V like the diode PMOS it stands for
Rbias VDD   IB_FLL {r_bias}
Cupz  UPZ   VSS 2f
Cdnz  DNZ   VSS 2f

* Output current follows the bias current drawn at IB_FLL.
Bout  VSS   VCTRL I = i_pump*v(VDD,IB_FLL)/(r_bias*i_bias)*high(v(EN))*(high(v(UPZ)) - high(v(DNZ)))

.ends dzpump
