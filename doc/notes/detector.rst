=================================
Sub-sampling detector, third cut
=================================

1. Design
=========

The detector samples the ring's rising edge at each reference edge and turns
the sampled voltage into a pulse of current on VCTRL. RING drives only the
gate of a native source follower, whose output is sampled onto the hold node
by an LVT switch for the aperture. A matched follower, switch and hold copy
VREF onto the other input of a PMOS LVT pair. The pair works into a folded
pump whose output units are steered onto VCTRL for the pump pulse and into a
dump node held at VCTRL otherwise.

The native follower (``nfet_03v3_nvt``) leaves HOLD within 0.1 V of the
ring's own level from -40 to 125 C, near 0.8 V in lock, so its sink and the
pair keep their range at 1.71 V and -40 C. It does not invert, so the stable
lock stays on the ring's rising edge, and its gain of about 0.8 over the
aperture scales the sampled slope, which the detector gain carries. With the
hold near 0.8 V the switch has little overdrive at ss and 125 C, so the
switch is 4 um wide and the hold carries no MIM.

The pair's tail comes from a PMOS constant-gm core in the pump. The core's
unit device is a copy of a pair device with its well on its source, its
resistor is seven segments of the filter's high_po, and the tail is twice
the core current. At balance each pair device runs at the unit's density,
so its gm follows 1/R of the filter's poly (section 5.16).

The block's parts are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Part
     - Design
   * - Followers
     - native NMOS 10/0.5 at 200 uA on RING and 2/0.5 at 40 uA on VREF,
       sinks mirrored from IB_SSPD
   * - Switches and holds
     - LVT NMOS 4/0.15 with a half-size dummy on SMPB; the hold is the pair
       gate, switch, dummy and 2 fF of wire on each side
   * - Pair
     - PMOS LVT 2/0.35, wells on TAIL, tail twice the core current through
       an enable switch
   * - Tail core
     - PMOS LVT beta multiplier, K = 4, 32.7 kOhm of high_po, start-up
       from a weak pull-up sensed by the core's NMOS diode
   * - Folding
     - 20 uA sinks on DP and DN, LVT cascodes at about 0.2 V
   * - Output units
     - 63 equal units in binary groups (TRIM0 to TRIM5), each 1/40 of a
       folded branch, cascoded to the diodes' level; a group left out is
       steered into DUMP
   * - Steering
     - CMOS switches to VCTRL during PMP and to DUMP otherwise; DUMP is held
       at VCTRL by a unity-gain buffer with 0.2 pF
   * - Pump pulse
     - four of the ring's replica stages (pulser)
   * - REFD
     - copies of the divider's INV1, INV2, clock gates, retiming flop and
       release flop's clock input, driven from XAR, a lightly loaded copy
       of the aperture gate XA1 (pulser)

2. Ports
========

The port lists are those of the second cut, given below.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Block
     - Function
   * - ``RING``
     - sampler
     - ring output, to the follower's gate only
   * - ``SMP``, ``SMPB``
     - sampler
     - aperture, high while tracking, and its complement for the dummies
   * - ``VREF``
     - sampler
     - threshold from refbuf, to the matched follower
   * - ``TAIL``, ``DP``, ``DN``
     - sampler, pump
     - pair tail and wells, and the two folding nodes
   * - ``IB_SSPD``
     - sampler, pump
     - 10 uA sink from bias into the pump's PMOS diode, for the followers,
       folding sinks and cascodes; the tail has its own core
   * - ``TRIM0`` to ``TRIM5``
     - pump
     - binary gain trim, 0 to 63 output units
   * - ``EN``
     - pump
     - tail enable; the followers and the core stay biased while it is low

3. Figures
==========

