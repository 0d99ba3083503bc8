=====================================
Ring oscillator, second cut
=====================================

1. Design
=========

The ring is three current-starved inverters, each node carrying six cells
of the stage, six copies of the band bank and six copies of a fixed MIM load.
A replica stage is one such cell, so the dead-zone and pump-pulse replicas
are the ring node divided by six in the same model bins and at every cap
corner. The starve current is the sum of a fixed part and a V-to-I part,
both drawn from the summing node VSUM of a flipped voltage follower (XM1 held
by XCG), which mirrors the sum 1:3.6 into the starve devices.

The block's parts are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Design
   * - Stage cell
     - starve PMOS 72/0.3 and NMOS 24/0.3, switches PMOS 8/0.15 and LVT
       NMOS 2.7/0.15 (about 19 fF of gate), 2 fF of wire
   * - Bank
     - 15 thermometer MIM units a cell, 2.75 fF growing by 6.4% a unit, NMOS
       switches to VSS
   * - Fixed load
     - 15.7 fF of MIM a cell
   * - Fixed current
     - VSUM/R0 on 4.8 kOhm of xhigh_po, whose resistance moves by under
       0.1% from -40 to 125 C (the high_po of the first cut moves by 9%)
   * - V-to-I
     - native NMOS (nfet_03v3_nvt 5/0.9) follower with 2.3 kOhm of xhigh_po;
       at 0.3 VDD its V_GS - Vth is 0.19 to 0.40 V and its gm/Id under 7/V
       over the corners, so it stays in strong inversion
   * - Bias mirrors
     - XM1, XM2 120/0.3 and XND 40/0.3, ten times the first cut's gate area,
       at the starve devices' length and current density
   * - Replica bias
     - VBPR and VBNR through 10 kOhm and 3.4 pF from VBP and VBN
   * - Replica inputs
     - 2.7 kOhm of xhigh_po in series with each replica input (DZU_IN,
       DZD_IN, TP_IN)

The summing node sits 0.3 to 0.5 V below VDD. A plain PMOS diode would put it
near 0.5 V, below the native's source at the top of the window, and a PMOS
diode's V_SG at ss and -40 C (about 1.4 V) leaves no room for a 0.4 VDD window
at 1.71 V in any diode-fed V-to-I.

2. Ring bench
=============

The command bench ``ring`` (``benches/ring.py`` with ``benches/ring.sp``)
runs the ring with the blocks on its nodes: the sampler with its switch held
open, clkbuf into 100 fF, and a copy of the divider's INV1 and INV2. The
divider itself is left out because its counter costs five times the ring's
CPU time and loads RING only through INV1. The pump is left out because it
hangs on the sampler's pair, not on a ring node. refbuf supplies VREF. The
bank gates are driven as PWL levels.

Three ngspice processes are run, all on the corner's header and netlist.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Run
     - What it does
   * - probe
     - bands 0, 5, 10 and 15 at 0.3 VDD, giving period estimates for every
       band
   * - sweep
     - at each of 0.3, 0.5 and 0.7 VDD, bands 0 to 7 and bands 8 to 15 as two
       transients, each starting from its operating point, with a time step
       of at least 55 steps in its fastest period; a band step waits half a
       period and a window then holds 1.6 periods
   * - replica
     - the lockable bands at 0.5 VDD, with the replica inputs pulsed from
       buf_4 cells and their outputs loaded by inv_1 cells, as in pfd and
       pulser

Every window must hold a whole period between two rising or two falling
edges at VDD/2, and at least 50 time steps in it, or the bench fails. A slow
ring therefore lengthens the windows through the probe rather than stopping
the bench. The frequency is taken from the latest whole period of each
window, the duty cycle from that period at VREF, and the ring's power from
its own supply over that period.

The local K_vco at 0.3, 0.5 and 0.7 VDD is the slope of the parabola through
the three levels at that level. At the window ends this is the second-order
one-sided difference, (-3 f(0.3) + 4 f(0.5) - f(0.7)) / (0.4 VDD) and its
mirror image, and at mid-window the central difference. The window's mean
K_vco is (f(0.7) - f(0.3)) / (0.4 VDD). ``kvco_spread_pct`` is the largest
distance of either end's local K_vco from its window's mean, in percent,
over the bands whose window reaches into 0.9 to 1.1 GHz at that corner.

