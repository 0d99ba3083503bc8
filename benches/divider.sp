* divider bench: division, counting tap, speed and power
* =============================================================================
* divider.sp    Division, counting tap, speed and power of the divider
* =============================================================================
.option num_threads=1
.options method=trap

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
* The loads and the threshold replica sit on their own supply, so that the
* current in Vdd is the divider's alone.
Vload  vload  0  {vdd}

* -----------------------------------------------------------------------------
* Ring stand-in
* -----------------------------------------------------------------------------
Vring  source 0  pulse(0 {vdd} 1n 300p 300p 200p 1n)
Rring  source ring 200
Cwring ring   0  5f

* -----------------------------------------------------------------------------
* Logic levels through 1 kOhm
* -----------------------------------------------------------------------------
* RSTB is low for the first 1.5 input cycles of each run and REFD's flop,
* cleared by RSTB, rises on the first edge of its clock after that. Both sit
* on the load supply.
Vrst   rsrc   0  pulse(0 {vdd} 1.5n 100p 100p 1u 2u)
Rrst   rsrc   rstb 1k
Vrefd  dsrc   0  pulse(0 {vdd} 3n 100p 100p 10n 20n)
Rrefd  dsrc   dclk 500
Xrefd  dclk vload rstb 0 0 vload vload refd sky130_fd_sc_hd__dfrtp_1
Cwrefd refd   0  5f
Vp0    drive0 0  0
Vp1    drive1 0  0
Vp2    drive2 0  0
Vp3    drive3 0  0
Ven    driven 0  0
Rp0    drive0 p0 1k
Rp1    drive1 p1 1k
Rp2    drive2 p2 1k
Rp3    drive3 p3 1k
Ren    driven en 1k

* -----------------------------------------------------------------------------
* Divider and its loads
* -----------------------------------------------------------------------------
Xdut   vdd 0 ring p0 p1 p2 p3 en rstb refd div div8 divider
Xpfd   div vload vload 0 0 vload vload pfd_q sky130_fd_sc_hd__dfrtp_1
Xlogic div8 0 0 vload vload logic_x sky130_fd_sc_hd__buf_1

* -----------------------------------------------------------------------------
* INV1 threshold, self-biased replica
* -----------------------------------------------------------------------------
XPth   vth vth vload vload sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XNth   vth vth 0     0     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Supply, threshold and the corner's top frequency
* -----------------------------------------------------------------------------
op
let vsup = v(vdd)
let vthr = v(vth)
set vsup = "$&vsup"
set vthr = "$&vthr"

* The corners differ in supply, so the supply picks the top frequency of the
* fastest band plus 20%: 2.0 GHz slow, 2.4 GHz typical, 2.9 GHz fast.
let ftop = 2.4
if vsup lt 1.75
  let ftop = 2.0
end
if vsup gt 1.85
  let ftop = 2.9
end
set ftop = "$&ftop"

* -----------------------------------------------------------------------------
* Runs
* -----------------------------------------------------------------------------
* Runs 1 to 3 check N = 18, 20, 22 at 1 GHz (run 2 with CNT_EN low, for
* power and the stopped tap), run 4 checks N = 19 at 0.5 GHz, and runs 5 on
* step the input by 15% of the top frequency, up while both outputs
* divide and down from there if the top frequency fails. N = 19 swallows in
* the two cells that run above f/4.
set fmax = 0
set div8_fmax = 0
set div_fmax = 0
set down = 0
set fnext = "$ftop"
set run = 1
set more = 1
while $more eq 1

* run settings
  let f = $fnext
  let nset = 19
  let enset = 1
  if $run eq 1
    let f = 1
    let nset = 18
  end
  if $run eq 2
    let f = 1
    let nset = 20
    let enset = 0
  end
  if $run eq 3
    let f = 1
    let nset = 22
  end
  if $run eq 4
    let f = 0.5
  end