The figures below come from the benches of section 4 on schematics with
estimated wire loads, run with ``signoff sim`` and ``--samples 0`` into
``build/detector2`` between 18:40 and 19:50 UTC on 2026-12-20, with the ring
and divider of that time. The runs are named in the last row of each table.
The lock offset, slope, pulse, ring charge and the curve's memory share come
from the curve inside ``refd``, at the band its bench picks; the pump's
figures are at band 7.

The corner figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt_27c_1v80
     - ss_125c_1v71
     - ff_n40c_1v89
   * - ``tau_ps``, up and down
     - 27.0, 28.0
     - 37.9, 38.3
     - 22.9, 23.5
   * - Hold capacitance, fF
     - 10.7
     - 11.0
     - 10.3
   * - Load on RING, fF
     - 4.8
     - 4.9
     - 4.9
   * - Hold step for 100 mV, mV
     - 78.7
     - 74.8
     - 80.5
   * - Band picked for a 1 ns ring period
     - 7
     - 2
     - 13
   * - Pump pulse in the curve, ps
     - 847
     - 890
     - 801
   * - Ring charge, fC
     - 1.71
     - 0.89
     - 1.70
   * - Lock offset, ps
     - -61.6
     - -89.2
     - -57.5
   * - Slope at lock, fC/ps
     - 0.0533
     - 0.0429
     - 0.0642
   * - Detector gain K_d at 26 units, uA/rad
     - 0.42
     - 0.34
     - 0.51
   * - Memory share a, curve
     - 0.58
     - 0.58
     - 0.47
   * - Memory share a, pump, 40 mV and 1.2 V steps
     - 0.35, 0.57
     - 0.37, 0.50
     - 0.35, 0.58
   * - REFD to DIV skew in lock, ps
     - -21.9
     - -41.7
     - -31.0
   * - G_m at 26 units, uA/V of ring level
     - 18.8
     - 13.6
     - 21.8
   * - G_m R with the filter's R, V/V
     - 0.351
     - 0.303
     - 0.340
   * - Largest average current at 63 units, uA
     - 0.56
     - 0.60
     - 0.51
   * - Tail margin, mV
     - 157
     - 155
     - 218
   * - Leakage onto VCTRL, idle and EN low, nA
     - 0.001, 0.001
     - 0.005, 0.005
     - 0.002, 0.002
   * - Curve CPU, s
     - 156
     - 147
     - 214
   * - Runs
     - ``fin4_smp_tt``, ``fin4_refd_tt``, ``fin_pump_tt``
     - ``fin4_smp_ss``, ``fin4_refd_ss``, ``fin_pump_ss``
     - ``fin4_smp_ff``, ``fin4_refd_ff``, ``fin_pump_ff``

The crossings and the passives against the transistors are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 17 17

   * - Figure
     - ss, -40 C, 1.71 V
     - ff, 125 C, 1.71 V
     - ff, -40 C, 1.89 V, res and cap high
     - ss, 125 C, 1.71 V, res and cap low
   * - ``tau_ps``, up and down
     - 27.6, 28.6
     - 30.2, 30.6
     - 23.0, 23.6
     - 34.6, 35.0
   * - Hold capacitance, fF
     - 11.2
     - 10.4
     - 10.3
     - 11.2
   * - HOLD and RING at the operating point, V
     - 0.710, 0.809
     - 0.793, 0.883
     - not read
     - not read
   * - Band picked
     - 1
     - 12
     - 7
     - 8
   * - Ring charge, fC
     - 1.48
     - 1.04
     - 1.75
     - 0.85
   * - Lock offset, ps
     - -55.2
     - -87.1
     - -56.2
     - -81.1
   * - Slope at lock, fC/ps
     - 0.0297
     - 0.0526
     - 0.0606
     - 0.0528
   * - K_d at 26 units, uA/rad
     - 0.24
     - 0.42
     - 0.48
     - 0.42
   * - Memory share a, curve
     - 0.58
     - 0.41
     - 0.61
     - 0.47
   * - Memory share a, pump, 40 mV and 1.2 V steps
     - 0.25, 0.52
     - 0.33, 0.48
     - 0.40, 0.65
     - 0.33, 0.46
   * - REFD to DIV skew in lock, ps
     - -10.1
     - -57.3
     - failed, see 5.23
     - -36.3
   * - G_m at 26 units, uA/V
     - 12.7
     - 19.4
     - 17.1
     - 16.7
   * - Largest average current at 63 units, uA
     - 0.59
     - 0.55
     - 0.50
     - 0.49
   * - Tail margin, mV
     - 105
     - 117
     - 267
     - 104
   * - Curve CPU, s
     - 149
     - 146
     - 142
     - 88
   * - Runs
     - ``fin4_smp_sscold``, ``fin4_refd_sscold``,
       ``pump3_ss_125c_1v71attemp40``, ``opq_ss_125c_1v71attemp40``
     - ``fin4_smp_ffhot``, ``fin4_refd_ffhot``, ``fin4_pump_ffhot``,
       ``opq_ff_n40c_1v89attemp125atvdd1.71``
     - ``fin4_smp_rchigh``, ``fin4_refd_rchigh``, ``fin4_pump_rchigh``
     - ``fin4_smp_rclow``, ``fin4_refd_rclow``, ``fin4_pump_rclow``

