* =============================================================================
* divfast.sp    Divider counting the fastest ring band
* =============================================================================
.option num_threads=1
.options method=trap klu
.csparam vsupply={vdd}

* -----------------------------------------------------------------------------
* Supply and static levels
* -----------------------------------------------------------------------------
VDD  vdd     0 {vdd}
VHI  hi      0 {vdd}
RHI  hi      one  1k
RLO  0       zero 1k
VREF ref     0 0
IB   ibs     0 10u
CL   clk_out 0 100f
VCT  vctrl   0 {0.7*vdd}
VP1  drive1  0 0
RP1  drive1  p1   1k

* RSTB rises at 0.5 ns and REFD's flop, cleared by RSTB, at 1 ns, which
* starts the divider
VRST rsrc    0 pulse(0 {vdd} 0.5n 100p 100p 1u 2u)
RRST rsrc    rstb 1k
VRD  dsrc    0 pulse(0 {vdd} 1n 100p 100p 1u 2u)
RRD  dsrc    dclk 500
XRD  dclk vdd rstb 0 0 vdd vdd refd sky130_fd_sc_hd__dfrtp_1
CwRD refd    0 5f

* -----------------------------------------------------------------------------
* Ring, divider and the other blocks on the ring
* -----------------------------------------------------------------------------
* Band code 0: every bank gate is held at ground. The sampler is held open and
* the buffer drives the ADC's clock load. The divider counts with N = 20 (P2)
* and its tap enabled; P1 is stepped for N = 22.
XRING vdd 0 vctrl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+     ring dzu_in dzu_out dzd_in dzd_out tp_in tp_out            ring
XSAMP vdd 0 ring zero one ref tail dp dn                         sampler
XPUMP vdd 0 ibs tail dp dn zero one one one one zero zero zero zero vctrl pump
XREFB vdd 0 ref refs vref                                        refbuf
XDIV  vdd 0 ring zero p1 one zero one rstb refd div div8        divider
XBUF  vdd 0 ring clk_out                                         clkbuf
RDZU  dzu_in 0 1k
RDZD  dzd_in 0 1k
RTP   tp_in  0 1k
.ic v(xring.n1)=0 v(xring.n2)={vdd} v(ring)=0

* outputs' loads
Xpfd   div  vdd vdd 0 0 vdd vdd pfd_q   sky130_fd_sc_hd__dfrtp_1
Xlogic div8 0   0 vdd vdd logic_x       sky130_fd_sc_hd__buf_1

.control
set num_threads=1
let level = 0.5 * vsupply
set vsup   = "$&vsupply"
set mid    = "$&level"
set settle = 10e-9

* -----------------------------------------------------------------------------
* Runs, N = 20 then N = 22
* -----------------------------------------------------------------------------
* The first run lasts four chain cycles at 1 GHz, below the band's frequency
* at every corner; the second is sized from the first run's ring period. The
* 8 ps step gives 50 steps a cycle up to 2.5 GHz.
set ring_period = 1e-9
set div8_worst = 0
foreach n 20 22
  if $n eq 22
    alter vp1 dc = $vsup
  end
  let stop = $settle + (4 * $n + 3) * $ring_period
  save v(ring) v(div) v(div8)
  tran 8p $&stop

* rising samples after the start-up
* A crossing counts only where both its samples lie after the start-up, so
* that meas, which counts from the same instant, finds at least as many.
  let last   = length(time) - 1
  let before = last - 1
  let tnext  = time[1,$&last]
  let late   = time[0,$&before] ge $settle
  let high   = v(ring) gt $mid
  let ring_rise  = high[1,$&last] * (1 - high[0,$&before])
  let ring_rises = floor(mean(ring_rise * late) * last + 0.5)
  let high   = v(div) gt $mid
  let div_rises  = floor(mean(high[1,$&last] * (1 - high[0,$&before]) * late) * last + 0.5)
  let high   = v(div8) gt $mid
  let div8_rises = floor(mean(high[1,$&last] * (1 - high[0,$&before]) * late) * last + 0.5)

* ring frequency over every whole cycle after the start-up
  let ring_ghz = 0
  if ring_rises ge 3
    let cycles = ring_rises - 1
    meas tran ring_start when v(ring)=$mid rise=1 td=$settle
    meas tran ring_end   when v(ring)=$mid rise=$&ring_rises td=$settle
    let period   = (ring_end - ring_start) / cycles
    let ring_ghz = 1e-9 / period
    let next     = 1.02 * period
    set ring_period = "$&next"
  end

* Each output period is read in ring cycles: the ring rises inside it over
* the span from the first ring rise after its start to the first after its
* end. The ring's period still drifts after the start-up, by 0.07% over the
* typical run, which puts a period read against one mean period up to 0.008
* cycles off. The worst period, the one furthest from its target, is kept,
* and zero where fewer than three output rises are found.
  foreach index 1 2
    set output = div
    let target = $n
    let used   = div_rises
    if $index eq 2
      set output = div8
      let target = 8
      let used   = div8_rises
    end
    if used gt 10
      let used = 10
    end
    let worst = 0
    if (used ge 3) and (ring_ghz gt 0)
      let worst = target
      meas tran t_prev when v($output)=$mid rise=1 td=$settle
      meas tran r_prev when v(ring)=$mid rise=1 td=$&t_prev
      let k = 2
      while k le used
        meas tran t_this when v($output)=$mid rise=$&k td=$settle
        let after = floor(mean(ring_rise * (tnext gt t_this)) * last + 0.5)
        if after ge 1
          meas tran r_this when v(ring)=$mid rise=1 td=$&t_this
          let inside = (tnext gt t_prev) * (tnext le t_this)
          let count  = floor(mean(ring_rise * inside) * last + 0.5)
          let ratio  = (t_this - t_prev) / (r_this - r_prev) * count
          echo $output period $&k: $&ratio ring cycles over $&count ring rises
          if abs(ratio - target) gt abs(worst - target)
            let worst = ratio
          end
          let t_prev = t_this
          let r_prev = r_this
        end
        let k = k + 1
      end
    end
    if $index eq 1
      set div_worst = "$&worst"
    else
      if (abs(worst - 8) gt abs($div8_worst - 8)) or ($n eq 20)
        set div8_worst = "$&worst"
      end
    end
  end

  echo run N $n: ring $&ring_ghz GHz from $&ring_rises rises - DIV rises $&div_rises ratio $div_worst - DIV8 rises $&div8_rises ratio $div8_worst
  if $n eq 20
    set ring_first = "$&ring_ghz"
    set div_n20 = "$div_worst"
  else
    set div_n22 = "$div_worst"
  end
  destroy all
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
let ok = (abs($div_n20 - 20) le 0.01) and (abs($div_n22 - 22) le 0.01) and (abs($div8_worst - 8) le 0.01)
echo ring_ghz = $ring_first
echo div_ratio_n20 = $div_n20
echo div_ratio_n22 = $div_n22
echo div8_ratio = $div8_worst
echo div_ok = $&ok
.endc
.end
