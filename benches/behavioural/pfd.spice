* =============================================================================
* pfd.spice    Behavioural phase-frequency detector with replica dead zone
* =============================================================================
* Levels follow the corner's {vdd}, and VSS is taken as ground.

.subckt pfd VDD VSS REFD DIV EN DZU_IN DZU_OUT DZD_IN DZD_OUT UPZ DNZ

.param w      = 0.02
.param edge   = 50p
.param rst    = 100p
.param zline  = 1k
.param g_sw   = 1m
.param c_st   = 10f

.func high(x) {0.5*(1 + tanh((x - 0.5*vdd)/w))}

Crefd REFD  VSS 2f
Cdiv  DIV   VSS 2f
Ben   ON    0 V = high(v(EN))

* -----------------------------------------------------------------------------
* Edge detectors
* -----------------------------------------------------------------------------
* Each flop is set by a 50 ps pulse from its clock edge, shorter than the
* reset path, so a reset never meets a live set.
Bref  RA    0 V = vdd*high(v(REFD))
Tref  RA    0 RB 0 Z0={zline} TD={edge}
Rref  RB    0 {zline}
Bsu   SU    0 V = high(v(RA))*(1 - high(v(RB)))

Bdv   DA    0 V = vdd*high(v(DIV))
Tdv   DA    0 DB 0 Z0={zline} TD={edge}
Rdv   DB    0 {zline}
Bsd   SD    0 V = high(v(DA))*(1 - high(v(DB)))

* -----------------------------------------------------------------------------
* Flops and delayed reset
* -----------------------------------------------------------------------------
Bqu   0     QU I = (time > 0 ? g_sw*(v(SU)*(1 - v(RS))*(1 - v(QU)) - v(RS)*v(QU)) : -g_sw*v(QU))
Cqu   QU    0 {c_st}
Bqd   0     QD I = (time > 0 ? g_sw*(v(SD)*(1 - v(RS))*(1 - v(QD)) - v(RS)*v(QD)) : -g_sw*v(QD))
Cqd   QD    0 {c_st}
Bup   UP    0 V = max(v(SU)*(1 - v(RS)), v(QU))
Bdn   DN    0 V = max(v(SD)*(1 - v(RS)), v(QD))

Band  BOTH  0 V = vdd*v(UP)*v(DN)
Trst  BOTH  0 BOTHD 0 Z0={zline} TD={rst}
Rrst  BOTHD 0 {zline}
Brs   RS    0 V = max(high(v(BOTHD)), 1 - v(ON))

* -----------------------------------------------------------------------------
* Dead zone
* -----------------------------------------------------------------------------
* A pulse passes only once its flop has been high for longer than the
* ring's replica stage, and only while the other flop is still low. Both
* are blanked during reset, where the flops may clear a little apart.
Edzu  DZU_IN VSS UP 0 {vdd}
Edzd  DZD_IN VSS DN 0 {vdd}

Bupz  UPZ   VSS V = vdd*v(ON)*(1 - v(RS))*v(UP)*(1 - v(DN))*(1 - high(v(DZU_OUT)))
Bdnz  DNZ   VSS V = vdd*v(ON)*(1 - v(RS))*v(DN)*(1 - v(UP))*(1 - high(v(DZD_OUT)))

.ends pfd
