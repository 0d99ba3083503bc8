* =============================================================================
* sampler.spice    Behavioural track-and-hold with voltage outputs
* =============================================================================
* The outputs are voltages (DP the held ring level, DN a copy of VREF), so
* this stand-in works only with the behavioural pump. TAIL is unused.

.subckt sampler VDD VSS RING SMP SMPB VREF TAIL DP DN IB_SSPD

.param r_on   = 400
.param c_hold = 50f

* -----------------------------------------------------------------------------
* Track and hold
* -----------------------------------------------------------------------------
* The switch's conductance follows SMP's level, so it opens over SMP's
* whole falling edge and the held value does not depend on the time steps.
Bsw   RING  HOLD I = min(1, max(0, v(SMP)/vdd))*v(RING,HOLD)/r_on
Chold HOLD  VSS {c_hold}
Rhold HOLD  VREF 1G

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------
Edp   DP    VSS HOLD VSS 1
Edn   DN    VSS VREF VSS 1
Rtail TAIL  VSS 1G
Rsmpb SMPB  VSS 1G

.ends sampler
