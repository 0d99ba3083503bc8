* =============================================================================
* pfd.sp    Dead-zone detector and pump against REFD-to-DIV skew
* =============================================================================
.option num_threads=1
.options method=trap

* -----------------------------------------------------------------------------
* Stand-in for one replica ring stage
* -----------------------------------------------------------------------------
* The stage's falling output opens the zone. Its load is set so that this edge
* takes about 167 ps at tt, as one stage of the ring at 1 GHz does.
.subckt replica_stage VDD VSS IN OUT
Xp    OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.3 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xn    OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cload OUT VSS 19f
.ends replica_stage

* -----------------------------------------------------------------------------
* Supply, clocks and enable
* -----------------------------------------------------------------------------
* Skew is REFD's lead over DIV. The control section moves the DIV edge.
Vdd   VDD    0 {vdd}
Vref  REFSRC 0 PULSE(0 {vdd} 1.5n 50p 50p 9.95n 20n)
Vdiv  DIVSRC 0 PULSE(0 {vdd} 1.5n 50p 50p 9.95n 20n)
Ven   ENSRC  0 PWL(0 0 0.3n 0 0.35n {vdd})
Rref  REFSRC REFD 1k
Rdiv  DIVSRC DIV  1k
Ren   ENSRC  EN   1k

* -----------------------------------------------------------------------------
* Detector, pump and loads
* -----------------------------------------------------------------------------
Xpfd   VDD 0 REFD DIV EN DZU_IN DZU_OUT DZD_IN DZD_OUT UPZ DNZ pfd
Xdzu   VDD 0 DZU_IN DZU_OUT replica_stage
Xdzd   VDD 0 DZD_IN DZD_OUT replica_stage

* logic synchronisers
Xsyncu UPZ 0 0 VDD VDD UPZ_SYNC sky130_fd_sc_hd__buf_1
Xsyncd DNZ 0 0 VDD VDD DNZ_SYNC sky130_fd_sc_hd__buf_1
Cupz   UPZ 0 5f
Cdnz   DNZ 0 5f

Ib     IB_FLL 0 10u
Xpump  VDD 0 IB_FLL UPZ DNZ EN VCTRL dzpump
Cctrl  VCTRL 0 24p
.ic v(vctrl)=0.9

* -----------------------------------------------------------------------------
* Pump with forced inputs, for its DC figures
* -----------------------------------------------------------------------------
Ibf    IBF    0 10u
Vupf   UPFSRC 0 0
Vdnf   DNFSRC 0 0
Venf   ENFSRC 0 0
Rupf   UPFSRC UPF 1k
Rdnf   DNFSRC DNF 1k
Renf   ENFSRC ENF 1k
Vcf    VCF    0 0.9
Xforce VDD 0 IBF UPF DNF ENF VCF dzpump

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Settings and result vectors
* -----------------------------------------------------------------------------
* Widths are the area of UPZ or DNZ over VDD. A pulse wider than 20 ps by this
* measure counts as leaving the zone.
let r_cctrl   = 24e-12
let r_wmin    = 20
let r_ncoarse = 41
let r_nfine   = 11
let r_skew    = vector(r_ncoarse)*20 - 400
let r_wup     = vector(r_ncoarse)*0
let r_wdn     = vector(r_ncoarse)*0
let r_charge  = vector(r_ncoarse)*0
let r_fskew   = vector(r_nfine)*0
let r_fwidth  = vector(r_nfine)*0
let r_vdd     = 0
let r_vmid    = 0
let r_tdiv    = 0
let r_k       = 0
let r_j       = 0
let r_now     = 0
let r_abs     = 0
let r_found   = 0
let r_lo      = 0
let r_hi      = 0
let r_dzup    = 0
let r_dzdn    = 0
let r_stageup = 0
let r_stagedn = 0
let r_reset   = 0
let r_value   = 0
let r_iup     = 0
let r_idn     = 0

alter cctrl = $&r_cctrl

* -----------------------------------------------------------------------------
* Pump DC figures
* -----------------------------------------------------------------------------
op
let const.r_vdd  = v(vdd)
let const.r_vmid = v(vdd)/2
destroy $curplot

alter venf dc = $&r_vdd
alter vupf dc = $&r_vdd
dc vcf 0.5 1.3 0.05
let const.r_iup = i(vcf)[8]
let r_dev = abs(i(vcf)/i(vcf)[8] - 1)*100
let const.r_value = vecmax(r_dev)
destroy $curplot

alter vupf dc = 0
alter vdnf dc = $&r_vdd
dc vcf 0.5 1.3 0.05
let const.r_idn = -i(vcf)[8]
let r_dev = abs(i(vcf)/i(vcf)[8] - 1)*100
let r_print = vecmax(r_dev)
if r_print > r_value
  let const.r_value = r_print
end
destroy $curplot

let r_print = 1e6*r_iup
if r_idn < r_iup
  let r_print = 1e6*r_idn
end
echo "i_fll_ua = $&r_print"
let r_print = 1e6*r_iup
echo "i_up_ua = $&r_print"
let r_print = 1e6*r_idn
echo "i_dn_ua = $&r_print"
let r_print = 200*abs(r_iup - r_idn)/(r_iup + r_idn)
echo "i_fll_mismatch_pct = $&r_print"
echo "i_fll_compliance_pct = $&r_value"