Every corner and crossing meets tau (at most 40 ps), the 15 fF hold, the
5 fC ring charge and the 100 mV tail margin. The slow, cold crossing locks,
and its slope is 0.56 of tt's where the second cut's fell to a quarter. The
skew at ff, 125 C and 1.71 V is outside +-50 ps (section 5.21), G_m spreads
+-23% against +-15% (section 5.16), and the curve costs more than 90 CPU-s
(section 5.20).

4. Benches
==========

The benches and what they print are listed below. Each command bench prints
its CPU seconds.

.. list-table::
   :header-rows: 1
   :widths: 14 36 50

   * - Bench
     - Runs
     - Prints
   * - ``sampler``
     - ``benches/sampler.sp``: sampler and pump, input stepped by 100 mV
       in mid-aperture through 2.7 kOhm, and AC probes on a second copy
     - ``tau_ps`` for the step up and the step down, ``hold_ff``,
       ``ring_in_ff``, ``hold_step_mv``
   * - ``detector``
     - ``benches/fits/detector.py``: the band whose ring period is nearest
       1 ns, then 22 reference cycles of refbuf, pulser, sampler and pump
       with three of the ring's own cells driving RING in bursts of three
       rising edges, VCTRL held by the ammeter
     - ``band``, the curve, ``lock_offset_ps``, ``slope_fc_per_ps``,
       ``pulse_ps``, ``ring_charge_fc``, the share at each jump,
       ``memory_share``, ``detector_cpu_s``
   * - ``pump``
     - ``benches/pump.py``: sampler and pump into the filter, RING held at
       VREF plus an offset for two cycles each, at 26 and 63 units, and the
       leakage onto VCTRL by DC sweeps
     - ``gm_uas``, ``gm_unit_uas``, ``charge_unit_fc``, ``pulse_ps``,
       the share at each step, ``memory_share_small``,
       ``memory_share_large``, ``pump_iavg_max_ua``, ``tail_margin_mv``,
       ``pump_leak_idle_na``, ``pump_leak_off_na``, ``pump_cpu_s``
   * - ``refd``
     - ``benches/refd.py``: the detector curve, then three reference cycles
       with the driver running continuously at the lock offset and the
       divider counting N = 20 on RING
     - ``lock_offset_ps``, ``memory_share``, ``refd_div_skew_ps``,
       ``refd_cpu_s``

The curve's cycles are the first, at offset zero, then 16 offsets one
sixteenth of a period apart, then the last offset again and two jumps (half
a period back, then a quarter forward), each held for two cycles. The lock
offset and slope come from the 16 offsets. The pump's memory is modelled as

