* leakage bench: idle presets and helper pump onto VCTRL
* =============================================================================
* leakage.sp    Idle leakage onto VCTRL and VC1 at three control levels
* =============================================================================
.option num_threads=1
.options method=trap

* -----------------------------------------------------------------------------
* Supply and logic levels
* -----------------------------------------------------------------------------
Vdd   VDD  0 {vdd}
Vhi   HI   0 {vdd}
Rben  HI   BEN  1k
Rfen  HI   FEN  1k
Rlo   0    LO   1k

* -----------------------------------------------------------------------------
* Helper pump, armed and idle, on its own bias
* -----------------------------------------------------------------------------
* The other bias outputs sink from VDD as the pump's and bank's diodes would.
Xbias  VDD 0 BEN IB_SSPD IB_FLL IB_BANK bias
Vssp   VDD IB_SSPD 0
Vbnk   VDD IB_BANK 0
Xfll   VDD 0 IB_FLL LO LO FEN PCTRL dzpump
Vpump  PCTRL 0 {0.5*vdd}

* pump disabled
Xbias2 VDD 0 BEN IB_SSPD2 IB_FLL2 IB_BANK2 bias
Vssp2  VDD IB_SSPD2 0
Vbnk2  VDD IB_BANK2 0
Xoff   VDD 0 IB_FLL2 LO LO LO OCTRL dzpump
Voff   OCTRL 0 {0.5*vdd}

* -----------------------------------------------------------------------------
* Window monitor with presets idle and the clock stopped
* -----------------------------------------------------------------------------
Xmon   VDD 0 LO MCTRL MC1 LO LO LO LO VHI VLO vcmon
Vmon   MCTRL 0 {0.5*vdd}
Vmon1  MC1   0 {0.5*vdd}

.control
set num_threads=1

* Currents are signed, positive into VCTRL or VC1. The net figure is what the
* loop must cancel: the armed pump and the monitor on both filter nodes.
let r_vdd   = 0
let r_level = 0
let r_worst = 0
op
let const.r_vdd = v(vdd)
destroy $curplot

foreach tag 30 50 70
  let const.r_level = $tag/100*r_vdd
  alter vpump dc = $&r_level
  alter voff  dc = $&r_level
  alter vmon  dc = $&r_level
  alter vmon1 dc = $&r_level
  op
  let r_pump  = 1e9*i(vpump)
  let r_off   = 1e9*i(voff)
  let r_ctrl  = 1e9*i(vmon)
  let r_c1    = 1e9*i(vmon1)
  let r_net   = r_pump + r_ctrl + r_c1
  echo "leak_vctrl_na = $&r_net"
  echo "leak_p{$tag}_net_na = $&r_net"
  echo "leak_p{$tag}_dzpump_na = $&r_pump"
  echo "leak_p{$tag}_dzpump_off_na = $&r_off"
  echo "leak_p{$tag}_vcmon_vctrl_na = $&r_ctrl"
  echo "leak_p{$tag}_vcmon_vc1_na = $&r_c1"
  if abs(r_net) > r_worst
    let const.r_worst = abs(r_net)
  end
  destroy $curplot
end
echo "leak_vctrl_worst_na = $&r_worst"

.endc
.end
