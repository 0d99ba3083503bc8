* =============================================================================
* pump.spice    Behavioural transconductance pump with trim
* =============================================================================
* DP carries the held ring level and DN the VREF copy as voltages, as the
* behavioural sampler drives them. TAIL is unused.

.subckt pump VDD VSS IB_SSPD TAIL DP DN PMP PMPB EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VCTRL

.param w      = 0.02
.param gm     = 20u
.param r_bias = 80k
.param i_bias = 10u

.func high(x) {0.5*(1 + tanh((x - 0.5*vdd)/w))}

* Bias input, 10 uA drops 0.8 V like the diode PMOS it stands for
Rbias VDD   IB_SSPD {r_bias}

* -----------------------------------------------------------------------------
* Trim and gate
* -----------------------------------------------------------------------------
* GM is the transconductance, trimmed and scaled by the bias current.
Bgm   GM    0 V = gm*pwr(2, (4*high(v(TRIM2)) + 2*high(v(TRIM1)) + high(v(TRIM0)) - 3)/4)
+                 *v(VDD,IB_SSPD)/(r_bias*i_bias)
* The gate follows PMP's level, so the charge does not depend on the steps.
Bgate GATE  0 V = min(1, max(0, v(PMP)/vdd))*high(v(EN))

* -----------------------------------------------------------------------------
* Output current
* -----------------------------------------------------------------------------
* A held level above VREF pulls charge out of VCTRL.
Bout  VSS   VCTRL I = v(GM)*v(GATE)*v(DN,DP)

Rtail TAIL  VSS 1G
Rpmpb PMPB  VSS 1G

.ends pump