.. math::

   Q_k = (1 - a)\,Q(e_k) + a\,Q(e_{k-1})

where Q(e) is the settled charge at offset e. At each jump a is the settled
charge minus the first cycle's, over the settled charge minus the one before
the jump. A jump that moves the settled charge by less than 0.5 fC is not
read, and ``memory_share`` is the larger of the two. The curve's points are
the raw charges; ``settled_charges`` in the same file takes a out of them.
The pump bench reads a in the same way for steps of 40 mV and 1.2 V both
ways, and prints the largest of each size.

The ring charge is the largest difference, over one ring period, between
the charge drawn by the sampler's RING input in the period that holds the
aperture and in the next one. The lock offset is the ring's rising crossing
of VREF minus the falling crossing of SMP at VDD/2, at the zero of positive
slope. The detector gain is the slope times T_vco/(2 pi T_ref). The skew is
DIV's rising edge minus the nearest REFD edge, wrapped into one ring period,
with the loop bench's sign. G_m R uses the filter's R, read by an operating
point of the filter at each corner (``r_*``).

The curve's and pump's decks find their operating point by source stepping
(``gminsteps=0``), because dynamic gmin stepping overflows the body term of
the ring's replica input resistor at ss and -40 C (section 5.10).

5. Changes and failures
=======================

Each entry gives what failed, the cause, the fix and the run that showed
it. Runs are ``signoff sim`` with ``--samples 0`` into ``build/detector``
on 2026-12-20, named here by their folder.

5.1 Isolation by a follower
---------------------------
The first cut's switch and 25 fF hold hung on RING. The second cut puts an
LVT source follower between them, so RING sees about 5 fF of steady load
(``ring_in_ff``) and loses 0.5 to 0.6 fC a cycle at the corners
(``final_refd_*``), against the 5 fC allowed.

5.2 Follower level against the pair
-----------------------------------
A native follower (``nfet_03v3_nvt``) keeps the hold at the ring's own
level, but at 150 uA it tracked with 45 to 51 ps at ss and 125 C
(``smp_ss_125c_1v71``), and at 300 uA its 0.15 V drop put the NMOS pair's
tail in triode (``tail_margin_mv`` = -30.7 at tt, ``pump_tt_1``). The LVT
follower drops about 0.65 V, so the pair became PMOS LVT.

5.3 PMOS pair on diode loads
----------------------------
With its gates near 0.2 V the PMOS pair's drains, on NMOS diodes at 0.65 to
0.8 V, left it in triode: 5.0 and 4.9 uA in the two sides with the hold
0.17 V below REFH (DC run ``pumpdc7_tt``). The drains now sit near 0.2 V on
the folding cascodes.

5.4 Source-switched output units
--------------------------------
Switching the units' sources, as the first cut did, kicked the mirror gates
at each pulse edge; the units delivered little during the pulse and
discharged their sources onto VCTRL after it (``pump_tt_3``). The units now
run continuously and are steered between VCTRL and DUMP, which a buffer
holds at VCTRL.

5.5 Pedestal on a small hold
----------------------------
A 2 um switch on a 5 fF hold threw the hold about 0.3 V down at turn-off,
below ground after a low sample, and the next cycle's charge differed by up
to three times (transient of ``pump_tt_9``). The switches are 1 um with
half-size dummies, each hold has 4.5 fF of MIM, and VREF is sampled by a
matched switch and hold, so the pedestal is common to both pair gates.

5.6 Memory of the pump
----------------------
The output mirror nodes settle in about 0.5 ns, against a pulse of 0.6 to
1.3 ns. Held at one offset for two cycles, the pump delivers in the first
cycle 63% of the second cycle's charge change for a 40 mV step at tt, and
for a full step 67% upwards and 58% downwards (``final_pump_tt_27c_1v80``).
A 40 uA fold raised these to 77 to 90% but moved the balance by
-2 fC a cycle (``pump_tt_12``), so the 20 uA fold was kept. This is open:
the loop model must carry the part delivered a cycle late, and the curve's
points, taken one offset step apart, carry some of it. It is measured as a
share in 5.19.

