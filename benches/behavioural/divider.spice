* =============================================================================
* divider.spice    Behavioural programmable divider and gated divide-by-8
* =============================================================================
* Levels follow the corner's {vdd}, and VSS is taken as ground.

.subckt divider VDD VSS RING P0 P1 P2 P3 CNT_EN RSTB REFD DIV DIV8

.param w      = 0.02
.param lag    = 100p
.param zline  = 1k
.param g_sw   = 1m
.param c_cnt  = 20f

.func high(x)  {0.5*(1 + tanh((x - 0.5*vdd)/w))}
.func above(x) {0.5*(1 + tanh(x/0.05))}

Cin   RING  VSS 3f
Bck   CK    0 V = high(v(RING))
Bckm  CKM   0 V = high(v(RING) - 0.1*vdd)
Bcks  CKS   0 V = 1 - high(v(RING) + 0.1*vdd)
Bn    NDIV  0 V = 16 + 8*high(v(P3)) + 4*high(v(P2)) + 2*high(v(P1)) + high(v(P0))

* -----------------------------------------------------------------------------
* Modulo-N counter
* -----------------------------------------------------------------------------
* Master-slave on capacitors, one volt a count. The master loads the next
* count above 0.6*VDD and the slave takes it below 0.4*VDD, so the two never
* conduct together and the count is steady across every rising edge. Both
* start at 0.
Bmas  0     MASTER I = (time > 0 ? g_sw*v(CKM)*((v(COUNT) > v(NDIV) - 1.5 ? 0 : v(COUNT) + 1) - v(MASTER))
+                    : -g_sw*v(MASTER))
Cmas  MASTER 0 {c_cnt}
Bsla  0     COUNT  I = (time > 0 ? g_sw*v(CKS)*(v(MASTER) - v(COUNT)) : -g_sw*v(COUNT))
Csla  COUNT 0 {c_cnt}

* -----------------------------------------------------------------------------
* Output pulse
* -----------------------------------------------------------------------------
* The rising edge comes straight from the ring crossing at count N-1, and
* the latch holds DIV high until the ring is high at count 2. The clear
* waits for the master phase because the wrap from N-1 to 0 sweeps the
* slave through every count.
Barm  ARM   0 V = above(v(COUNT) - v(NDIV) + 1.5)*above(v(NDIV) - 0.5 - v(COUNT))
Bclr  CLR   0 V = v(CKM)*above(v(COUNT) - 1.5)*above(v(NDIV) - 1.5 - v(COUNT))
Bhold 0     HOLD I = (time > 0 ? g_sw*(v(ARM)*v(CK)*(1 - v(HOLD)) - v(CLR)*v(HOLD)) : -g_sw*v(HOLD))
Chold HOLD  0 {c_cnt}
Bpre  PRE   0 V = vdd*max(v(ARM)*v(CK), v(HOLD))
Tlag  PRE   0 LATE 0 Z0={zline} TD={lag}
Rlag  LATE  0 {zline}
Ediv  DIV   VSS LATE 0 1

* -----------------------------------------------------------------------------
* Divide-by-8 tap
* -----------------------------------------------------------------------------
* CNT_EN low loads 0 into the master, which stops the count with DIV8 low.
Ben   EN    0 V = high(v(CNT_EN))
Bmas8 0     MASTER8 I = (time > 0 ? g_sw*v(CKM)*(v(EN)*(v(COUNT8) > 6.5 ? 0 : v(COUNT8) + 1) - v(MASTER8))
+                     : -g_sw*v(MASTER8))
Cmas8 MASTER8 0 {c_cnt}
Bsla8 0     COUNT8 I = (time > 0 ? g_sw*v(CKS)*(v(MASTER8) - v(COUNT8)) : -g_sw*v(COUNT8))
Csla8 COUNT8 0 {c_cnt}
Bdiv8 DIV8  VSS V = vdd*above(v(COUNT8) - 3.5)

.ends divider
