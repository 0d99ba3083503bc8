* vcmon bench: preset settling, window thresholds, kick and leakage
* =============================================================================
* vcmon.sp    Window comparators and presets with the loop filter
* =============================================================================
.option num_threads=1
.options method=trap

* -----------------------------------------------------------------------------
* Supplies, reference clock and idle controls
* -----------------------------------------------------------------------------
Vdd    VDD   0    {vdd}
Vdds   VDDS  0    {vdd}
Vref   REFSRC 0   PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
Rref   REFSRC REFS 50
Vrefs  SHORTSRC 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
Rrefs  SHORTSRC REFSHORT 50
Vlow   LOW   0    0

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

* -----------------------------------------------------------------------------
* Threshold ramps, 50 mV/us up and down, through 10 kOhm into the filter
* -----------------------------------------------------------------------------
* The isolation RC delays the trip by the same voltage on either slope, so
* the mean of the two trips is the threshold.
Vrhi   RHIS  0    PWL(0 {0.7*vdd-0.025} 0.2u {0.7*vdd-0.025} 1.2u {0.7*vdd+0.025} 2.2u {0.7*vdd-0.025})
Rrhi   RHIS  HCTRL 10k
Xhi    VDD 0 REFS HCTRL HC1 LOW LOW LOW LOW HVHI HVLO vcmon
XFhi   HCTRL HC1 0 filter
Vrlo   RLOS  0    PWL(0 {0.3*vdd+0.025} 0.2u {0.3*vdd+0.025} 1.2u {0.3*vdd-0.025} 2.2u {0.3*vdd+0.025})
Rrlo   RLOS  LCTRL 10k
Xlo    VDD 0 REFS LCTRL LC1 LOW LOW LOW LOW LVHI LVLO vcmon
XFlo   LCTRL LC1 0 filter

* -----------------------------------------------------------------------------
* Kick: VCTRL held by a source at mid-rail
* -----------------------------------------------------------------------------
Vkick  KCTRL 0    {0.5*vdd}
Xkick  VDD 0 REFSHORT KCTRL KC1 LOW LOW LOW LOW KVHI KVLO vcmon
XFkick KCTRL KC1 0 filter

* -----------------------------------------------------------------------------
* Leakage: presets off, VCTRL and VC1 held, clock idle
* -----------------------------------------------------------------------------
Vlc    NCTRL 0    {0.7*vdd}
Vl1    NC1   0    {0.7*vdd}
Xleak  VDD 0 LOW NCTRL NC1 LOW LOW LOW LOW NVHI NVLO vcmon

.control
set num_threads=1

* leakage with VCTRL and VC1 at 0.7 and 0.3 of VDD
op
let worst = abs(i(vlc))
if abs(i(vl1)) > worst
  let worst = abs(i(vl1))
end
set leak_high = "$&worst"
let vset = 0.3*v(vdd)
alter vlc dc = $&vset
alter vl1 dc = $&vset
op
let worst = $leak_high
if abs(i(vlc)) > worst
  let worst = abs(i(vlc))
end
if abs(i(vl1)) > worst
  let worst = abs(i(vl1))
end
let leak = worst*1e9
set leak_na = "$&leak"

tran 1n 2.2u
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

* thresholds on the slow ramps
meas tran thiup   when v(hvhi)=mid rise=1 td=0.2u
meas tran thidown when v(hvhi)=mid fall=1 td=1.2u
meas tran tloup   when v(lvlo)=mid rise=1 td=0.2u
meas tran tlodown when v(lvlo)=mid fall=1 td=1.2u
meas tran vhiup   find v(hctrl) at=thiup
meas tran vhidown find v(hctrl) at=thidown
meas tran vloup   find v(lctrl) at=tloup
meas tran vlodown find v(lctrl) at=tlodown
let vhi_trip = (vhiup+vhidown)/2
let vlo_trip = (vloup+vlodown)/2
let vhi_lag_mv = (vhiup-vhidown)*500
let vlo_lag_mv = (vlodown-vloup)*500
let vhi_error_mv = (vhi_trip-0.7*supply)*1e3
let vlo_error_mv = (vlo_trip-0.3*supply)*1e3

* kick: mean and one-cycle swing of the charge into the VCTRL source
meas tran ikick avg i(vkick) from=1u to=2u
let kick = ikick*20n*1e15
let charge = integ(i(vkick)) - ikick*time
meas tran qswing pp charge from=1.5u to=1.52u
let kick_swing = qswing*1e15

echo "settle_lo_hi_ns = $&settle_lo_hi"
echo "settle_hi_lo_ns = $&settle_hi_lo"
echo "settle_mid_ns = $&settle_mid"
echo "vhi_trip_v = $&vhi_trip"
echo "vlo_trip_v = $&vlo_trip"
echo "vhi_error_mv = $&vhi_error_mv"
echo "vlo_error_mv = $&vlo_error_mv"
echo "vhi_lag_mv = $&vhi_lag_mv"
echo "vlo_lag_mv = $&vlo_lag_mv"
echo "kick_fc = $&kick"
echo "kick_swing_fc = $&kick_swing"
echo "leak_na = $leak_na"
echo "preset_lo_ratio = $&preset_lo"
echo "preset_mid_ratio = $&preset_mid"
echo "preset_hi_ratio = $&preset_hi"
echo "preset_ma = $&preset_ma"
.endc
.end