5.7 Ring charge figure
----------------------
The first figure compared the aperture's period with the one two periods
earlier, which in a short burst was the burst's first edge, and read 11 fC.
It now compares with the next period (0.50 fC at tt, ``det_tt_8``).

5.8 Band and period
-------------------
At band 7 and VCTRL = 0.5 VDD the ring at ss runs near 0.55 GHz, and three
of its cells could not follow a 1 ns drive (``det_ss_1``). The benches now
pick the band whose free-running period is nearest 1 ns (3 at ss, 8 at tt,
14 at ff, 1 at ss and -40 C). The ring's pump-pulse replica runs 26% slow
in the ring's own notes, so the pulse is 814 to 891 ps rather than 667 ps.

5.9 Follower clipping when slow and cold
----------------------------------------
At ss, -40 C and 1.71 V the LVT follower's threshold leaves HOLD at 83 mV
in lock, so the hold can swing only that far below REFH. The upward charge
saturates at 0.4 fC against 4.3 fC downwards, the lock offset moves to
+50 ps and the slope falls to 0.015 fC/ps (``final_det_sscold``). A follower
twice as wide lifted HOLD only to 0.106 V and raised tau to 48 ps at that
crossing (``w20_*``). A native follower into the PMOS pair mended it (5.14 to 5.17).

5.10 Operating point of the ring's replica resistor
---------------------------------------------------
At ff, 125 C, 1.71 V and at ss with low res and cap, the operating point
stopped with "out of range for ^" in the body term of the ring's replica
input resistor (``b.xring.xrt.brbody``), in ``final_det_ffhot`` and
``final_pump_rclow``. A ``.nodeset`` of the replica chain did not help.
``bypass=1`` and ``rshunt`` each gave a wrong operating point with the same
resistor and were dropped. Not mended here; the resistor belongs to the
ring (see 5.18 and 5.23).

5.11 REFD lag
-------------
With the copy of INV1 on an inverter of SMP, REFD came 31 ps after DIV at
tt (``refd_tt_4``). Taking the aperture from APB, one gate ahead of SMP,
gives +12.4, +6.3 and +10.1 ps at tt, ss and ff (``final_refd_*``).

5.12 G_m over the corners
-------------------------
G_m at 26 units is 17.0 to 28.6 uA/V at the corners (``final_pump_*``),
+-25% about its middle, against +-15%. The pair's gm follows the PMOS LVT's
own mobility and threshold, not the NMOS constant-gm core, and the bias's
gm R holds within 0.855 to 0.927. Degenerating the pair with the filter's
poly would tie G_m to 1/R but widen the linear range and the saturated
current; it is not done. The third cut's tail core is in 5.16.

5.13 CPU
--------
The curve takes 155 to 205 CPU-seconds at a corner (182 s first, 133 s with
KLU), over the 90 s planned, because the parked ring's banks and replicas
are evaluated at every step. The band pick adds about 60 to 90 s. See
5.20.

The entries below belong to the third cut. Their runs are ``signoff sim``
with ``--samples 0`` into ``build/detector2`` on 2026-12-20, between 18:15
and 19:50 UTC.

5.14 Native follower
--------------------
The LVT follower of 5.9 was replaced by a native one of the same width and
current. At ss, -40 C and 1.71 V HOLD then sat 0.10 V below RING in lock
(0.71 V, ``opq_ss_125c_1v71attemp40``), but the hold tracked with 46 to
49 ps at tt and 57 to 68 ps at that crossing (``smp1_*``). The cause is the
switch. With HOLD near 0.8 V an LVT switch has only 0.22 V of overdrive at
ss and 125 C, where 2 um of it is 3.2 kOhm (``op2_ss_125c_1v71``).

