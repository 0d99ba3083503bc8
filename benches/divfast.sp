* divfast bench: first DIV edge after the release, at lock
* =============================================================================
* divfast.sp    First DIV edge after the release, at lock
* =============================================================================
.option num_threads=1
.options method=trap

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vload  vload  0  {vdd}

* -----------------------------------------------------------------------------
* Ring stand-in, N x 50 MHz
* -----------------------------------------------------------------------------
Vring  source 0  pulse(0 {vdd} 1n 300p 300p 200p 1n)
Rring  source ring 200
Cwring ring   0  5f

* -----------------------------------------------------------------------------
* REFD through a copy of the divider's retiming path
* -----------------------------------------------------------------------------
* The copy is the pulser's, clocked from the ring itself, so REFD rises one
* CK-to-DIV delay after a ring edge, where lock puts it. ARM clears the copy
* until its clock is low ahead of the ring edge chosen.
XPr    ckbr   ring vload vload sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XNr    ckbr   ring 0     0     sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2r   ckr    ckbr vload vload sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XN2r   ckr    ckbr 0     0     sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XPLr   ckl    ckr  vload vload sky130_fd_pr__pfet_01v8 w=6.34 l=0.15 ad=1.84  as=1.84  pd=13.3 ps=13.3
XNLr   ckl    ckr  0     0     sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.36  as=1.36  pd=9.94 ps=9.94
Cwckr  ckr    0    2f
Xgor   ckr 0 0 vload vload gor sky130_fd_sc_hd__inv_1
Xrefd  ckr vload arm 0 0 vload vload refd sky130_fd_sc_hd__dfrtp_1
Cwrefd refd   0    5f
Varm   asrc   0    pulse(0 {vdd} 3n 100p 100p 1u 2u)
Rarm   asrc   arm  1k

* -----------------------------------------------------------------------------
* Logic levels through 1 kOhm
* -----------------------------------------------------------------------------
Vrst   rsrc   0  pulse(0 {vdd} 1.5n 100p 100p 1u 2u)
Rrst   rsrc   rstb 1k
Vp0    drive0 0  0
Vp1    drive1 0  0
Vp2    drive2 0  0
Vp3    drive3 0  0
Rp0    drive0 p0 1k
Rp1    drive1 p1 1k
Rp2    drive2 p2 1k
Rp3    drive3 p3 1k
Rlo    0      en 1k

* -----------------------------------------------------------------------------
* Divider and its loads
* -----------------------------------------------------------------------------
Xdut   vdd 0 ring p0 p1 p2 p3 en rstb refd div div8 divider
Xpfdd  div  vload vload 0 0 vload vload pfd_d sky130_fd_sc_hd__dfrtp_1
Xpfdr  refd vload vload 0 0 vload vload pfd_r sky130_fd_sc_hd__dfrtp_1
Xlogic div8 0 0 vload vload logic_x sky130_fd_sc_hd__buf_1

.control
set num_threads=1
op
let vsup = v(vdd)
let mid = vsup / 2
set vsup = "$&vsup"
set mid = "$&mid"

* -----------------------------------------------------------------------------
* Release at each N
* -----------------------------------------------------------------------------
* RSTB rises after 1.5 cycles and ARM after the third ring edge, so REFD
* follows the fourth. The next REFD would come N cycles later, which is where
* the first DIV edge must land; the two periods after it must be N.
* ARM rises 300 ps after the ring's falling crossing, once the copy's clock
* is low. Released while that clock was still high, the copy's flop passed
* its held master to REFD at ss, so that REFD followed ARM and not a clock
* edge.
foreach n 18 19 20 21 22
  let per = 1e-9 / ($n * 0.05)
  let edge = 300e-12
  let width = per / 2 - edge
  let code = $n - 16
  let bit0 = $vsup * (code - 2 * floor(code / 2))
  let bit1 = $vsup * (floor(code / 2) - 2 * floor(code / 4))
  let bit2 = $vsup * (floor(code / 4) - 2 * floor(code / 8))
  let bit3 = $vsup * floor(code / 8)
  let release = 1.5 * per
  let armed = 3.5 * per + edge / 2 + 300e-12
  let stop = (3 * $n + 8) * per
  let step = per / 50
  alter @vring[pulse] = [ 0 $vsup $&per $&edge $&edge $&width $&per ]
  alter @vrst[pulse] = [ 0 $vsup $&release 100p 100p 1u 2u ]
  alter @varm[pulse] = [ 0 $vsup $&armed 100p 100p 1u 2u ]
  alter vp0 dc = $&bit0
  alter vp1 dc = $&bit1
  alter vp2 dc = $&bit2
  alter vp3 dc = $&bit3
  set per = "$&per"
  save v(ring) v(refd) v(div) v(xdut.ck) v(xdut.xs) v(xdut.go)
  tran $&step $&stop 0 $&step

* edges
  meas tran t_refd when v(refd)=$mid rise=1
  meas tran t_first when v(div)=$mid rise=1
  meas tran t_second when v(div)=$mid rise=2
  meas tran t_third when v(div)=$mid rise=3
  meas tran t_latch when v(xdut.xs)=$mid rise=1
  meas tran t_take when v(xdut.ck)=$mid rise=1 td=$&t_refd
  meas tran t_go when v(xdut.go)=$mid rise=1

* skew to the next REFD, periods and the release flop's timing
* The edge that must take the release is the first CK edge after REFD. The
* margin is the time from XS rising to that edge, negative when it was
* missed, and GO must follow the edge within its CK-high half.
  let skew = t_first - t_refd - $n * $per
  let skew_ps = skew * 1e12
  let skew_cycles = skew / $per
  let ratio = (t_second - t_first) / $per
  let other = (t_third - t_second) / $per
  if abs(other - $n) gt abs(ratio - $n)
    let ratio = other
  end
  let margin_ps = (t_take - t_latch) * 1e12
  let go_ps = (t_go - t_take) * 1e12
  echo release_skew_ps_n$n = $&skew_ps
  echo release_skew_cycles_n$n = $&skew_cycles
  echo release_ratio_n$n = $&ratio
  echo release_margin_ps_n$n = $&margin_ps
  echo release_go_ps_n$n = $&go_ps
  destroy all
end
.endc
.end
