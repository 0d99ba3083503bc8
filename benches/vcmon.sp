* vcmon bench: preset settling, window thresholds, kick, leakage and loading
* =============================================================================
* vcmon.sp    Window comparators and presets with the loop filter
* =============================================================================
.option num_threads=1

* Gear integration. Trapezoidal steps of 0.5 to 1 ns rang in the latches
* and gave false decisions and 1 ns output glitches (VLO at tt, VHI at ss,
* -40 C), which 0.1 ns steps or Gear remove.
.options method=gear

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
* Threshold ramps, 50 mV/us up and down, through 1 kOhm into VC1
* -----------------------------------------------------------------------------
* The ramps drive VC1, the sensed node, and VCTRL follows within 13 ns as in
* a slow drift of the loop. Driven through R, VC1 would lag VCTRL by 22 mV
* at this slope. A delay between VC1 and the decision moves both trips by
* the same voltage, so the mean of the two trips is the threshold.
Vrhi   RHIS  0    PWL(0 {0.7*vdd-0.025} 0.2u {0.7*vdd-0.025} 1.2u {0.7*vdd+0.025} 2.2u {0.7*vdd-0.025})
Rrhi   RHIS  HC1  1k
Xhi    VDD 0 REFS HCTRL HC1 LOW LOW LOW LOW HVHI HVLO vcmon
XFhi   HCTRL HC1 0 filter
Vrlo   RLOS  0    PWL(0 {0.3*vdd+0.025} 0.2u {0.3*vdd+0.025} 1.2u {0.3*vdd-0.025} 2.2u {0.3*vdd+0.025})
Rrlo   RLOS  LC1  1k
Xlo    VDD 0 REFS LCTRL LC1 LOW LOW LOW LOW LVHI LVLO vcmon
XFlo   LCTRL LC1 0 filter

* -----------------------------------------------------------------------------
* Kick: VCTRL held by a source at mid-rail
* -----------------------------------------------------------------------------
Vkick  KCTRL 0    {0.5*vdd}
Xkick  VDD 0 REFSHORT KCTRL KC1 LOW LOW LOW LOW KVHI KVLO vcmon
XFkick KCTRL KC1 0 filter

* -----------------------------------------------------------------------------
* Leakage and loading: presets off, VCTRL held, clock held
* -----------------------------------------------------------------------------
* For the leakage VC1 is held through Rl1; for the AC runs Rl1 is opened and
* VC1 rests on the filter. XFref is the filter alone at the same level.
Vlc    NCTRL 0    DC {0.7*vdd} AC 1
Vl1    NC1S  0    {0.7*vdd}
Rl1    NC1S  NC1  1
Vnck   NCK   0    0
Xleak  VDD 0 NCK NCTRL NC1 LOW LOW LOW LOW NVHI NVLO vcmon
XFleak NCTRL NC1 0 filter
Vfr    FCTRL 0    DC {0.7*vdd} AC 1
XFref  FCTRL FC1 0 filter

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
let supply_dc = v(vdd)
set vsupply = "$&supply_dc"

* loading: impedance at VCTRL of filter and idle vcmon against the filter
* alone, 1 to 4 MHz, at 0.3, 0.5 and 0.7 VDD, clock held low and high;
* each figure keeps the sign of its largest change
alter rl1 = 1e12
set zload_pct = 0
set zload_deg = 0
foreach share 0.3 0.5 0.7
  let vset = $share*$vsupply
  alter vlc dc = $&vset
  alter vfr dc = $&vset
  foreach clock 0 1
    let vclock = $clock*$vsupply
    alter vnck dc = $&vclock
    ac lin 7 1meg 4meg
    let zvctrl = -1/i(vlc)
    let zfilter = -1/i(vfr)
    let dmag = 100*(mag(zvctrl)/mag(zfilter) - 1)
    let dphase = 180/pi*(ph(zvctrl) - ph(zfilter))
    let high = vecmax(dmag)
    let low = vecmin(dmag)
    if abs(low) > abs(high)
      let high = low
    end
    let before = $zload_pct
    if abs(high) > abs(before)
      set zload_pct = "$&high"
    end
    let high = vecmax(dphase)
    let low = vecmin(dphase)
    if abs(low) > abs(high)
      let high = low
    end
    let before = $zload_deg
    if abs(high) > abs(before)
      set zload_deg = "$&high"
    end
    if $share = 0.5
      if $clock = 0
        let z1 = mag(zvctrl[2])/1e3
        let z2 = 180/pi*ph(zvctrl[2])
        let z3 = mag(zfilter[2])/1e3
        let z4 = 180/pi*ph(zfilter[2])
        set zvctrl_kohm = "$&z1"
        set zvctrl_deg = "$&z2"
        set zfilter_kohm = "$&z3"
        set zfilter_deg = "$&z4"
      end
    end
  end
