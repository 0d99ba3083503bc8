* =============================================================================
* refbuf.spice    Behavioural reference buffer and VREF source
* =============================================================================
* Levels follow the corner's {vdd}, and VSS is taken as ground.

.subckt refbuf VDD VSS REF REFS VREF

.param w = 0.02

* Input gate load
Cin   REF   VSS 20f

* -----------------------------------------------------------------------------
* Buffer
* -----------------------------------------------------------------------------
* The RC after the threshold gives a 30 ps edge and about 10 ps of delay.
Bbuf  BUF   VSS V = 0.5*vdd*(1 + tanh((v(REF) - 0.5*vdd)/w))
Rbuf  BUF   REFS 100
Cbuf  REFS  VSS 140f

* -----------------------------------------------------------------------------
* VREF
* -----------------------------------------------------------------------------
Vmid  MID   VSS {0.5*vdd}
Rref  MID   VREF 10k
Cref  VREF  VSS 2p

.ends refbuf