5.15 Switch and hold for a high hold level
------------------------------------------
A 2 um switch gave 35 ps at tt but 66 to 72 ps at ss and 125 C
(``smp2_*``). A CMOS switch added capacitance and no speed (62 ps, run
``var_tg2``), because the PMOS has no more overdrive than the NMOS at that
level. A 4 um switch with no MIM on the hold gave 42 ps (``var_w4nomim``),
and with the followers at 200 uA and 40 uA, 37.8 ps (``var_w4i200``), which
was kept. A 5 um switch was slower (43 ps, ``var_w5``). The hold's pedestal
no longer threatens ground at this level, and VREF's matched switch and hold
still take it out.

5.16 Tail from a constant-gm core
---------------------------------
The tail was a copy of IB_SSPD, whose NMOS core holds its own gm R but not
the PMOS pair's. The tail now comes from a PMOS LVT beta multiplier whose
unit is a copy of a pair device, and the pair's wells moved to TAIL to match
the unit, which also lowered the pair's source by its body effect. In the
operating point the pair device's gm times the filter's R is 0.823, 0.812
and 0.854 at tt, ss and ff, and 0.773 and 0.819 at the two crossings
(``opq_*``), where the second cut's G_m R spread by +-8%.

The measured G_m did not follow as closely. G_m R is 0.351, 0.303 and 0.340
at tt, ss and ff (``fin_pump_*``, R from ``r_*``), +-7%, and G_m spreads
+-23% about 17.7 uA/V. The loss from the pair's gm to G_m is largest where
the pump bench's pulse is longest (1215 ps at ss and 125 C, 1270 ps at ss
and -40 C, against 825 ps at tt), so it lies between the pair and the
delivered charge. It is open.

Note that the two limits cannot both be met with R of the filter's type
alone. Its R is 18.67, 22.31 and 15.62 kOhm at tt, ss and ff (``r_*``),
+-17.6% about its middle, so G_m spreads at least +-12.6% with G_m R held
to +-5%, and G_m within +-15% needs G_m R at ss at least 5.6% above ff.
xhigh_po spreads +-15% (``rx_*``) and does not change this.

5.17 Tail margin with the pair at the ring's level
--------------------------------------------------
With the native followers and the wells still on VDD, the tail margin at
ss, -40 C and 1.71 V was 89 mV (``pump1_ss_125c_1v71attemp40``). With the wells on
TAIL and the core's tail current it is 105 mV there
(``pump3_ss_125c_1v71attemp40``), and 155 to 218 mV at the
corners (``fin_pump_*``).

5.18 Replica resistor at ss and -40 C
-------------------------------------
With the ring of 17:31, the pump bench failed at ss, -40 C and 1.71 V with
"out of range for ^" in ``b.xring.xrt.brbody`` during dynamic gmin stepping
(``pump1_ss_125c_1v71attemp40``, ``pump2_ss_125c_1v71attemp40``), although true gmin stepping then
converged. The replica chain's ``.nodeset`` did not help. A bare operating
point of the same deck with ``gminsteps=0`` converged by source stepping
with no error (``optest`` in ``pump2_ss_125c_1v71attemp40``), so the curve's and pump's
decks use it. The ring's resistor is not mended here.

5.19 Memory share
-----------------
The pump's memory is now read as the share a (section 4). The pump bench
gives 0.35, 0.37 and 0.35 for 40 mV steps at tt, ss and ff, equal both
ways within 0.02, and 0.25 at ss and -40 C (``fin_pump_*``,
``pump3_ss_125c_1v71attemp40``). For 1.2 V steps a is 0.50 to 0.58 when the
charge steps down and -0.29 to 0.26 when it steps up, so the large-signal
memory is one-sided. The
curve's jumps give 0.58, 0.58 and 0.47 at tt, ss and ff (``fin4_refd_*``).
The memory was not reduced. Starting the pump pulse about 0.5 ns after the
sampling instant, with the replica behind the same delay, would let the
mirror nodes settle first; it is not tried.

