* =============================================================================
* bankgate.sp    Ring frequency against one bank unit's gate voltage
* =============================================================================
.option num_threads=1
.options method=trap klu
.csparam vsupply={vdd}

* -----------------------------------------------------------------------------
* Supply and static levels
* -----------------------------------------------------------------------------
VDD  vdd  0 {vdd}
VHI  hi   0 {vdd}
RHI  hi   one  1k
RLO  0    zero 1k
RREF 0    ref  1k
RIB  ib   0    80k
RTL  tail 0    10k
RDP  vdd  dp   10k
RDN  vdd  dn   10k
CL   clk_out 0 100f

* -----------------------------------------------------------------------------
* Band 7 and the stepped gate
* -----------------------------------------------------------------------------
VG0  g0  0 {vdd}
VG1  g1  0 {vdd}
VG2  g2  0 {vdd}
VG3  g3  0 {vdd}
VG4  g4  0 {vdd}
VG5  g5  0 {vdd}
VG6  g6  0 {vdd}
VG7  g7  0 0
VG8  g8  0 0
VG9  g9  0 0
VG10 g10 0 0
VG11 g11 0 0
VG12 g12 0 0
VG13 g13 0 0
VG14 g14 0 0
VCT  vctrl 0 {0.5*vdd}

* -----------------------------------------------------------------------------
* Ring and the blocks on its nodes
* -----------------------------------------------------------------------------
* As in the ring bench: the sampler's switch is held open, and RING drives a
* copy of the divider's INV1 into INV2 in place of the whole divider.
XRING vdd 0 vctrl g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14
+     ring dzu_in dzu_out dzd_in dzd_out tp_in tp_out               ring
XSAMP vdd 0 ring zero one vref tail dp dn ib                        sampler
XREFB vdd 0 ref refs vref                                           refbuf
XBUF  vdd 0 ring clk_out                                            clkbuf
XPI1  ckb ring vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XNI1  ckb ring 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPI2  ck  ckb  vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XNI2  ck  ckb  0   0   sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
CCK   ck  0 5f
RDZU  dzu_in 0 1k
RDZD  dzd_in 0 1k
RTP   tp_in  0 1k
.ic v(xring.n1)=0 v(xring.n2)={vdd} v(ring)=0

* -----------------------------------------------------------------------------
* Gate sweep
* -----------------------------------------------------------------------------
* Steps of 0.1 V run up to the last one below VDD, and VDD itself ends the
* sweep. Each run lasts 5 ns for the ring to settle and a little over two
* periods of band 7's slowest estimate (0.55 GHz at ss, -40 C, 1.71 V).
.control
set num_threads=1
let r_mid   = 0.5*vsupply
let r_n     = floor(vsupply/0.1 - 1e-6) + 2
let r_gate  = vector(r_n)*0.1
let r_last  = r_n - 1
let r_gate[r_last] = vsupply
let r_freq  = vector(r_n)*0
let r_stop  = 5.0e-9 + 2.3/0.55e9
let r_k     = 0
let r_v     = 0

while r_k < r_n
  let const.r_v = r_gate[r_k]
  alter vg7 dc=$&r_v
  tran 10p $&r_stop 0 10p
  meas tran r_ta when v(ring)=$&r_mid rise=1 td=5n
  meas tran r_tb when v(ring)=$&r_mid rise=2 td=5n
  let const.r_freq[r_k] = 1/(r_tb - r_ta)/1e9
  let r_f = r_freq[r_k]
  echo "gate $&r_v f_ghz $&r_f"
  destroy $curplot
  let const.r_k = r_k + 1
end

* -----------------------------------------------------------------------------
* Transition figures
* -----------------------------------------------------------------------------
* The share of the change is (f_off - f)/(f_off - f_on). Its first crossings
* of 10% and 90% are interpolated between adjacent gate steps.
let r_off   = r_freq[0]
let r_on    = r_freq[r_last]
let r_share = (r_off - r_freq)/(r_off - r_on)
echo "f_off_ghz = $&r_off"
echo "f_on_ghz = $&r_on"

foreach level 0.1 0.9
  let r_found = 0
  let r_k = 1
  while r_k < r_n
    if r_found = 0
      if r_share[r_k] >= $level
        let r_found = r_k
      end
    end
    let r_k = r_k + 1
  end
  if r_found = 0
    echo "error: the frequency change never reaches $level of its span"
  else
    let r_a  = r_gate[r_found - 1]
    let r_b  = r_gate[r_found]
    let r_sa = r_share[r_found - 1]
    let r_sb = r_share[r_found]
    let r_at = r_a + ($level - r_sa)*(r_b - r_a)/(r_sb - r_sa)
    if $level = 0.1
      echo "gate_lo_v = $&r_at"
    else
      echo "gate_hi_v = $&r_at"
    end
  end
end

* peak over mean slope
let r_mean = (r_on - r_off)/vsupply
let r_peak = 0
let r_k = 0
while r_k < r_last
  let r_slope = (r_freq[r_k + 1] - r_freq[r_k])/(r_gate[r_k + 1] - r_gate[r_k])
  if r_slope/r_mean > r_peak
    let r_peak = r_slope/r_mean
  end
  let r_k = r_k + 1
end
echo "peak_slope_ratio = $&r_peak"
.endc
.end
