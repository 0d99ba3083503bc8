* bankdrv bench: fast and slow moves into the ring's bank gates
* =============================================================================
* bankdrv.sp    Band switch drivers on the ring's own bank gates
* =============================================================================
.option num_threads=1
.options method=trap

* -----------------------------------------------------------------------------
* Supply and bias
* -----------------------------------------------------------------------------
Vdd   VDD  0 {vdd}
Vddb  VDDB 0 {vdd}
Vben  BSRC 0 {vdd}
Rben  BSRC BEN 1k
Xbias VDD 0 BEN IB_SSPD IB_FLL IB_BANK bias
Vssp  VDD IB_SSPD 0
Vfll  VDD IB_FLL  0

* -----------------------------------------------------------------------------
* Logic drive through 1 kOhm
* -----------------------------------------------------------------------------
* Fast mode: all bits rise at 20 ns and fall at 70 ns. SLOW rises at 150 ns.
* Slow mode: all bits rise at 1 us and fall at 181 us. T7 alone rises again
* at 360 us so that its neighbours show whether an idle bit moves.
.param edge = 200p
Vbits  BITS 0 PWL(0 0  20n 0  {20n+edge} {vdd}  70n {vdd}  {70n+edge} 0
+                 1u 0  {1u+edge} {vdd}  181u {vdd}  {181u+edge} 0)
Vbit7  BIT7 0 PWL(0 0  20n 0  {20n+edge} {vdd}  70n {vdd}  {70n+edge} 0
+                 1u 0  {1u+edge} {vdd}  181u {vdd}  {181u+edge} 0
+                 360u 0  {360u+edge} {vdd})
Vslow  MODE 0 PWL(0 0  150n 0  {150n+edge} {vdd})
Rslow  MODE SLOW 1k
R0    BITS T0   1k
R1    BITS T1   1k
R2    BITS T2   1k
R3    BITS T3   1k
R4    BITS T4   1k
R5    BITS T5   1k
R6    BITS T6   1k
R7    BIT7 T7   1k
R8    BITS T8   1k
R9    BITS T9   1k
R10   BITS T10  1k
R11   BITS T11  1k
R12   BITS T12  1k
R13   BITS T13  1k
R14   BITS T14  1k

* -----------------------------------------------------------------------------
* Driver bank into the ring's bank gates
* -----------------------------------------------------------------------------
* Every G line carries the switch gates of the ring's nine banks. The ring is
* held stopped with RING at 0 V, so that a 400 us run stays short; its nodes
* then sit at the rails, as they do on average.
Xbank VDDB 0 IB_BANK
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 SLOW
+ G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 bankdrv
Vtune VTUNE 0 {0.5*vdd}
Vstop RING  0 0
Rdzu  DZU_IN 0 1k
Rdzd  DZD_IN 0 1k
Rtp   TP_IN  0 1k
Xring VDD 0 VTUNE G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14
+     RING DZU_IN DZU_OUT DZD_IN DZD_OUT TP_IN TP_OUT ring

.tran 50n 400u

.control
set num_threads=1
run

let supply  = v(vdd)[0]
let mid     = 0.50*supply
let level05 = 0.05*supply
let level10 = 0.10*supply
let level25 = 0.25*supply
let level75 = 0.75*supply
let level90 = 0.90*supply
let level95 = 0.95*supply

* A failed measure keeps its old value, so each one is preset to 1 s and a
* missing crossing shows as a failing figure rather than an earlier bit's.

* fast mode, T step to 95% of the swing
let fast_worst = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let up   = 1
  let down = 1
  meas tran up   trig v(t$k) val=$&mid rise=1 targ v(g$k) val=$&level95 rise=1
  meas tran down trig v(t$k) val=$&mid fall=1 targ v(g$k) val=$&level05 fall=1
  if up > fast_worst
    let fast_worst = up
  end
  if down > fast_worst
    let fast_worst = down
  end
end