5.20 Curve CPU
--------------
Saving only the vectors the curve reads cut the cost of a cycle from 9.7 to
8.1 CPU-s at tt (``refd3_tt``, 178 s for 22 cycles). Bursts of two rising
edges before the sampled one instead of three gave 140 s (``cpu2_tt``),
and one edge before gave 116 s (``cpu1_tt``). With two edges the curve
matches the three-edge curve within 0.2 fC at equal offsets, and with one
it differs by up to 0.7 fC, so two were kept. A cycle still costs about
1.4 CPU-s a simulated nanosecond of ring activity, mostly in the parked
ring's banks and replicas, which are evaluated at every step. The curve
takes 147 to 214 CPU-s at the corners and 88 to 149 CPU-s at the crossings
(``fin4_refd_*``), against 90 s.
Open. Running the pulse replica without the parked oscillator would need
the replica as a subcircuit of its own in the ring.

5.21 REFD with the release flop's clock load
--------------------------------------------
The divider's CK also clocks its release flop (Xgo), so a second
``dfrtp_1`` (XF2, D low, never reset) loads CKR. With the native follower
the lock offset moved to -58 to -89 ps, and REFD from APB gives -22, -42
and -31 ps at tt, ss and ff, and -57 ps at ff, 125 C and 1.71 V
(``fin4_refd_*``), outside +-50 ps at that crossing. REFD from D6 gave
+114 ps at tt (``fin2_refd_tt``), and from a lightly loaded copy of XA1,
+48 ps (``fin3_refd_tt``), so APB was kept. The copy of XA1 is now in use
(section 5.24), and XF2 is an ``inv_1``, whose gate loads CKR as the
divider's present release flop loads CK ("Feedback divider", section 3).

5.22 Up and down charge at 1.71 V and -40 C
-------------------------------------------
At ss, -40 C and 1.71 V the curve saturates at about +2 fC and -4.1 fC
(``fin4_refd_sscold``), and the pump bench at +2.3 fC and -5.3 fC
(``pump3_ss_125c_1v71attemp40``), so the lock holds with a slope of 0.030 fC/ps where the
second cut gave 0.015. The likely cause, not yet checked, is the up
units' cascode, whose source sits one PMOS diode below VDD and so leaves it
little drain headroom against VCTRL at 0.86 V at that crossing. Open.

5.23 Skew deck at ff, -40 C, 1.89 V, res and cap high
-----------------------------------------------------
At this crossing the curve ran (``fin4_refd_rchigh``), but the skew deck's
operating point failed source stepping and fell back to ngspice's transient
operating point, which had not finished when the bench's 30 minutes ran
out. That deck's operating point found no solution without the source
stepping of 5.18, because the ring's replica resistor overflows under
dynamic gmin stepping. The skew there is not read. Open.

5.24 REFD late with the cells as drawn
--------------------------------------
With the kit cells extracted from the kit's layouts, REFD from APB put the
lock point 70 to 107 ps towards the dead zone's down edge in the fits at
tt, ss, ff and ff, 125 C, 1.71 V (loop and gain design runs of 2026-12-23
on the earlier pulser), and an open-loop run of the whole top at tt put DIV 37 ps after
REFD plus the ring edge's offset from the sampling instant, which at the
curve's lock offset of -111 ps is 74 ps of DIV's lead. The loaded APB rises
slowly through the kit's ``nand2_1``. The copy of INV1 now takes the
aperture's end from XAR, a copy of XA1 that drives it alone, which moved
REFD 88 ps earlier in the same whole-top run; from D6 it moved 165 ps.
The fits then put the lock point -16 to +31 ps from the zone's centre over
the corners and crossings ("Loop model and bench", section 3.15).

