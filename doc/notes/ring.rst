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
     - VSUM/R0 on 4.8 kOhm of xhigh_po, whose simulated resistance moves
       by under 0.1% from -40 to 125 C (the high_po of the first cut moves
       by 9%); section 5.4 shows that this flatness belongs to the model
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
     - 8.52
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

5. Bias-path noise, third revision
==================================

The jitter estimate of this ring is over the specification's 9 ps, and
its bias term is far over the 1.5 ps that the SSPLL architecture, section
7, gives the filter resistor and the bias together. Three changes were
tried. None of them both meets the bias budget and keeps the ring's range,
so the second cut stays the ring of record and every figure of sections 1
to 3 still holds.

Runs named "direct" here are ngspice runs of a candidate ring with clkbuf
into 100 fF, 2026-12-20, by
``python3 build/ringnoise/tools/explore.py CANDIDATE CORNER TAG``. Each
VCTRL level and band is a 11 ns transient from the operating point, and the
frequency is taken over rising edges 3 to 6, so these runs read the second
cut about 1% fast against the ring bench. The noise rows call
``measure`` of the noise bench on the same netlist, with the nominal loop,
N = 20 and VCTRL at 0.5 VDD (``--noise BAND``). The candidate netlists are
kept in ``build/ringnoise/cand``.

5.1 Where the bias noise comes from
-----------------------------------
The jitter estimates of the jitter notes were taken on an earlier state of
this ring (a 3/0.9 µm native and 2.0 kOhm of degeneration). The noise
bench was therefore run again on the ring of section 1, by
``signoff sim build/ringnoise/dev.toml rnoise --corner CORNER --samples 0``
on 2026-12-20, with the band nearest 1 GHz at 0.5 VDD picked by the
bench. Its results are listed below (ps rms, run folders under
``build/ringnoise``).

.. list-table::
   :header-rows: 1
   :widths: 20 10 8 10 10 10 8 10 10 9

   * - Corner (run)
     - Band, GHz
     - Ring thermal
     - Ring flicker
     - Bias path
     - Pump
     - Resistor
     - Reference
     - Total
     - CPU s
   * - tt_27c_1v80 (noise_tt)
     - 8, 0.990
     - 2.24
     - 3.81
     - 10.71
     - 0.12
     - 0.65
     - 0.20
     - 11.61
     - 211
   * - ss_125c_1v71 (noise_ssh)
     - 3, 1.023
     - 3.00
     - 3.21
     - 8.14
     - 0.14
     - 0.79
     - 0.20
     - 9.29
     - 204
   * - ff_n40c_1v89 (noise_ffc)
     - 14, 1.030
     - 1.79
     - 4.04
     - 12.08
     - 0.12
     - 0.53
     - 0.20
     - 12.88
     - 225

The frequency's gains from the two bias lines in the same runs are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18

   * - Corner
     - K_vco (MHz/V)
     - from VBN (GHz/V)
     - from VBP (GHz/V)
   * - tt_27c_1v80
     - 254.0
     - 6.47
     - -0.18
   * - ss_125c_1v71
     - 207.7
     - 4.79
     - -0.31
   * - ff_n40c_1v89
     - 282.1
     - 8.09
     - 0.21

VBN carries 8.0 nV/√Hz at 3.2 MHz at tt, and 7.2 nV/√Hz of it is the
flicker of the diode XND. The mirrors XM1 and XM2 add 1.8 nV/√Hz each,
mostly thermal. VCTRL moves VBN by 0.038 V/V, so the path referred to
VCTRL is about 210 nV/√Hz, against 18 nV/√Hz of the loop filter's
resistor. XND sets the whole ring current at a gm/Id of 10.6 /V, so its
flicker reaches every stage at once, and no sizing that keeps it at the
starve devices' length lowers it by the factor of 7 that the budget needs
without several times its current.