The printed figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - low_ghz, high_ghz
     - band 15 at 0.3 VDD, band 0 at 0.7 VDD
   * - overlap_pct
     - smallest (f_high(b+1) - f_low(b)) / f_low(b) over all 15 pairs
   * - kvco_mhz_per_v
     - window mean of the band whose 0.5 VDD frequency is nearest 1 GHz
   * - kvco_spread_pct
     - as above
   * - ring_power_mw
     - ring supply in the band nearest 1 GHz at 0.5 VDD
   * - duty_min_pct, duty_max_pct
     - RING's duty cycle at VREF over the lockable bands at 0.5 VDD
   * - replica_stage_err_pct
     - largest distance of one replica stage's delay from T/6
   * - replica_pulse_err_pct
     - largest distance of the four-stage chain's delay from 2T/3
   * - ring_cpu_s
     - CPU seconds of the three ngspice processes

``benches/fits/ring.py`` gives the loop model ``tuning(work, vdd, points)``.
It writes the same deck through the bench's own functions in one ngspice
process, with one transient for each VCTRL level asked and the bands stepped
inside it, sizes each window for the slowest
ring of the design (ss, -40 C, 1.71 V, with 15% margin) and the time step for
the fastest (ff, 125 C, 1.89 V), and returns the frequencies in the order
asked. Six points on three levels at tt took 8.3 CPU-seconds a point and
agreed with the ring bench within 0.2% (2026-12-20). Most of that is the
5 ns start of each level, so points sharing a level cost less.

3. Results
==========

All figures below are from schematics with estimated wire loads, printed by
the ring bench through ``signoff sim`` with one configuration that includes
the project's own, on 2026-12-20, with ``--samples 0`` unless a row says
otherwise. The crossing rows use two extra corners of that configuration:
ff transistors at 1.89 V and -40 C with high resistors and capacitors, and
ss transistors at 1.71 V and 125 C with low ones.

The range, overlap and gain at each point are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 9 9 10 11 10 10

   * - Point
     - low_ghz
     - high_ghz
     - overlap_pct
     - kvco_mhz_per_v
     - kvco_spread_pct
     - ring_power_mw
   * - tt, 27 C, 1.80 V
     - 0.526
     - 1.834
     - 6.11
     - 250.5
     - 3.48
     - 5.56
   * - tt, 5 samples
     - 0.517 to 0.523
     - 1.806 to 1.830
     - 5.62 to 6.43
     - 245 to 255
     - 3.26 to 4.15
     - 5.47 to 5.56
   * - ss, 125 C, 1.71 V
     - 0.355
     - 1.352
     - 3.56
     - 205.2
     - 5.24
     - 4.27
   * - ff, -40 C, 1.89 V
     - 0.848
     - 2.671
     - 5.26
     - 277.7
     - 3.58
     - 7.58
   * - ss, -40 C, 1.71 V
     - 0.318
     - 1.204
     - 13.79
     - 310.2
     - 2.52
     - 4.01
   * - ff, 125 C, 1.89 V
     - 0.839
     - 2.770
     - -4.03
     - 253.7
     - 9.15
     - 8.11
   * - ff, -40 C, 1.89 V, high R and C
     - 0.437
     - 2.020
     - -1.00
     - 274.0
     - 8.39
     - 6.25
   * - ss, 125 C, 1.71 V, low R and C
     - 0.655
     - 1.756
     - 4.48
     - 189.3
     - 7.60
     - 5.10

