* =============================================================================
* deadzone.sp    Dead zone of pfd and dzpump on the ring's replicas
* =============================================================================
.option num_threads=1
.options method=trap

* -----------------------------------------------------------------------------
* Supply, clocks and enable
* -----------------------------------------------------------------------------
* Skew is REFD's lead over DIV. The control section moves the DIV edge.
Vdd   VDD    0 {vdd}
Vref  REFSRC 0 PULSE(0 {vdd} 1.6n 50p 50p 9.95n 20n)
Vdiv  DIVSRC 0 PULSE(0 {vdd} 1.6n 50p 50p 9.95n 20n)
Ven   ENSRC  0 PWL(0 0 0.3n 0 0.35n {vdd})
Rref  REFSRC REFD 1k
Rdiv  DIVSRC DIV  1k
Ren   ENSRC  EN   1k

* -----------------------------------------------------------------------------
* Ring at band 7
* -----------------------------------------------------------------------------
* The ring runs free; only its dead-zone replicas are used. Its control
* voltage is held apart from the dzpump's output.
Von   GON    0 {vdd}
Voff  GOFF   0 0
Vtune VTUNE  0 0.97
Rtp   TP_IN  0 1k
Xring VDD 0 VTUNE GON GON GON GON GON GON GON
+     GOFF GOFF GOFF GOFF GOFF GOFF GOFF GOFF
+     RING DZU_IN DZU_OUT DZD_IN DZD_OUT TP_IN TP_OUT    ring
.ic v(xring.n1)=0 v(xring.n2)={vdd} v(ring)=0

* -----------------------------------------------------------------------------
* Detector, pump and loads
* -----------------------------------------------------------------------------
Xpfd   VDD 0 REFD DIV EN DZU_IN DZU_OUT DZD_IN DZD_OUT UPZ DNZ    pfd

* logic synchronisers
Xsyncu UPZ 0 0 VDD VDD UPZ_SYNC    sky130_fd_sc_hd__buf_1
Xsyncd DNZ 0 0 VDD VDD DNZ_SYNC    sky130_fd_sc_hd__buf_1
Cupz   UPZ 0 5f
Cdnz   DNZ 0 5f

Ib     IB_FLL 0 10u
Xpump  VDD 0 IB_FLL UPZ DNZ EN VCTRL    dzpump
Cctrl  VCTRL  0 24p
.ic v(vctrl)=0.97

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Settings and result vectors
* -----------------------------------------------------------------------------
* Widths are the area of UPZ or DNZ over VDD. A pulse wider than 20 ps by this
* measure counts as leaving the zone. The coarse grid reaches 600 ps either
* way because the replica's input edge adds to the zone.
let r_cctrl   = 24e-12
let r_wmin    = 20
let r_tref    = 1.6e-9
let r_ncoarse = 25
let r_centre  = 12
let r_step    = 50
let r_nfine   = 11
let r_fstep   = 5
let r_skew    = vector(r_ncoarse)*r_step - r_centre*r_step
let r_wup     = vector(r_ncoarse)*0
let r_wdn     = vector(r_ncoarse)*0
let r_fskew   = vector(r_nfine)*0
let r_fwidth  = vector(r_nfine)*0
let r_qskew   = vector(5)*0
let r_charge  = vector(5)*0
let r_vdd     = 0
let r_vmid    = 0
let r_lo20    = 0
let r_hi80    = 0
let r_tdiv    = 0
let r_k       = 0
let r_j       = 0
let r_found   = 0
let r_lo      = 0
let r_hi      = 0
let r_dzup    = 0
let r_dzdn    = 0
let r_stageup = 0
let r_stagedn = 0
let r_risein  = 0
let r_ring    = 0

alter cctrl = $&r_cctrl

op
let const.r_vdd  = v(vdd)
let const.r_vmid = v(vdd)/2
let const.r_lo20 = 0.2*v(vdd)
let const.r_hi80 = 0.8*v(vdd)
destroy $curplot