* slow mode, 10-90% ramp, longest and shortest
let slow_worst = 0
let slow_best  = 1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let up   = 1
  let down = 1
  meas tran up   trig v(g$k) val=$&level10 rise=2 targ v(g$k) val=$&level90 rise=2
  meas tran down trig v(g$k) val=$&level90 fall=2 targ v(g$k) val=$&level10 fall=2
  if up > slow_worst
    let slow_worst = up
  end
  if down > slow_worst
    let slow_worst = down
  end
  if up < slow_best
    let slow_best = up
  end
  if down < slow_best
    let slow_best = down
  end
end

* ramp shape of G7 from its T step
meas tran rise_25 trig v(t7) val=$&mid rise=2 targ v(g7) val=$&level25 rise=2
meas tran rise_50 trig v(t7) val=$&mid rise=2 targ v(g7) val=$&mid rise=2
meas tran rise_75 trig v(t7) val=$&mid rise=2 targ v(g7) val=$&level75 rise=2
meas tran fall_25 trig v(t7) val=$&mid fall=2 targ v(g7) val=$&level75 fall=2
meas tran fall_50 trig v(t7) val=$&mid fall=2 targ v(g7) val=$&mid fall=2
meas tran fall_75 trig v(t7) val=$&mid fall=2 targ v(g7) val=$&level25 fall=2

* supply current, all bits high and all bits low, at rest
meas tran high_a avg i(vddb) from=170u to=180u
meas tran low_a  avg i(vddb) from=340u to=350u

* gates at rest in slow mode: on units just before they fall, off units at the end
let rest_mv = 0
foreach k 0 1 2 3 4 5 6 8 9 10 11 12 13 14
  meas tran r_on  min v(g$k) from=170u to=181u
  meas tran r_off max v(g$k) from=300u to=400u
  if 1e3*(supply - r_on) > rest_mv
    let rest_mv = 1e3*(supply - r_on)
  end
  if 1e3*r_off > rest_mv
    let rest_mv = 1e3*r_off
  end
end

* idle neighbours while T7 alone moves
meas tran g6_peak max v(g6) from=355u to=400u
meas tran g8_peak max v(g8) from=355u to=400u
meas tran g7_end  find v(g7) at=400u

let fast_settle_ns  = fast_worst*1e9
let slow_ramp_us    = slow_worst*1e6
let slow_ramp_min_us = slow_best*1e6
let slow_slew_v_per_us = 0.8*supply/slow_ramp_us
let static_ua       = -1e6*high_a
if -1e6*low_a > static_ua
  let static_ua = -1e6*low_a
end
let ramp_rise_25_us = rise_25*1e6
let ramp_rise_50_us = rise_50*1e6
let ramp_rise_75_us = rise_75*1e6
let ramp_fall_25_us = fall_25*1e6
let ramp_fall_50_us = fall_50*1e6
let ramp_fall_75_us = fall_75*1e6
let idle_mv         = 1e3*g6_peak
if 1e3*g8_peak > idle_mv
  let idle_mv = 1e3*g8_peak
end
let moved_pct       = 100*g7_end/supply

echo "fast_settle_ns = $&fast_settle_ns"
echo "slow_ramp_us = $&slow_ramp_us"
echo "slow_ramp_min_us = $&slow_ramp_min_us"
echo "slow_slew_v_per_us = $&slow_slew_v_per_us"
echo "static_ua = $&static_ua"
echo "ramp_rise_25_us = $&ramp_rise_25_us"
echo "ramp_rise_50_us = $&ramp_rise_50_us"
echo "ramp_rise_75_us = $&ramp_rise_75_us"
echo "ramp_fall_25_us = $&ramp_fall_25_us"
echo "ramp_fall_50_us = $&ramp_fall_50_us"
echo "ramp_fall_75_us = $&ramp_fall_75_us"
echo "rest_error_mv = $&rest_mv"
echo "idle_mv = $&idle_mv"
echo "moved_pct = $&moved_pct"
.endc

.end