5.2 Attempt 1: fixed part on a filtered line
--------------------------------------------
Each starve device was to be split into a fixed part on a line filtered by
R and C and a control part carrying only the V-to-I's share, which is 32%
of the summing current at 0.5 VDD at tt. The filter's own resistor, worked
through the loop with 65% of the earlier ring's VBN gain (4.6 of
7.05 GHz/V at tt), gives the terms below, together with the diode noise
that the filter still passes (``build/ringnoise/tools/rcscan.py`` on the
VBN spectrum of the jitter notes' run final_tt_27c_1v80).

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 18 18

   * - R
     - C
     - tau
     - diode (ps)
     - resistor (ps)
   * - 20 kOhm
     - 100 pF
     - 2 µs
     - 1.06
     - 0.97
   * - 100 kOhm
     - 50 pF
     - 5 µs
     - 0.50
     - 0.93
   * - 300 kOhm
     - 30 pF
     - 9 µs
     - 0.30
     - 0.91
   * - 1 MOhm
     - 50 pF
     - 50 µs
     - 0.06
     - 0.31

A fixed part quiet enough to leave room for the control part needs 50 pF
and a time constant near 50 µs. The start-up sequence gives the bias 32
reference cycles (640 ns) before the band search counts, and the cold start
must lock within 20 µs, so the fixed current would still be settling
through the search and calibration. The attempt was dropped before any
netlist was drawn, because it trades the bias term for a start-up that the
architecture does not allow without a bypass port on the ring.

5.3 Attempt 2: fixed part as resistors
--------------------------------------
The fixed part of each starve device became a resistor in parallel with it,
from XP to VDD and from XN to VSS, so that no bias line carries the fixed
current and its share adds only the resistor's own thermal noise. The
bias lost R0 and now carries only the V-to-I current (174 µA at 0.5 VDD
at tt instead of 471 µA), and the NMOS diode and control devices moved to
L = 1 µm at a V_GS - Vth near 0.3 V. With xhigh_po resistors of 1.1 and
1.3 kOhm a cell and control devices of 10/1 and 26.5/0.3 µm (candidate
``c1``), the noise bench at tt gave 1.60 ps bias, 0.60 ps ring thermal and
0.42 ps ring flicker, 1.89 ps in all (direct, band 7 at 1.075 GHz, K_vco
215 MHz/V, VBN gain 0.58 GHz/V). These figures are not valid, for the
reason in 5.4.

Resistors near 6 kOhm a cell (candidate ``a1``) left the ring at 1.05 GHz
in band 0 at 0.5 VDD and with K_vco over frequency of 0.65 /V, because a
resistor's current falls with the node it discharges. The resistors were
brought down to near 1.1 kOhm.

5.4 xhigh_po in ngspice
-----------------------
The kit's xhigh_po model writes its body as a resistor whose value is an
expression of its own voltage. ngspice gives such a resistor no noise and
does not apply the temperature coefficients of its model card
(tc1 = -1.47e-3 /K, tc2 = 2.7e-6 /K²). The table below lists a 10 kOhm
xhigh_po against a 4.7 kOhm high_po (direct,
``build/ringnoise/exp/xhigh_temp.sp`` and ``xhigh_noise.sp``, tt).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - xhigh_po, w 1.41 l 6.8 µm
     - high_po, w 1.41 l 19.06 µm
   * - R at -40, 27 and 125 C
     - 10069, 10073 and 10049 Ohm
     - 4541, 4668 and 4941 Ohm
   * - noise at 100 kHz
     - 1.50 nV/√Hz (4kTR gives 12.9)
     - 8.80 nV/√Hz (4kTR gives 8.79)

Only the two heads of an xhigh_po are noisy in ``.noise``. Every xhigh_po
of this ring (R0, XRD, XRB, XRC and XRS) is therefore missing from the bias
term, although for the second cut they are small beside XND. The flat
fixed current of section 1 is the model's. With the card's coefficients
applied, R0 would fall by about 12% from 27 to 125 C and rise by about 11%
at -40 C, which widens the spread between the two extremes that the bank
must cover.

5.5 Attempt 3: fixed resistors of high_po
-----------------------------------------
Every resistor of the bias and of the ring cells moved to high_po, whose noise and
temperature coefficient ngspice does model, with the fixed resistors at
1.1 kOhm (w 2.85 l 8.6 µm) and 1.3 kOhm (l 10.5 µm) a cell, the control
devices at 12/1 and 32/0.3 µm, a 4/0.9 µm native and XRD at 2.3 kOhm
(candidate ``d1``). The noise bench at tt gave the terms below (direct,
band 7 at 1.124 GHz).

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Source
     - ps rms
   * - Ring, thermal
     - 0.82
   * - Ring, flicker
     - 0.44
   * - Bias path
     - 1.84
   * - Pump
     - 0.12
   * - Filter resistor
     - 0.65
   * - Reference
     - 0.20
   * - Total
     - 2.18

The frequency's gain from VBN fell from 6.47 to 0.70 GHz/V and that from
VBP became -1.05 GHz/V, with K_vco 239 MHz/V through the two lines against
239 MHz/V measured. XND's flicker still sets most of VBN (8.6 nV/√Hz at
3.2 MHz), then XM1 and XM2 at 5.0 nV/√Hz each. Note that the poly
resistors carry no 1/f noise in the kit's models, so the ring flicker term
of this candidate holds only the switches and control devices.