* sources
* Above 1.1 GHz the 300 ps edges no longer fit in a cycle, so the wave turns
* into a near triangle with 0.45-cycle edges, as the ring's own node does.
  let per = 1e-9 / f
  let edge = 300e-12
  if edge gt 0.45 * per
    let edge = 0.45 * per
  end
  let width = per / 2 - edge
  let code = nset - 16
  let bit0 = $vsup * (code - 2 * floor(code / 2))
  let bit1 = $vsup * (floor(code / 2) - 2 * floor(code / 4))
  let bit2 = $vsup * (floor(code / 4) - 2 * floor(code / 8))
  let bit3 = $vsup * floor(code / 8)
  let enlevel = $vsup * enset
  let release = 1.5 * per
  let refd_edge = 3 * per
  alter @vring[pulse] = [ 0 $vsup $&per $&edge $&edge $&width $&per ]
  alter @vrst[pulse] = [ 0 $vsup $&release 100p 100p 1u 2u ]
  alter @vrefd[pulse] = [ 0 $vsup $&refd_edge 100p 100p 10n 20n ]
  alter vp0 dc = $&bit0
  alter vp1 dc = $&bit1
  alter vp2 dc = $&bit2
  alter vp3 dc = $&bit3
  alter ven dc = $&enlevel

* The first DIV edge comes N - 1 to N + 2 cycles after REFD, more at the
* top of the sweep where the REFD and release flops take longer in cycles,
* and counting runs from then over three chain cycles.
  let start = per + edge / 2 + 4.5 * per
  let stop = start + (3 * nset + 6) * per
  let step = per / 50
  set nset = "$&nset"
  set enset = "$&enset"
  set start = "$&start"
  set per = "$&per"
  set fnow = "$&f"
  save v(ring) v(div) v(div8) v(refd) i(vdd)
  tran $&step $&stop 0 $&step

* rising crossings between samples
  let last = length(time) - 1
  let before = length(time) - 2
  let tnext = time[1,$&last]
  let tprev = time[0,$&before]
  let high = v(ring) gt $vthr
  let rise_ring = high[1,$&last] * (1 - high[0,$&before])

* Each output period between the first rises after the start (three for DIV,
* five for DIV8) is read in ring cycles and must be whole and the same. The
* ratio is the ring count over those periods divided by their number, and
* zero where a period differs or fewer than three rises are found.
  foreach index 1 2
    set sig = div
    if $index eq 2
      set sig = div8
    end
    let wave = v($sig)
    let high = wave gt $vsup / 2
    let rise = high[1,$&last] * (1 - high[0,$&before]) * (tnext ge $start)
    let count = floor(mean(rise) * length(rise) + 0.5)
    let used = count
    if used gt 3 + 2 * ($index - 1)
      let used = 3 + 2 * ($index - 1)
    end
    let ratio = 0
    let t_first = 0
    if used ge 3
      let regular = 1
      let whole_first = 0
      let t_after = 0
      let j = 1
      while j le used

* crossing of the j-th rise, interpolated between its two samples
        let t_hit = vecmin(tnext + (1 - rise * (tnext gt t_after)))
        let pick = tnext eq t_hit
        let w_after = mean(wave[1,$&last] * pick) * length(pick)
        let w_before = mean(wave[0,$&before] * pick) * length(pick)
        let t_before = mean(tprev * pick) * length(pick)
        let t_this = t_before + ($vsup / 2 - w_before) / (w_after - w_before) * (t_hit - t_before)
        let t_after = t_hit

        if j eq 1
          let t_first = t_this
        else
          let cycles = (t_this - t_prev) / $per
          echo   $sig period $&cycles ring cycles
          let whole = floor(cycles + 0.5)
          if abs(cycles - whole) gt 0.1
            let regular = 0
          end
          if j eq 2
            let whole_first = whole
          end
          if whole ne whole_first
            let regular = 0
          end
        end
        let t_prev = t_this
        let j = j + 1
      end
      let inside = (tnext ge t_first) * (tnext lt t_prev)
      let count_ring = floor(mean(rise_ring * inside) * length(inside) + 0.5)
      if regular eq 1
        let ratio = count_ring / (used - 1)
      end
    end
    if $index eq 1
      set ratio_div = "$&ratio"
      set count_div = "$&count"
      set t_div = "$&t_first"
    else
      set ratio_div8 = "$&ratio"
      set count_div8 = "$&count"
    end
  end
  echo run $run at $fnow GHz N $nset CNT_EN $enset: DIV rises $count_div ratio $ratio_div, DIV8 rises $count_div8 ratio $ratio_div8

* results of the fixed runs
  if $run eq 1
    set div_n18 = "$ratio_div"
    set div8_a = "$ratio_div8"
  end
  if $run eq 3
    set div_n22 = "$ratio_div"
    set div8_b = "$ratio_div8"
  end
  if $run eq 4
    set div_n19_0p5 = "$ratio_div"
    set div8_0p5 = "$ratio_div8"
  end