* -----------------------------------------------------------------------------
* Coarse skew sweep
* -----------------------------------------------------------------------------
while r_k < r_ncoarse
  let const.r_tdiv = r_tref + r_skew[r_k]*1e-12
  alter @vdiv[pulse] = [ 0 $&r_vdd $&r_tdiv 50p 50p 9.95n 20n ]
  tran 10p 3.2n
  meas tran r_aup integ v(upz) from=0.5n to=3.2n
  meas tran r_adn integ v(dnz) from=0.5n to=3.2n
  let const.r_wup[r_k] = 1e12*r_aup/r_vdd
  let const.r_wdn[r_k] = 1e12*r_adn/r_vdd
  if r_k = 0
    meas tran r_ta when v(ring)=$&r_vmid rise=2
    meas tran r_tb when v(ring)=$&r_vmid rise=3
    let const.r_ring = 1e-9/(r_tb - r_ta)
    meas tran r_tin  when v(dzd_in)=$&r_vmid rise=1
    meas tran r_tout when v(dzd_out)=$&r_vmid fall=1
    let const.r_stagedn = 1e12*(r_tout - r_tin)
  end
  if r_k = r_ncoarse - 1
    meas tran r_tin  when v(dzu_in)=$&r_vmid rise=1
    meas tran r_tout when v(dzu_out)=$&r_vmid fall=1
    let const.r_stageup = 1e12*(r_tout - r_tin)
    meas tran r_t20 when v(dzu_in)=$&r_lo20 rise=1
    meas tran r_t80 when v(dzu_in)=$&r_hi80 rise=1
    let const.r_risein = 1e12*(r_t80 - r_t20)
  end
  destroy $curplot
  let const.r_k = r_k + 1
end

echo "ring_ghz = $&r_ring"
echo "stage_ps = $&r_stageup"
echo "stage_dn_ps = $&r_stagedn"
echo "stage_in_rise_ps = $&r_risein"

* -----------------------------------------------------------------------------
* Zone edge, REFD leading
* -----------------------------------------------------------------------------
* The first coarse point past the edge brackets it with the one before, and a
* 5 ps sweep across that bracket is interpolated at the 20 ps width.
let const.r_found = 0
let const.r_k = r_centre + 1
while r_k < r_ncoarse
  if r_found = 0
    if r_wup[r_k] > r_wmin
      let const.r_found = r_k
    end
  end
  let const.r_k = r_k + 1
end
if r_found = 0
  echo "error: no UPZ pulse wider than 20 ps up to 600 ps of lead"
else
  let const.r_lo = r_skew[r_found - 1]
  let const.r_j = 0
  while r_j < r_nfine
    let const.r_fskew[r_j] = r_lo + r_fstep*r_j
    let const.r_tdiv = r_tref + r_fskew[r_j]*1e-12
    alter @vdiv[pulse] = [ 0 $&r_vdd $&r_tdiv 50p 50p 9.95n 20n ]
    tran 10p 3.2n
    meas tran r_aup integ v(upz) from=0.5n to=3.2n
    let const.r_fwidth[r_j] = 1e12*r_aup/r_vdd
    destroy $curplot
    let const.r_j = r_j + 1
  end
  let const.r_j = 1
  let const.r_hi = 0
  while r_j < r_nfine
    if r_hi = 0
      if r_fwidth[r_j] > r_wmin
        let const.r_hi = r_j
      end
    end
    let const.r_j = r_j + 1
  end
  if r_hi = 0
    let const.r_dzup = r_fskew[r_nfine - 1]
  else
    let r_a = r_fskew[r_hi - 1]
    let r_b = r_fskew[r_hi]
    let r_wa = r_fwidth[r_hi - 1]
    let r_wb = r_fwidth[r_hi]
    let const.r_dzup = r_a + (r_wmin - r_wa)*(r_b - r_a)/(r_wb - r_wa)
  end
  echo "dz_up_ps = $&r_dzup"
