* bias bench: output currents, off leakage, start-up and gm*R
* =============================================================================
* bias.sp    Beta multiplier outputs into consumer PMOS diodes
* =============================================================================
.option num_threads=1
.options method=trap

* -----------------------------------------------------------------------------
* Supplies and enable
* -----------------------------------------------------------------------------
Vdd    VDD    0   {vdd}
Ven    ENSRC  0   PWL(0 0 2u 0 2.001u {vdd})
Ren    ENSRC  EN  1k

* -----------------------------------------------------------------------------
* Enable step with VDD up, consumer diodes W=2 L=1
* -----------------------------------------------------------------------------
Xbias  VDD 0 EN IB_SSPD IB_FLL IB_BANK bias
XLS    DS DS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLF    DF DF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLB    DB DB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vms    DS IB_SSPD 0
Vmf    DF IB_FLL  0
Vmb    DB IB_BANK 0

* -----------------------------------------------------------------------------
* Slow VDD ramp, 100 us, enable tied to the rising supply
* -----------------------------------------------------------------------------
Vramp  VDDR   0   PWL(0 0 100u {vdd})
Renr   VDDR   ENR 1k
Xramp  VDDR 0 ENR RS RF RB bias
XRLS   DRS DRS VDDR VDDR sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRLF   DRF DRF VDDR VDDR sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRLB   DRB DRB VDDR VDDR sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmrs   DRS RS 0
Vmrf   DRF RF 0
Vmrb   DRB RB 0

* -----------------------------------------------------------------------------
* Output resistance, IB_SSPD held by a source
* -----------------------------------------------------------------------------
Xhold  VDD 0 VDD HS HF HB bias
Vhs    HS 0 {vdd-0.6}
XHLF   DHF DHF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHLB   DHB DHB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmhf   DHF HF 0
Vmhb   DHB HB 0

* -----------------------------------------------------------------------------
* gm*R probe: unit NMOS and a copy of the bias resistor
* -----------------------------------------------------------------------------
Vgm    VGM  0   {vdd}
Igm    VGM  GM  10u
XGM    GM GM 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vr     RTOP 0   1
XR1    RTOP RMID 0 sky130_fd_pr__res_high_po w=1.41 l=19.06
XR2    RMID 0    0 sky130_fd_pr__res_high_po w=1.41 l=19.06
XR3    RMID 0    0 sky130_fd_pr__res_high_po w=1.41 l=19.06

.control
set num_threads=1

* enable low: off currents and the resistor
op
let offs = abs(i(vms))
let offf = abs(i(vmf))
let offb = abs(i(vmb))
let worst = offs
if offf > worst
  let worst = offf
end
if offb > worst
  let worst = offb
end
let off_na = worst*1e9
set ib_off_na = "$&off_na"
let rk = -1/i(vr)
set rkit = "$&rk"

* output resistance, node 0.6 V and 1.1 V below VDD
let near = -i(vhs)
set hold_near = "$&near"
let vfar = v(vdd)-1.1
alter vhs dc = $&vfar
op
let span = 100*abs($hold_near + i(vhs))/$hold_near
set ib_span_pct = "$&span"

* enable step and supply ramp
tran 5n 130u
let en_mid = 0.5*v(vdd)[0]
meas tran ten   when v(en)=en_mid rise=1
meas tran isspd avg i(vms)  from=18u to=20u
meas tran ifll  avg i(vmf)  from=18u to=20u
meas tran ibank avg i(vmb)  from=18u to=20u
meas tran irs   avg i(vmrs) from=125u to=130u
meas tran irf   avg i(vmrf) from=125u to=130u
meas tran irb   avg i(vmrb) from=125u to=130u
let ts90 = 0.9*isspd
let tf90 = 0.9*ifll
let tb90 = 0.9*ibank
meas tran ts when i(vms)=ts90 rise=1
meas tran tf when i(vmf)=tf90 rise=1
meas tran tb when i(vmb)=tb90 rise=1
let tlast = ts
if tf > tlast
  let tlast = tf
end
if tb > tlast
  let tlast = tb
end
let startup = (tlast-ten)*1e6
let ramp_ib = irs
if irf < ramp_ib
  let ramp_ib = irf
end
if irb < ramp_ib
  let ramp_ib = irb
end
let ramp_ua = ramp_ib*1e6
let sspd_ua = isspd*1e6
let fll_ua  = ifll*1e6
let bank_ua = ibank*1e6
let ilow  = 0.995*isspd
let ihigh = 1.005*isspd
set startup_us = "$&startup"
set ramp_ib_ua = "$&ramp_ua"
set ib_sspd_ua = "$&sspd_ua"
set ib_fll_ua  = "$&fll_ua"
set ib_bank_ua = "$&bank_ua"
set ilow       = "$&ilow"
set ihigh      = "$&ihigh"

* gm of the unit NMOS at the IB_SSPD current, by a 1% step
alter igm dc = $ilow
op
set vlow = "$&v(gm)"
alter igm dc = $ihigh
op
let gm = ($ihigh - $ilow)/(v(gm) - $vlow)
let gmr = gm * $rkit
let gm_uas = gm*1e6
let r_kohm = $rkit / 1e3

echo "ib_sspd_ua = $ib_sspd_ua"
echo "ib_fll_ua = $ib_fll_ua"
echo "ib_bank_ua = $ib_bank_ua"
echo "ib_off_na = $ib_off_na"
echo "startup_us = $startup_us"
echo "gm_r = $&gmr"
echo "gm_uas = $&gm_uas"
echo "r_kohm = $&r_kohm"
echo "ib_span_pct = $ib_span_pct"
echo "ramp_ib_ua = $ramp_ib_ua"
.endc
.end
