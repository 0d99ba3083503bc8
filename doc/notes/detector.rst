=================================
Sub-sampling detector, second cut
=================================

1. Design
=========

The detector samples the ring's rising edge at each reference edge and turns
the sampled voltage into a pulse of current on VCTRL. RING drives only the
gate of an LVT source follower. The follower's output is sampled onto the
hold node by an LVT switch for the aperture, and a matched follower, switch
and hold copy VREF onto the other input of a PMOS LVT pair. The pair works
into a folded pump whose output units are steered onto VCTRL for the pump
pulse and into a dump node held at VCTRL otherwise.

The follower keeps the sampled slope the ring's own, scaled by its gain of
about 0.8, which the detector gain carries. It does not invert, so the
stable lock stays on the ring's rising edge. RING loses under 1 fC a cycle
to the sampler (section 5.1), where the review estimated 5 to 10 fC for the
first cut's switch on the ring node.

The blocks' parts are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Part
     - Design
   * - Followers
     - LVT NMOS 10/0.15 at 150 uA on RING and 2/0.15 at 30 uA on VREF, sinks
       mirrored from IB_SSPD
   * - Switches and holds
     - LVT NMOS 1/0.15 with a half-size dummy on SMPB, 4.5 fF MIM, the pair
       gate and 2 fF of wire on each side
   * - Pair
     - PMOS LVT 2/0.35, 10 uA tail from IB_SSPD through an enable switch
   * - Folding
     - 20 uA sinks on DP and DN, LVT cascodes at about 0.2 V, so the pair's
       drains stay below its gates plus a threshold
   * - Output units
     - 63 equal units in binary groups (TRIM0 to TRIM5), each 1/40 of a
       folded branch, cascoded to the diodes' level; a group left out is
       steered into DUMP
   * - Steering
     - CMOS switches to VCTRL during PMP and to DUMP otherwise; DUMP is held
       at VCTRL by a unity-gain buffer with 0.2 pF
   * - Pump pulse
     - four of the ring's replica stages (pulser)

2. Ports
========

The sampler gains the bias input IB_SSPD. The other port lists are those of
the first cut.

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
     - pair tail and the two folding nodes
   * - ``IB_SSPD``
     - sampler, pump
     - 10 uA sink from bias into the pump's PMOS diode; the sampler mirrors
       the follower current from the same node
   * - ``TRIM0`` to ``TRIM5``
     - pump
     - binary gain trim, 0 to 63 output units
   * - ``EN``
     - pump
     - tail enable; the followers stay biased while it is low

3. Figures
==========

