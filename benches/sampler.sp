* sampler bench: hold-node time constant and hold capacitance
* =============================================================================
* sampler.sp    Hold tracking of a 100 mV input step in mid-aperture
* =============================================================================
.option num_threads=1
.options method=trap

* -----------------------------------------------------------------------------
* Supply, bias and threshold
* -----------------------------------------------------------------------------
Vdd    VDD    0 {vdd}
Vhigh  HIGHS  0 {vdd}
Rhigh  HIGHS  HIGH 1k
Rlow   LOW    0 1k
Vlock  VCP    0 {0.5*vdd}
Xbias  VDD 0 HIGH IB_SSPD VDD VDD bias
Xref   VDD 0 LOW REFS VREF refbuf

* -----------------------------------------------------------------------------
* Input step through the ring stage's output resistance
* -----------------------------------------------------------------------------
* 2.7 kOhm is the largest small-signal output resistance of a ring stage at
* its switching point over the three corners (ss_125c_1v71, band 7, VCTRL
* 0.9 V). The input sits at VREF and steps up by 100 mV, then down again.
Bin    INS    0 V = v(VREF) + 0.1*min(1, max(0, (time-1.3n)/20p)) - 0.1*min(1, max(0, (time-3.3n)/20p))
Rout   INS    RING 2.7k

* -----------------------------------------------------------------------------
* Aperture, 600 ps around each step, from the pulser's gate drivers
* -----------------------------------------------------------------------------
Vap    APS    0 PULSE({vdd} 0 1.0n 30p 30p 600p 2n)
* The drivers are the kit's inv_4 and inv_1 written out as devices, because
* the sampler's own configuration supplies no standard cells.
.subckt gate_inverter A Y VDD VSS k=1
XN     Y      A      VSS    VSS sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 m={k}
XP     Y      A      VDD    VDD sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 m={k}
.ends gate_inverter
Rap    APS    APB 100
XS1    APB    SMP    VDD 0 gate_inverter k=4
XS2    APB    APB2   VDD 0 gate_inverter k=1
XS3    APB2   SMPB   VDD 0 gate_inverter k=4

* -----------------------------------------------------------------------------
* Sampler with the pump as its load
* -----------------------------------------------------------------------------
Xsamp  VDD 0 RING SMP SMPB VREF TAIL DP DN IB_SSPD sampler
Xpump  VDD 0 IB_SSPD TAIL DP DN LOW HIGH HIGH LOW LOW HIGH HIGH HIGH LOW VCP pump

* -----------------------------------------------------------------------------
* Copy with its hold node driven, for the hold capacitance
* -----------------------------------------------------------------------------
* The copy's switch stays open, so the probe sees the pair's gate, the
* switch's drain, the dummy and the wire load at the sampled level. A second
* probe reads what the follower puts on RING.
Blevel LEVEL  0 V = v(xcopy.reff)
Vprobe PROBE  LEVEL DC 0 AC 1
Vhold  xcopy.hold PROBE 0
Bvref  RLEVEL 0 V = v(VREF)
Vrprob CRING  RLEVEL DC 0 AC 1
Xcbias VDD 0 HIGH CB_SSPD VDD VDD bias
Xcopy  VDD 0 CRING LOW HIGH VREF CTAIL CDP CDN CB_SSPD sampler
Xcpump VDD 0 CB_SSPD CTAIL CDP CDN LOW HIGH HIGH LOW LOW HIGH HIGH HIGH LOW VCP pump

.control
set num_threads=1

* hold capacitance at the sampled level
ac lin 1 100meg 100meg
let hold_cap = imag(i(vprobe))/(2*pi*100e6)*(-1e15)
echo "hold_ff = $&hold_cap"
let ring_cap = imag(i(vrprob))/(2*pi*100e6)*(-1e15)
echo "ring_in_ff = $&ring_cap"

* step response, up then down
tran 2p 4.2n
meas tran up_v0 find v(xsamp.hold) at=1.28n
meas tran up_v1 find v(xsamp.hold) at=1.58n
meas tran dn_v0 find v(xsamp.hold) at=3.28n
meas tran dn_v1 find v(xsamp.hold) at=3.58n
let up_10 = up_v0 + 0.1*(up_v1 - up_v0)
let up_90 = up_v0 + 0.9*(up_v1 - up_v0)
let dn_10 = dn_v0 + 0.1*(dn_v1 - dn_v0)
let dn_90 = dn_v0 + 0.9*(dn_v1 - dn_v0)
meas tran up_t10 when v(xsamp.hold)=up_10 rise=1 from=1.28n
meas tran up_t90 when v(xsamp.hold)=up_90 rise=1 from=1.28n
meas tran dn_t10 when v(xsamp.hold)=dn_10 fall=1 from=3.28n
meas tran dn_t90 when v(xsamp.hold)=dn_90 fall=1 from=3.28n
let tau_up = (up_t90 - up_t10)/ln(9)*1e12
let tau_dn = (dn_t90 - dn_t10)/ln(9)*1e12
let step_mv = (up_v1 - up_v0)*1e3
echo "tau_ps = $&tau_up"
echo "tau_ps = $&tau_dn"
echo "hold_step_mv = $&step_mv"

.endc
.end