* run 2: N = 20, delay, pulse width, power and the stopped tap
  if $run eq 2
    set div_n20 = "$ratio_div"
    let high = v(div8) gt $vsup / 2
    let stopped_rises = floor(mean(high[1,$&last] * (1 - high[0,$&before])) * $&last + 0.5)
    let stopped_peak = vecmax(v(div8)) * 1e3
    set div8_rises_off = "$&stopped_rises"
    set div8_peak_off = "$&stopped_peak"

* last ring crossing of the INV1 threshold before the first DIV rise
    let wave = v(ring)
    let hit = rise_ring * (tnext gt $t_div - $per) * (tnext le $t_div)
    let t_hit = vecmin(tnext + (1 - hit))
    let pick = tnext eq t_hit
    let w_after = mean(wave[1,$&last] * pick) * length(pick)
    let w_before = mean(wave[0,$&before] * pick) * length(pick)
    let t_before = mean(tprev * pick) * length(pick)
    let t_ring = t_before + ($vthr - w_before) / (w_after - w_before) * (t_hit - t_before)
    let delay = ($t_div - t_ring) * 1e12
    set ck_to_div_ps = "$&delay"

* first DIV fall after that rise
    let wave = v(div)
    let high = wave gt $vsup / 2
    let fall = (1 - high[1,$&last]) * high[0,$&before] * (tnext gt $t_div)
    let t_hit = vecmin(tnext + (1 - fall))
    let pick = tnext eq t_hit
    let w_after = mean(wave[1,$&last] * pick) * length(pick)
    let w_before = mean(wave[0,$&before] * pick) * length(pick)
    let t_before = mean(tprev * pick) * length(pick)
    let t_fall = t_before + ($vsup / 2 - w_before) / (w_after - w_before) * (t_hit - t_before)
    let high_cycles = (t_fall - $t_div) / $per
    set div_high_cycles = "$&high_cycles"

* supply power over two chain cycles from that rise, trapezoidal
    let current = i(vdd)
    let span = (tprev ge $t_div) * (tnext le $t_div + 2 * $nset * $per)
    let charge = mean(0.5 * (current[1,$&last] + current[0,$&before]) * (tnext - tprev) * span)
    let duration = mean((tnext - tprev) * span)
    let power = -charge / duration * $vsup * 1e3
    set power_mw = "$&power"
  end

* sweep: the top frequency first, then up or down
  if $run ge 5
    let pass = 0
    if ($ratio_div eq 19) and ($ratio_div8 eq 8)
      let pass = 1
    end
    if $run eq 5
      set div_fmax = "$ratio_div"
      set div8_fmax = "$ratio_div8"
      if pass eq 0
        set down = 1
      end
    end
    if pass eq 1
      if $fnow gt $fmax
        set fmax = "$fnow"
      end
    end
    let fnew = $fnow + 0.15 * $ftop
    if $down eq 1
      let fnew = $fnow - 0.15 * $ftop
    end
    set fnext = "$&fnew"
    if ($down eq 0) and (pass eq 0)
      set more = 0
    end
    if ($down eq 1) and (pass eq 1)
      set more = 0
    end
    if fnew lt 0.9
      set more = 0
    end
    if fnew gt 2 * $ftop
      set more = 0
    end
  end
  let nextrun = $run + 1
  set run = "$&nextrun"
  destroy all
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
let div8_1g = $div8_a
if $div8_b ne $div8_a
  let div8_1g = 0
end
echo div_n18 = $div_n18
echo div_n20 = $div_n20
echo div_n22 = $div_n22
echo div8_ratio_1g = $&div8_1g
echo div8_rises_off = $div8_rises_off
echo div8_peak_off_mv = $div8_peak_off
echo div_n19_0p5ghz = $div_n19_0p5
echo div8_ratio_0p5ghz = $div8_0p5
echo ftop_ghz = $ftop
echo div_n19_fmax = $div_fmax
echo div8_ratio_fmax = $div8_fmax
echo fmax_ghz = $fmax
echo inv1_threshold_v = $vthr
echo ck_to_div_ps = $ck_to_div_ps
echo div_high_cycles = $div_high_cycles
echo power_mw = $power_mw
.endc
.end