end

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

* thresholds on the slow ramps, read on VC1
meas tran thiup   when v(hvhi)=mid rise=1 td=0.2u
meas tran thidown when v(hvhi)=mid fall=1 td=1.2u
meas tran tloup   when v(lvlo)=mid rise=1 td=0.2u
meas tran tlodown when v(lvlo)=mid fall=1 td=1.2u
meas tran vhiup   find v(hc1) at=thiup
meas tran vhidown find v(hc1) at=thidown
meas tran vloup   find v(lc1) at=tloup
meas tran vlodown find v(lc1) at=tlodown
let vhi_trip = (vhiup+vhidown)/2
let vlo_trip = (vloup+vlodown)/2
let vhi_lag_mv = (vhiup-vhidown)*500
let vlo_lag_mv = (vlodown-vloup)*500
let vhi_error_mv = (vhi_trip-0.7*supply)*1e3
let vlo_error_mv = (vlo_trip-0.3*supply)*1e3

* output edges during the ramps, one each way on VHI and VLO
let after = time gt 0.2u
let high = (v(hvhi) gt mid)*after
let low = (v(lvlo) gt mid)*after
let count = length(time)
let ramp_edges = mean(abs(high[1,count-1] - high[0,count-2]) + abs(low[1,count-1] - low[0,count-2]))*(count-1)

* trip delay: mean time from VC1 crossing the threshold to VHI or VLO at
* mid-swing, the lag over the ramp's 50 mV/us. About 10 ns of it, half a
* REFS period, is the wait for the next decision.
let trip_delay = vhi_lag_mv*20
if vlo_lag_mv*20 > trip_delay
  let trip_delay = vlo_lag_mv*20
end

* kick: mean and one-cycle swing of the charge into the VCTRL source, and
* the swing of VC1
meas tran ikick avg i(vkick) from=1u to=2u
let kick = ikick*20n*1e15
let charge = integ(i(vkick)) - ikick*time
meas tran qswing pp charge from=1.5u to=1.52u
let kick_swing = qswing*1e15
meas tran vc1swing pp v(kc1) from=1.5u to=1.52u
let kick_vc1 = vc1swing*1e6

echo "settle_lo_hi_ns = $&settle_lo_hi"
echo "settle_hi_lo_ns = $&settle_hi_lo"
echo "settle_mid_ns = $&settle_mid"
echo "vhi_trip_v = $&vhi_trip"
echo "vlo_trip_v = $&vlo_trip"
echo "vhi_error_mv = $&vhi_error_mv"
echo "vlo_error_mv = $&vlo_error_mv"
echo "vhi_lag_mv = $&vhi_lag_mv"
echo "vlo_lag_mv = $&vlo_lag_mv"
echo "trip_delay_ns = $&trip_delay"
echo "ramp_edges = $&ramp_edges"
echo "kick_fc = $&kick"
echo "kick_swing_fc = $&kick_swing"
echo "kick_vc1_uv = $&kick_vc1"
echo "leak_na = $leak_na"
echo "zload_pct = $zload_pct"
echo "zload_deg = $zload_deg"
echo "zvctrl_2mhz_kohm = $zvctrl_kohm"
echo "zvctrl_2mhz_deg = $zvctrl_deg"
echo "zfilter_2mhz_kohm = $zfilter_kohm"
echo "zfilter_2mhz_deg = $zfilter_deg"
echo "preset_lo_ratio = $&preset_lo"
echo "preset_mid_ratio = $&preset_mid"
echo "preset_hi_ratio = $&preset_hi"
echo "preset_ma = $&preset_ma"
.endc
.end
