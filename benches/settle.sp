* settle bench: vcmon presets into the loop filter
* =============================================================================
* settle.sp    Preset settling of vcmon into the loop filter
* =============================================================================
.option num_threads=1
.options method=trap

* -----------------------------------------------------------------------------
* Supplies and reference clock
* -----------------------------------------------------------------------------
Vdd    VDD   0    {vdd}
Vdds   VDDS  0    {vdd}
Vrefs  SHORTSRC 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
Rrefs  SHORTSRC REFSHORT 50

* -----------------------------------------------------------------------------
* Preset steps: LO, HI at 0.2 us, LO at 0.45 us, MID at 0.7 us
* -----------------------------------------------------------------------------
Vsen   SENS  0    PWL(0 {vdd} 0.95u {vdd} 0.951u 0)
Vslo   SLOS  0    PWL(0 {vdd} 0.2u {vdd} 0.201u 0 0.45u 0 0.451u {vdd} 0.7u {vdd} 0.701u 0)
Vshi   SHIS  0    PWL(0 0 0.2u 0 0.201u {vdd} 0.45u {vdd} 0.451u 0)
Vsmi   SMIS  0    PWL(0 0 0.7u 0 0.701u {vdd} 0.95u {vdd} 0.951u 0)
Rsen   SENS  SEN  1k
Rslo   SLOS  SLO  1k
Rshi   SHIS  SHI  1k
Rsmi   SMIS  SMI  1k
Xset   VDDS 0 REFSHORT SCTRL SC1 SEN SMI SLO SHI SVHI SVLO vcmon
XFset  SCTRL SC1 0 filter

.control
set num_threads=1

tran 1n 1u

let supply = v(vdd)[0]
let mid = 0.5*supply

* preset settling to 1 mV on both VCTRL and VC1, from the control edge
define late(node, final, start, stop) vecmax((abs(node-final) gt 1m)*(time gt start)*(time lt stop)*(time-start))
meas tran fhi1 find v(sc1)   at=0.449u
meas tran fhic find v(sctrl) at=0.449u
meas tran flo1 find v(sc1)   at=0.699u
meas tran floc find v(sctrl) at=0.699u
meas tran fmi1 find v(sc1)   at=0.949u
meas tran fmic find v(sctrl) at=0.949u
let a = late(v(sc1),   fhi1, 0.2005u, 0.449u)
let b = late(v(sctrl), fhic, 0.2005u, 0.449u)
let a1 = a*1e9
let b1 = b*1e9
echo "lohi_vc1_ns = $&a1"
echo "lohi_vctrl_ns = $&b1"

if b > a
  let a = b
end
let settle_lo_hi = a*1e9
let a = late(v(sc1),   flo1, 0.4505u, 0.699u)
let b = late(v(sctrl), floc, 0.4505u, 0.699u)
if b > a
  let a = b
end
let settle_hi_lo = a*1e9
let a = late(v(sc1),   fmi1, 0.7005u, 0.949u)
let b = late(v(sctrl), fmic, 0.7005u, 0.949u)
if b > a
  let a = b
end
let settle_mid = a*1e9
let preset_lo  = flo1/supply
let preset_mid = fmi1/supply
let preset_hi  = fhi1/supply
meas tran ipreset avg i(vdds) from=0.3u to=0.449u
let preset_ma = -ipreset*1e3

echo "settle_lo_hi_ns = $&settle_lo_hi"
echo "settle_hi_lo_ns = $&settle_hi_lo"
echo "settle_mid_ns = $&settle_mid"
echo "preset_lo_ratio = $&preset_lo"
echo "preset_mid_ratio = $&preset_mid"
echo "preset_hi_ratio = $&preset_hi"
echo "preset_ma = $&preset_ma"
.endc
.end