end

* -----------------------------------------------------------------------------
* Zone edge, DIV leading
* -----------------------------------------------------------------------------
let const.r_found = -1
let const.r_k = r_centre - 1
while r_k >= 0
  if r_found < 0
    if r_wdn[r_k] > r_wmin
      let const.r_found = r_k
    end
  end
  let const.r_k = r_k - 1
end
if r_found < 0
  echo "error: no DNZ pulse wider than 20 ps up to 600 ps of lag"
else
  let const.r_lo = -r_skew[r_found + 1]
  let const.r_j = 0
  while r_j < r_nfine
    let const.r_fskew[r_j] = r_lo + r_fstep*r_j
    let const.r_tdiv = r_tref - r_fskew[r_j]*1e-12
    alter @vdiv[pulse] = [ 0 $&r_vdd $&r_tdiv 50p 50p 9.95n 20n ]
    tran 10p 3.2n
    meas tran r_adn integ v(dnz) from=0.5n to=3.2n
    let const.r_fwidth[r_j] = 1e12*r_adn/r_vdd
    destroy $curplot
    let const.r_j = r_j + 1
  end
  let const.r_j = 1
  let const.r_hi = 0
  while r_j < r_nfine
    if r_hi = 0
      if r_fwidth[r_j] > r_wmin
        let const.r_hi = r_j
      end
    end
    let const.r_j = r_j + 1
  end
  if r_hi = 0
    let const.r_dzdn = r_fskew[r_nfine - 1]
  else
    let r_a = r_fskew[r_hi - 1]
    let r_b = r_fskew[r_hi]
    let r_wa = r_fwidth[r_hi - 1]
    let r_wb = r_fwidth[r_hi]
    let const.r_dzdn = r_a + (r_wmin - r_wa)*(r_b - r_a)/(r_wb - r_wa)
  end
  echo "dz_dn_ps = $&r_dzdn"
end

if r_dzup > 0
  if r_dzdn > 0
    let r_print = (r_dzup - r_dzdn)/2
    echo "dz_centre_ps = $&r_print"
  end
end

* -----------------------------------------------------------------------------
* Charge per cycle
* -----------------------------------------------------------------------------
* Each run stops 11 ns after the edges, when the pump's source nodes have
* given up nearly all of their charge. The charge over that window stands for
* the charge of the 20 ns cycle. The 450 ps points lie just outside the zone.
let const.r_qskew[0] = -450
let const.r_qskew[1] = -300
let const.r_qskew[3] = 300
let const.r_qskew[4] = 450
let const.r_k = 0
while r_k < 5
  let const.r_tdiv = r_tref + r_qskew[r_k]*1e-12
  alter @vdiv[pulse] = [ 0 $&r_vdd $&r_tdiv 50p 50p 9.95n 20n ]
  tran 10p 12.7n
  meas tran r_v0 find v(vctrl) at=0.5n
  meas tran r_v1 find v(vctrl) at=12.6n
  let const.r_charge[r_k] = r_cctrl*(r_v1 - r_v0)
  destroy $curplot
  let const.r_k = r_k + 1
end

let r_print = 1e15*r_charge[3]
echo "q_p300_fc = $&r_print"
let r_print = 1e15*r_charge[1]
echo "q_m300_fc = $&r_print"
let r_print = 1e15*r_charge[2]
echo "q_zero_fc = $&r_print"
let r_print = 1e15*r_charge[4]
echo "q_p450_fc = $&r_print"
let r_print = 1e15*r_charge[0]
echo "q_m450_fc = $&r_print"

* coarse widths
let const.r_k = 0
while r_k < r_ncoarse
  let r_now = r_skew[r_k]
  let r_up = r_wup[r_k]
  let r_dn = r_wdn[r_k]
  echo "skew_ps $&r_now upz_ps $&r_up dnz_ps $&r_dn"
  let const.r_k = r_k + 1
end
.endc

.end