alter vdnf dc = 0
dc vcf 0.5 1.3 0.05
let r_print = 1e9*abs(i(vcf)[8])
echo "leak_na = $&r_print"
let r_print = 1e9*vecmax(abs(i(vcf)))
echo "leak_max_na = $&r_print"
destroy $curplot

alter venf dc = 0
alter vupf dc = $&r_vdd
alter vdnf dc = $&r_vdd
dc vcf 0.5 1.3 0.05
let r_print = 1e9*vecmax(abs(i(vcf)))
echo "off_max_na = $&r_print"
destroy $curplot

* -----------------------------------------------------------------------------
* Coarse skew sweep
* -----------------------------------------------------------------------------
* Each run stops 11 ns after the edges, when the pump's source nodes have
* given up nearly all of their charge. The charge over that window stands for
* the charge of the 20 ns cycle.
while r_k < r_ncoarse
  let const.r_tdiv = 1.5e-9 + r_skew[r_k]*1e-12
  alter @vdiv[pulse] = [ 0 $&r_vdd $&r_tdiv 50p 50p 9.95n 20n ]
  tran 20p 12.6n
  meas tran r_aup integ v(upz) from=0.5n to=12.5n
  meas tran r_adn integ v(dnz) from=0.5n to=12.5n
  meas tran r_v0 find v(vctrl) at=0.5n
  meas tran r_v1 find v(vctrl) at=12.5n
  let const.r_wup[r_k]    = 1e12*r_aup/r_vdd
  let const.r_wdn[r_k]    = 1e12*r_adn/r_vdd
  let const.r_charge[r_k] = r_cctrl*(r_v1 - r_v0)
  let const.r_now = r_skew[r_k]
  if r_now = 0
    meas tran r_aupff integ v(xpfd.up) from=0.5n to=12.5n
    let const.r_reset = 1e12*r_aupff/r_vdd
  end
  if r_now = 400
    meas tran r_tin  when v(dzu_in)=$&r_vmid rise=1
    meas tran r_tout when v(dzu_out)=$&r_vmid fall=1
    let const.r_stageup = 1e12*(r_tout - r_tin)
  end
  if r_now = -400
    meas tran r_tin  when v(dzd_in)=$&r_vmid rise=1
    meas tran r_tout when v(dzd_out)=$&r_vmid fall=1
    let const.r_stagedn = 1e12*(r_tout - r_tin)
  end
  destroy $curplot
  let const.r_k = r_k + 1
end

echo "stage_up_ps = $&r_stageup"
echo "stage_dn_ps = $&r_stagedn"
echo "up_reset_ps = $&r_reset"

* -----------------------------------------------------------------------------
* Zone edge, REFD leading
* -----------------------------------------------------------------------------
* The first coarse point past the edge brackets it with the one before, and a
* 2 ps sweep across that bracket is interpolated at the 20 ps width.
let const.r_found = 0
let const.r_k = 21
while r_k < r_ncoarse
  if r_found = 0
    if r_wup[r_k] > r_wmin
      let const.r_found = r_k
    end
  end
  let const.r_k = r_k + 1
end
if r_found = 0
  echo "error: no UPZ pulse wider than 20 ps up to 400 ps of lead"
else
  let const.r_lo = r_skew[r_found - 1]
  let const.r_j = 0
  while r_j < r_nfine
    let const.r_fskew[r_j] = r_lo + 2*r_j
    let const.r_tdiv = 1.5e-9 + r_fskew[r_j]*1e-12
    alter @vdiv[pulse] = [ 0 $&r_vdd $&r_tdiv 50p 50p 9.95n 20n ]
    tran 5p 3.5n
    meas tran r_aup integ v(upz) from=0.5n to=3.5n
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
let const.r_k = 19
while r_k >= 0
  if r_found < 0
    if r_wdn[r_k] > r_wmin
      let const.r_found = r_k
    end
  end
  let const.r_k = r_k - 1
end
if r_found < 0
  echo "error: no DNZ pulse wider than 20 ps up to 400 ps of lag"
else
  let const.r_lo = -r_skew[r_found + 1]
  let const.r_j = 0
  while r_j < r_nfine
    let const.r_fskew[r_j] = r_lo + 2*r_j
    let const.r_tdiv = 1.5e-9 - r_fskew[r_j]*1e-12
    alter @vdiv[pulse] = [ 0 $&r_vdd $&r_tdiv 50p 50p 9.95n 20n ]
    tran 5p 3.5n
    meas tran r_adn integ v(dnz) from=0.5n to=3.5n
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
* Charge and average current against skew
* -----------------------------------------------------------------------------
let r_print = 1e15*r_charge[35]
echo "q_p300_fc = $&r_print"
let r_print = 1e15*r_charge[5]
echo "q_m300_fc = $&r_print"
let r_print = 1e15*r_charge[20]
echo "q_zero_fc = $&r_print"

let const.r_k = 0
while r_k < r_ncoarse
  let const.r_now = r_skew[r_k]
  let r_print = 1e6*r_charge[r_k]/20e-9
  if r_now < 0
    let const.r_abs = -r_now
    echo "i_avg_ua_m$&r_abs = $&r_print"
  else
    echo "i_avg_ua_p$&r_now = $&r_print"
  end
  let const.r_k = r_k + 1
end
rusage totcputime
.endc

.end
