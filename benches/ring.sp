* ring.sp    Ring tuning curves with the ring's own loads, every band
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
VREF ref  0 0
IB   ibs  0 10u
CL   clk_out 0 100f

* -----------------------------------------------------------------------------
* Bank gates, stepped as a thermometer code
* -----------------------------------------------------------------------------
VG0  g0  0 0
VG1  g1  0 0
VG2  g2  0 0
VG3  g3  0 0
VG4  g4  0 0
VG5  g5  0 0
VG6  g6  0 0
VG7  g7  0 0
VG8  g8  0 0
VG9  g9  0 0
VG10 g10 0 0
VG11 g11 0 0
VG12 g12 0 0
VG13 g13 0 0
VG14 g14 0 0
VCT  vctrl 0 0.9

* -----------------------------------------------------------------------------
* Ring and the blocks on its nodes
* -----------------------------------------------------------------------------
* The sampler is held open, the divider runs at N = 20 and the buffer drives
* the ADC's clock load. Replica outputs carry their dummy loads inside ring.
XRING vdd 0 vctrl g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14
+     ring dzu_in dzu_out dzd_in dzd_out tp_in tp_out            ring
XSAMP vdd 0 ring zero one vref tail dp dn                        sampler
XPUMP vdd 0 ibs tail dp dn zero one one one one zero zero zero zero vctrl pump
XREFB vdd 0 ref refs vref                                        refbuf
XDIV  vdd 0 ring zero zero one zero zero one zero div div8       divider
XBUF  vdd 0 ring clk_out                                         clkbuf
RDZU  dzu_in 0 1k
RDZD  dzd_in 0 1k
RTP   tp_in  0 1k
.ic v(xring.n1)=0 v(xring.n2)={vdd} v(ring)=0

* -----------------------------------------------------------------------------
* Sweep
* -----------------------------------------------------------------------------
* Each run lasts one settling nanosecond and a little over two periods of a
* frequency estimate set below the slowest corner's, and the period is taken
* between the second and third rising edges. Fixed long runs would double the
* bench's CPU time.
.control
set num_threads=1
let mid = 0.5*vsupply
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if $code > 0
    let unit = $code - 1
    alter vg{$&unit} dc=$&vsupply
  end
  let stop = 1.0e-9 + 2.3/(0.4e9*1.065^(15-$code))
  foreach share 0.3 0.5 0.7
    let v = $share*vsupply
    alter vct dc=$&v
    tran 10p $&stop
    meas tran ta when v(ring)=$&mid rise=2
    meas tran tb when v(ring)=$&mid rise=3
    let fg = 1/(tb-ta)/1e9
    echo "point band $code share $share f_ghz $&fg"
  end
end
.endc
.end
