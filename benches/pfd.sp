* pfd bench: helper pump currents from the bias block
* =============================================================================
* pfd.sp    Helper pump up and down currents over the control window
* =============================================================================
.option num_threads=1
.options method=trap

* -----------------------------------------------------------------------------
* Helper current rule
* -----------------------------------------------------------------------------
* I_FLL*(capture - outer)/T_ref must reach three times the SSPD pump's largest
* average current. The SSPD figure is an estimate until the pump bench
* measures it at the highest trim.
.param sspd_max_ua = 1.0
.param capture_ps  = 409
.param outer_ps    = 232
.param tref_ns     = 20
.csparam sspd_max_ua = {sspd_max_ua}
.csparam rule_share  = {(capture_ps - outer_ps)*1e-3/tref_ns}

* -----------------------------------------------------------------------------
* Supply, bias and logic levels
* -----------------------------------------------------------------------------
Vdd   VDD  0 {vdd}
Vben  BSRC 0 {vdd}
Rben  BSRC BEN 1k
Xbias VDD 0 BEN IB_SSPD IB_FLL IB_BANK bias
Vssp  VDD IB_SSPD 0
Vbnk  VDD IB_BANK 0

* Pump held in one state by its logic inputs, output on a swept source
Vup   USRC 0 0
Vdn   DSRC 0 0
Ven   ESRC 0 {vdd}
Rup   USRC UPZ 1k
Rdn   DSRC DNZ 1k
Ren   ESRC EN  1k
Xpump VDD 0 IB_FLL UPZ DNZ EN VCTRL dzpump
Vout  VCTRL 0 {0.5*vdd}

.control
set num_threads=1

let r_vdd  = 0
let r_iup  = 0
let r_idn  = 0
let r_upmin = 0
let r_dnmin = 0
let r_dev  = 0
op
let const.r_vdd = v(vdd)
let r_ref = 1e6*i(vssp)
echo "ib_sspd_ua = $&r_ref"
destroy $curplot

* Currents at 0.3, 0.5 and 0.7 VDD; compliance is the largest departure from
* the mid-rail value over that window, in either direction.
let r_lo = 0.3*r_vdd
let r_hi = 0.7*r_vdd
let r_st = 0.05*r_vdd

alter vup dc = $&r_vdd
dc vout $&r_lo $&r_hi $&r_st
let r_i = i(vout)
let const.r_iup   = r_i[4]
let const.r_upmin = vecmin(r_i)
let r_d = abs(r_i/r_i[4] - 1)*100
let const.r_dev = vecmax(r_d)
destroy $curplot

alter vup dc = 0
alter vdn dc = $&r_vdd
dc vout $&r_lo $&r_hi $&r_st
let r_i = -i(vout)
let const.r_idn   = r_i[4]
let const.r_dnmin = vecmin(r_i)
let r_d = abs(r_i/r_i[4] - 1)*100
if vecmax(r_d) > r_dev
  let const.r_dev = vecmax(r_d)
end
destroy $curplot

let r_print = 1e6*r_iup
echo "i_up_ua = $&r_print"
let r_print = 1e6*r_idn
echo "i_dn_ua = $&r_print"
let r_print = 200*(r_iup - r_idn)/(r_iup + r_idn)
echo "i_fll_mismatch_pct = $&r_print"
echo "i_fll_compliance_pct = $&r_dev"

* Rule on the weaker direction at its worst point of the window
let r_fll = r_upmin
if r_dnmin < r_fll
  let r_fll = r_dnmin
end
let r_print = 1e6*r_fll
echo "i_fll_ua = $&r_print"
let r_need = 3*sspd_max_ua/rule_share
echo "i_fll_needed_ua = $&r_need"
let r_print = 1e6*r_fll/r_need
echo "fll_rule_ratio = $&r_print"

* Both inputs high: the two directions should cancel
alter vup dc = $&r_vdd
dc vout $&r_lo $&r_hi $&r_st
let r_i = 1e6*i(vout)
let r_print = r_i[4]
echo "i_both_ua = $&r_print"
destroy $curplot

.endc
.end