The duty cycle, replica match and CPU time of the same runs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 16 12

   * - Point
     - duty (%)
     - replica_stage_err_pct
     - replica_pulse_err_pct
     - ring_cpu_s
   * - tt, 27 C, 1.80 V
     - 48.7 to 49.0
     - 7.28
     - 10.13
     - 131.1
   * - tt, 5 samples
     - 47.3 to 50.1
     - 7.34 to 8.40
     - 10.01 to 12.38
     - 103.4 to 158.2
   * - ss, 125 C, 1.71 V
     - 48.0 to 48.3
     - 15.87
     - 20.79
     - 101.6
   * - ff, -40 C, 1.89 V
     - 49.3 to 49.5
     - 4.75
     - 3.74
     - 142.4
   * - ss, -40 C, 1.71 V
     - 48.2 to 48.6
     - 12.28
     - 16.51
     - 119.2
   * - ff, 125 C, 1.89 V
     - 49.4 to 49.7
     - 6.59
     - 10.49
     - 124.3
   * - ff, -40 C, 1.89 V, high R and C
     - 48.4 to 49.4
     - 17.72
     - 20.35
     - 151.0
   * - ss, 125 C, 1.71 V, low R and C
     - 48.2 to 48.4
     - 10.12
     - 5.10ULSE
     - 140.3

The range 0.9 to 1.1 GHz is covered at every point, with at least 6%
margin at ss, -40 C (1.204 GHz) and ff, 125 C (0.839 GHz). The replica
errors are largest in the first lockable band of each replica run, the
fastest band, where the fixed input resistor adds most, and after the
replica's 15 ns of idle at the start of the run.

The following are not met:

- overlap_pct at ff, 125 C, 1.89 V (-4.03%) and at ff, -40 C, 1.89 V with
  high R and C (-1.00%), in bands 0 to 4 above 1.9 GHz (section 4.11);
- the pump-pulse chain's match against 2T/3 within the loop budget's 15% at
  ss, 125 C (20.8%), ss, -40 C (16.5%) and ff with high R and C (20.4%);
- ring_cpu_s under 180 s holds in every run, but the same bench's CPU time
  moved by up to 37% with the machine's load (section 4.10).

4. Changes and failures
=======================

Each entry gives what failed, its cause, the fix and the run that showed it.
Runs named "direct" are ngspice runs of the ring with its loads outside
``signoff``, on the corner's own models, measuring periods 8 to 10 (or 50 to
52 where a long settle is named) after the start, 2026-12-20. Runs named
``ring`` are the ring bench through ``signoff sim`` on 2026-12-20.

4.1 Native V-to-I
-----------------
An NMOS or LVT V-to-I with its gate on VCTRL is off at 0.3 VDD at ss and
-40 C (0.513 V against a threshold near 0.55 V), and any V-to-I that feeds a
PMOS diode runs out of headroom at the top of the window, because the diode's
V_SG at ss and -40 C is about 1.4 V. The V-to-I is a native follower (V_GS
0.01 to 0.26 V at 5 to 100 uA, direct device runs) into a flipped-voltage-
follower summing node.

4.2 Bias mirrors at another length
----------------------------------
With the mirrors at 60/0.6 um and the starve devices at L = 0.3 um, the
ring's power rose 24% from ss -40 C to ss 125 C while the summing current
rose 4%, and band 0 at 0.5 VDD went from 1.07 to 1.37 GHz (direct). The
mirror ratio of two lengths moves with temperature. The mirrors moved to
L = 0.3 um at the starve devices' current density, ten times the first cut's
gate area at 120/0.3 and 40/0.3 um.

4.3 Summing mirror in triode
----------------------------
With VSUM 0.3 V below VDD, XM1 was in triode, and the ratio of ring current
to summing current moved by 34% between ss -40 C and ff 125 C (direct). The
cascode bias was raised so that VSUM sits 0.3 to 0.5 V below VDD, and XM1
keeps at least 0.14 V above its saturation voltage.

4.4 Bias with two operating points
----------------------------------
With the follower bias and the cascode bias both mirrored from VBN, the
bias had a positive loop. At ss 125 C one start gave VSUM 1.59 V and another
1.35 V, and the frequency fell and rose again across the window (direct).
Both biases now come from resistors.