The figures below come from the benches of section 4 on schematics with
estimated wire loads, at the corners of the limits file, run between 17:00
and 18:30 UTC on 2026-12-20 with the ring of that time (ring bench figures
are the ring's own notes). 

The corner figures are given below. The lock offset, slope, pulse and ring
charge come from the curve inside ``refd``; the detector gain is the slope
times T_vco/(2 pi T_ref) at 26 units.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt_27c_1v80
     - ss_125c_1v71
     - ff_n40c_1v89
   * - ``tau_ps``, step up and down
     - 24.6, 27.0
     - 34.4, 37.5
     - 20.1, 21.6
   * - Hold capacitance, fF
     - 11.0
     - 12.8
     - 9.3
   * - Load on RING, fF
     - 5.3
     - 5.6
     - 5.1
   * - Follower gain (hold step over 100 mV)
     - 0.81
     - 0.76
     - 0.83
   * - Ring charge, fC
     - 0.58
     - 0.63
     - 0.58
   * - Band picked for a 1 ns ring period
     - 8
     - 3
     - 14
   * - Pump pulse, ps
     - 863
     - 891
     - 814
   * - Lock offset, ps
     - -21.2
     - -34.6
     - -13.6
   * - Slope at lock, fC/ps
     - 0.0637
     - 0.0537
     - 0.0647
   * - Detector gain K_d, uA/rad
     - 0.51
     - 0.43
     - 0.52
   * - REFD to DIV skew in lock, ps
     - +12.4
     - +6.3
     - +10.1
   * - G_m at 26 units, uA/V of ring level
     - 21.9
     - 17.0
     - 28.6
   * - Charge a unit, full steer, fC
     - 0.170
     - 0.221
     - 0.138
   * - Largest average current at 63 units, uA
     - 0.57
     - 0.71
     - 0.41
   * - Tail margin, mV
     - 619
     - 563
     - 673
   * - Leakage onto VCTRL, idle and EN low, nA
     - 0.001, 0.001
     - 0.005, 0.005
     - 0.002, 0.002
   * - CPU, s: curve, ``refd``, ``pump``
     - 165, 430, 239
     - 155, 407, 218
     - 205, 500, 230

The crossings and the passives against the transistors are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 17 17

   * - Figure
     - ss, -40 C, 1.71 V
     - ff, 125 C, 1.71 V
     - ff, -40 C, 1.89 V, res and cap high
     - ss, 125 C, 1.71 V, res and cap low
   * - ``tau_ps``, step up and down
     - 29.9, 37.2
     - 24.7, 25.6
     - 22.3, 25.0
     - 30.0, 31.7
   * - Hold capacitance, fF
     - 12.3
     - 10.3
     - 11.7
     - 10.5
   * - HOLD at lock, V
     - 0.083
     - 0.260
     - not read
     - not read
   * - IB_SSPD (``bias``), uA
     - 6.93
     - 13.92
     - 7.11
     - not run
   * - G_m at 26 units, uA/V
     - 13.8
     - 20.3
     - 22.4
     - failed, see 5.10
   * - Largest average current at 63 units, uA
     - 0.62
     - 0.53
     - 0.42
     - failed
   * - Tail margin, mV
     - 462
     - 572
     - 721
     - failed
   * - Lock offset, ps, and slope, fC/ps (``detector``)
     - +50.0, 0.0152
     - failed, see 5.10
     - -19.7, 0.0536
     - not run
   * - Ring charge, fC
     - 0.83
     - failed
     - 1.52
     - not run

The bias current at ff, 125 C, 1.71 V (13.9 uA) leaves the pump with 572 mV
of tail margin and G_m inside the corners' spread, so that crossing does not
harm the pump. The slow, cold crossing does: section 5.9.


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
       1 ns, then 17 reference cycles of refbuf, pulser, sampler and pump
       with three of the ring's own cells driving RING in bursts, each
       burst's edge moved by 1/16 of a period, VCTRL held by the ammeter
     - ``band``, the curve, ``lock_offset_ps``, ``slope_fc_per_ps``,
       ``pulse_ps``, ``ring_charge_fc``, ``detector_cpu_s``
   * - ``pump``
     - ``benches/pump.py``: sampler and pump into the filter, RING held at
       VREF plus an offset for two cycles each, at 26 and 63 units, and the
       leakage onto VCTRL by DC sweeps
     - ``gm_uas``, ``gm_unit_uas``, ``charge_unit_fc``, ``pulse_ps``,
       ``pump_iavg_max_ua``, ``tail_margin_mv``, ``pump_leak_idle_na``,
       ``pump_leak_off_na``, ``pump_cpu_s``
   * - ``refd``
     - ``benches/refd.py``: the detector curve, then three reference cycles
       with the driver running continuously at the lock offset and the
       divider counting N = 20 on RING
     - ``lock_offset_ps``, ``refd_lock_check_ps``, ``refd_div_skew_ps``,
       ``refd_cpu_s``

The ring charge is the largest difference, over one ring period, between
the charge drawn by the sampler's RING input in the period that holds the
aperture and in the next one. The lock offset is the ring's rising crossing
of VREF minus the falling crossing of SMP at VDD/2, at the zero of positive
slope. The skew is DIV's rising edge minus the nearest REFD edge, wrapped
into one ring period, with the loop bench's sign.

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
points, taken one offset step apart, carry some of it.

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
crossing (``w20_*``). This is open; a follower with less level shift needs
an NMOS pair again, whose tracking at ss and 125 C failed in 5.2.

5.10 Operating point of the ring's replica resistor
---------------------------------------------------
At ff, 125 C, 1.71 V and at ss with low res and cap, the operating point
stopped with "out of range for ^" in the body term of the ring's replica
input resistor (``b.xring.xrt.brbody``), in ``final_det_ffhot`` and
``final_pump_rclow``. A ``.nodeset`` of the replica chain did not help.
``bypass=1`` and ``rshunt`` each gave a wrong operating point with the same
resistor and were dropped. Not mended here; the resistor belongs to the
ring.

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
current; it is not done. Open.

5.13 CPU
--------
The curve takes 155 to 205 CPU-seconds at a corner (182 s first, 133 s with
KLU), over the 90 s planned, because the parked ring's banks and replicas
are evaluated at every step. The band pick adds about 60 to 90 s.