The same candidate fails the range. The direct runs below give band 0, 7
and 15 at 0.3, 0.5 and 0.7 VDD.

.. list-table::
   :header-rows: 1
   :widths: 24 22 22 22 10

   * - Point
     - band 0 (GHz)
     - band 7 (GHz)
     - band 15 (GHz)
     - spread (%)
   * - tt, 27 C, 1.80 V
     - 1.630, 1.761, 1.875
     - 1.038, 1.127, 1.208
     - 0.617, 0.671, 0.722
     - 8.7
   * - ss, 125 C, 1.71 V
     - 1.199, 1.278, 1.347
     - 0.726, 0.779, 0.827
     - too slow for the run
     - 10.0
   * - ss, -40 C, 1.71 V
     - 1.029, 1.142, 1.246
     - 0.621, 0.693, 0.760
     - too slow for the run
     - 5.5
   * - ff, 125 C, 1.89 V
     - 2.466, 2.600, 2.706
     - 1.665, 1.766, 1.853
     - 1.016, 1.079, 1.137
     - 9.1

The spread column is that of band 7, or band 15 at ff, 125 C, from the
parabola through the three levels. Band 15 at 0.3 VDD runs at 1.016 GHz
at ff, 125 C, above the 0.9 GHz that the range needs, and ss, -40 C leaves
band 0 only 13% above 1.1 GHz. Band 0 over band 15 at 0.5 VDD is 2.63 at
tt against 2.96 for the second cut in a direct run, because the
resistor's current falls as its node falls and the frequency then follows
the bank's capacitance less closely. With a 3/0.9 µm native and about 14%
more resistance (candidate ``e1``), band 15 at 0.3 VDD was still
0.949 GHz at ff, 125 C, and the window-end slopes of band 7 there were
still concave (spread 11.1%). Shifting every band down to meet ff, 125 C
would take band 0 at ss, -40 C below 1.1 GHz, so the bank would need about
8% more span, or the ring less spread.

5.6 What remains
----------------
The following are not met by the second cut, which stays in place:

- the bias term of 8.1 to 12.1 ps against 1.5 ps, and with it the total of
  9.3 to 12.9 ps against 9 ps (section 5.1);
- a bias term that holds every resistor, since ngspice leaves the body of
  an xhigh_po silent (5.4).

Attempt 3 removes most of the bias noise, at 1.84 ps bias and 2.18 ps in
all at tt, but it misses the range at ff, 125 C and has only been run at
tt for noise. Carrying it on needs a wider bank span or a smaller share of
resistor current, a longer control diode (its flicker still leads), and a
check that the VBN line's pole stays above 30 MHz.