4.5 Ring nearly deaf to its starve current
------------------------------------------
With starve devices at a quarter of the final current density the switches
set the edge, the frequency followed the current only as I^0.4 at tt and
I^0.2 at ss 125 C, and K_vco over frequency was 0.09/V at ss 125 C (direct).
The starve devices were narrowed to 72/0.3 and 24/0.3 um a cell and the
V-to-I gain raised.

4.6 Curvature at ff 125 C
-------------------------
With a 40 um native the window-end slopes at ff 125 C in band 15 were 292
and 233 MHz/V against a mean of 265 (direct). A narrow native's 1/gm makes
the V-to-I convex and offsets the ring's concave f(I). With 3 um the
quarter-window slopes were 237 to 215 MHz/V. The final 5 um with 2.3 kOhm
followed 4.8.

4.7 Replica switching kicked the ring
-------------------------------------
With the replicas on VBP and VBN, a pump-pulse edge moved the ring's period
by 8% at tt (1052 to 1144 ps, a direct run of the replica deck with the
chain's inner nodes saved). The replicas now take VBPR and VBNR through
10 kOhm and 0.3 pF. A 3.4 pF capacitor was tried first, and the replica
bias then lagged the ring's by over 100 ns after a start (ring bench at tt).

4.8 Replica edge
----------------
The buf_4 edge made the first replica stage 28% fast at tt, while the three
stages behind it in the chain ran within 3% of a ring stage (the same direct
run). A 2.0 kOhm input resistor on DZU_IN and DZD_IN and 1.4 kOhm on TP_IN
slow the first edge to a ring-like one near 1 GHz.

4.9 Band overlap at ss 125 C
----------------------------
With the first 16 fF fixed load a cell the band step was 7.6 to 8.9% at
ss 125 C, where K_vco over frequency is lowest, and bands 0 and 1 overlapped
by 1.93% (ring bench at ss, 125 C). The native was widened to 5 um and the
degeneration set to 2.3 kOhm, which raised K_vco in bands 0 and 1 at ss 125 C
from 175 to 210 MHz/V and the overlap to 3.9% (direct, long settle), with
K_vco at ss -40 C in band 0 at 328 MHz/V.

4.10 Ring bench too slow and too noisy
--------------------------------------
A transient restarted at every point carries the ring's start, after which
the bias settles with a time constant near 3 ns, and reads about 1% slow at
tt and 5% at ff 125 C after two periods (direct). One transient for the
whole sweep with the step of band 0 cost 310 s at tt (ring bench). Pulsing
the replicas in every window moved the sweep's frequencies by up to 3% (the
same run). A single time step for every transient, a slip in the control
writer, failed the 50-step check at ss, -40 C (ring bench). The final bench runs
two transients a level, a separate replica run and a probe, in 95 to 130 s.
CPU time of the same bench on this shared machine varied from 158 to 217 s
with the load of other runs (two ring bench runs at tt with the same number
of time points).

4.11 Fast bands at ff 125 C
---------------------------
At ff, 125 C, 1.89 V, bands 0 to 7 run at 1.7 to 2.8 GHz and their frequency
no longer rises with VCTRL. Band 0 runs at 2.766 GHz at 0.3 VDD and 2.738 GHz
at 0.7 VDD (direct, long settle), so adjacent bands there overlap by -6.8%.
These bands lie far above 1.1 GHz at that corner. Three changes were tried:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Attempt
     - Band 0 at 0.3 and 0.7 VDD, ff 125 C (direct, long settle)
   * - final design
     - 2.766 and 2.738 GHz; overlap_pct -6.8%, and -4.0% after 4.9 (ring
       bench)
   * - switches 10/0.15 and 3.4/0.15 um a cell
     - 3.130 and 2.838 GHz
   * - fixed resistor of high_po, 5% less current at 125 C
     - 2.806 and 2.728 GHz

The ring leaves its starved regime above about 2.3 GHz when hot. Keeping it
there needs less spread of frequency between ss -40 C and ff 125 C, which
is 2.5:1 in band 0, set by the resistor and MIM corners moving together and
by the ring running 12 to 19% faster hot at a fixed current.
