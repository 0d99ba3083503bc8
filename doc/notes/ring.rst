=====================================
Ring oscillator, third cut
=====================================

1. Design
=========

The ring is three current-starved inverters, each node carrying six cells
of the stage, six copies of the band bank and six copies of a fixed MIM load.
A replica stage is one such cell, so the dead-zone and pump-pulse replicas
are the ring node divided by six in the same model bins and at every cap
corner.

Each starve device has a high_po resistor beside it, which carries the fixed
part of the stage current. The starve devices carry only the control part,
mirrored from the summing node VSUM of a flipped voltage follower (XM1 held
by XCG), where a native follower turns VCTRL into current. No bias line
carries the fixed current, so the diode XND and the mirrors set only the
control share, and the resistors add only their own thermal noise.
Extrapolated to no V-to-I current, band 7 at tt would run at 0.82 GHz
against 0.99 GHz at 0.5 VDD, so the resistors set about four fifths of the
frequency.

The block's parts are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Design
   * - Stage cell
     - starve PMOS 36/0.3 with 1.43 kOhm of high_po beside it, starve NMOS
       10.8/0.8 with 1.20 kOhm beside it, switches PMOS 10/0.15 and LVT
       NMOS 3.4/0.15, 2 fF of wire
   * - Bank
     - 15 thermometer MIM units a cell, 3.2 fF growing by 7.5% a unit
       (83 fF in all), NMOS switches to VSS
   * - Fixed load
     - 15.7 fF of MIM a cell
   * - V-to-I
     - native NMOS (nfet_03v3_nvt 1.7/0.9) follower with 0.6 kOhm of high_po
   * - Bias mirrors
     - XM1 and XM2 44/0.3, 4.9:1 to the starve PMOS of a node, and XND
       12.8/0.8, 5.1:1 to the starve NMOS of a node
   * - Replica bias
     - VBPR and VBNR through 10 kOhm of high_po and 0.3 pF from VBP and VBN
   * - Replica inputs
     - 1.6 kOhm of high_po in series with DZU_IN and DZD_IN, 1.1 kOhm with
       TP_IN
   * - Tap dummies on N1 and N2
     - copies of the divider's INV1, the clkbuf input stage and the
       sampler's native follower (2/0.5, five fingers) with a 10 kOhm
       high_po sink

Every resistor of the ring is high_po, whose body ngspice models with its
noise and with the temperature coefficients of its card (tc1 0.514e-3 /K,
tc2 1.22e-6 /K²). Its body resistance rises by about 9% from -40 to 125 C,
so the fixed current falls when hot, which offsets part of the ring's own
speed-up at a fixed current. The fixed current also follows the kit's res
corners (325 Ohm/sq, +14% and -15%).

The native's operating point over the window is listed below (direct
operating points of the ring, ``build/ring3/tools/vi.sh``, 2026-12-20).
Its narrow width makes 1/gm comparable with the degeneration, so the
V-to-I is convex. That offsets the ring's concave f(I), which is strongest
in the fastest lockable bands at ss and 125 C.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Point
     - I at 0.3 VDD (µA)
     - I at 0.7 VDD (µA)
     - V_GS - Vth at 0.3 VDD (V)
     - gm/Id at 0.3 VDD (/V)
   * - tt, 27 C, 1.80 V
     - 58.0
     - 180.7
     - 0.46
     - 3.0
   * - ss, 125 C, 1.71 V
     - 44.2
     - 128.2
     - 0.50
     - 2.8
   * - ss, -40 C, 1.71 V
     - 48.1
     - 177.4
     - 0.34
     - 3.9
   * - ff, -40 C, 1.89 V
     - 77.4
     - 244.0
     - 0.45
     - 3.0
   * - ff, 125 C, 1.89 V
     - 65.8
     - 174.1
     - 0.61
     - 2.2

The summing node sits 0.28 to 0.50 V below VDD over the window at these
points, and XM1 keeps at least 0.12 V above its saturation voltage at
0.7 VDD, the least at ss, -40 C (operating points of
``build/ring3/tools/xm1.sp``). The bias lines' responses to VCTRL, from an AC run at 0.5 VDD with the ring at
its operating point (``build/ring3/tools/ac.sh``), fall by 3 dB at 46 MHz
or above on VBN and 92 MHz or above on VBP, the lowest at ss and 125 C.
These are estimates, because the switching ring loads the lines with a
cycle-averaged capacitance that the operating point does not hold.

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
       pulser, after one priming pulse at 5 ns

The priming pulse is needed because the off units of a replica's bank hold
their floating plates at the operating point's level (0 V) until the first
edge, which pushes them to about -0.6 V and ran 15 to 25% slow. In the loop
the replicas switch every reference cycle, so the plates sit at their
running level.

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
inside it, sizes each window for the slowest ring of the design (ss, -40 C,
1.71 V, with 15% margin) and the time step for the fastest (ff, 125 C,
1.89 V), and returns the frequencies in the order asked. Each level starts
with 3 ns for the ring and its bias to settle. Six points on three levels
(``build/ring3/fitcheck.py``, runs ``f_fit3`` and ``f_fit3_ssh`` under
``build/ring3``, 2026-12-20) took 4.4 CPU-seconds a point at tt and 4.7 at
ss, 125 C on a loaded machine, and agreed with the ring bench within 0.16%
and 0.25%.

3. Results
==========

All figures below are from schematics with estimated wire loads, printed by
the ring bench through ``signoff sim`` with ``build/ring3/dev.toml``, which
includes the project's configuration, on 2026-12-20, with ``--samples 0``
unless a row says otherwise. The extremes of temperature are the limits
file's corners with ``--at temp=-40`` or ``--at temp=125``, and the ff,
125 C, 1.71 V row adds ``--at vdd=1.71``. The crossing rows use the two
extra corners of ``build/ring3/cross.toml``: ff transistors at 1.89 V and
-40 C with high resistors and capacitors, and ss transistors at 1.71 V and
125 C with low ones. Each row names its run folder under ``build/ring3``.

The range, overlap and gain at each point are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 10 8 8 9 11 8 10 9

   * - Point
     - Run
     - low_ghz
     - high_ghz
     - overlap_pct
     - kvco_mhz_per_v (band)
     - kvco_spread_pct
     - ring_power_mw
     - ring_cpu_s
   * - tt, 27 C, 1.80 V
     - f_tt
     - 0.515
     - 1.687
     - 11.60
     - 246.1 (7)
     - 1.51
     - 5.06
     - 78
   * - tt, 5 samples
     - f_tt_mc
     - 0.511 to 0.520
     - 1.674 to 1.703
     - 11.48 to 11.63
     - 243.4 to 249.3 (7)
     - 1.39 to 2.79
     - 5.01 to 5.10
     - 64 to 100
   * - ss, 125 C, 1.71 V
     - f_ssh
     - 0.354
     - 1.219
     - 7.48
     - 211.0 (2)
     - 4.52
     - 3.77
     - 75
   * - ff, -40 C, 1.89 V
     - f_ffc
     - 0.797
     - 2.433
     - 13.57
     - 261.0 (13)
     - 1.88
     - 7.08
     - 79
   * - ss, -40 C, 1.71 V
     - f_ssc
     - 0.308
     - 1.170
     - 17.88
     - 338.4 (1)
     - 2.43
     - 3.48
     - 71
   * - ff, 125 C, 1.89 V
     - f_ffh
     - 0.827
     - 2.333
     - 5.81
     - 165.8 (13)
     - 1.41
     - 7.57
     - 72
   * - ff, 125 C, 1.71 V
     - f_ffh171
     - 0.758
     - 2.102
     - 5.65
     - 177.0 (12)
     - 2.13
     - 5.60
     - 63
   * - ff, -40 C, 1.89 V, high R and C
     - f_ffrc
     - 0.471
     - 1.921
     - 15.92
     - 311.5 (7)
     - 1.83
     - 6.20
     - 75
   * - ss, 125 C, 1.71 V, low R and C
     - f_ssrc
     - 0.587
     - 1.532
     - 5.40
     - 172.5 (7)
     - 4.18
     - 4.30
     - 60

The duty cycle and replica match of the same runs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Point
     - duty (%)
     - replica_stage_err_pct
     - replica_pulse_err_pct
   * - tt, 27 C, 1.80 V
     - 48.3 to 48.5
     - 5.63
     - 2.75
   * - tt, 5 samples
     - 47.5 to 50.7
     - 4.97 to 6.67
     - 2.77 to 3.46
   * - ss, 125 C, 1.71 V
     - 47.8 to 48.1
     - 11.18
     - 5.80
   * - ff, -40 C, 1.89 V
     - 48.7 to 48.9
     - 7.28
     - 1.66
   * - ss, -40 C, 1.71 V
     - 48.0 to 48.3
     - 6.44
     - 1.89
   * - ff, 125 C, 1.89 V
     - 48.9 to 49.2
     - 5.53
     - 6.61
   * - ff, 125 C, 1.71 V
     - 48.3 to 48.5
     - 4.97
     - 5.82
   * - ff, -40 C, 1.89 V, high R and C
     - 48.6 to 48.9
     - 7.65
     - 4.46
   * - ss, 125 C, 1.71 V, low R and C
     - 47.9 to 48.1
     - 6.77
     - 3.21

The range 0.9 to 1.1 GHz is covered at every point, with the least margin
at ss, -40 C (band 0 at 1.170 GHz) and ff, 125 C, 1.89 V (band 15 at
0.827 GHz). The smallest overlap lies in the first or the last pairs of
bands. At ff, 125 C the fast bands now keep their positive slope up to
2.3 GHz, and the overlap there is 5.8%, against -4.0% for the second cut.
The local K_vco stays within 5% of its window's mean in every lockable band
at every point. A replica stage runs slow in the fastest lockable bands and
fast in the slowest (1.11 of T/6 at ss, 125 C and 0.94 at tt), because its
input edge through the fixed resistor does not scale with the period.

The bank gate bench (``benches/bankgate.sp``, ``signoff sim
build/ring3/dev.toml bankgate3 --corner tt_27c_1v80``, run ``f_bankgate``)
steps unit 7 at 0.5 VDD from 0.98885 to 0.92368 GHz. Its 10% and 90%
points lie at 0.832 and 1.087 V of gate, and its peak df/dV_gate is 7.96
times the mean over the gate's swing (288 MHz/V), against 9.49 for the
second cut.

3.1 Jitter estimate
-------------------
The noise bench (``benches/fits/noise.py``, nominal loop, N = 20, the band
nearest 1 GHz at 0.5 VDD) was run on the final ring by
``signoff sim build/ring3/dev.toml rnoise3 --corner CORNER --samples 0`` on
2026-12-20. ngspice has no periodic noise analysis and its devices are
silent in a transient, so these are estimates from the simulated ISF,
frequency gains and ``.noise`` spectra. Its results are listed below
(ps rms, ring subcircuit 9d22680a0114, run folders ``n_CORNER``). The same
runs on a quieter machine an hour earlier took 95 to 120 CPU-seconds
(``prev_n``).

.. list-table::
   :header-rows: 1
   :widths: 20 10 8 8 8 8 8 8 8 8

   * - Corner
     - Band, GHz
     - Ring thermal
     - Ring flicker
     - Bias path
     - Pump
     - Resistor
     - Reference
     - Total
     - CPU s
   * - tt_27c_1v80
     - 7, 1.000
     - 0.73
     - 0.54
     - 2.53
     - 0.12
     - 0.65
     - 0.20
     - 2.77
     - 180
   * - ss_125c_1v71
     - 2, 1.003
     - 1.12
     - 0.55
     - 2.49
     - 0.14
     - 0.79
     - 0.20
     - 2.91
     - 162
   * - ff_n40c_1v89
     - 13, 1.022
     - 0.57
     - 0.51
     - 2.44
     - 0.12
     - 0.53
     - 0.20
     - 2.63
     - 202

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
     - 252.4
     - 0.78
     - -1.01
   * - ss_125c_1v71
     - 216.8
     - 0.65
     - -0.91
   * - ff_n40c_1v89
     - 267.2
     - 0.91
     - -1.08

The estimate is 2.6 to 2.9 ps at the three corners, against the
specification's 9 ps and its 7 ps stretch at tt. The gain from VBN fell
from 6.5 to 0.78 GHz/V at tt against the second cut, and the bias term from
10.7 to 2.5 ps. The bias term still exceeds the 1.5 ps that the SSPLL
architecture, section 7, gives the filter resistor and the bias together,
although the total stays well inside the 6.5 ps of that budget. The thermal
and flicker terms rest on eight frozen instants of the cycle and are good to
about a factor of 2 ("Jitter estimate", section 3).

4. Second cut, changes and failures
===================================

This section and section 5 record the second cut, which the third cut
replaces. Its fixed resistor R0 and its bias resistors were xhigh_po, whose
simulated resistance ignores the temperature coefficients of its model card
and whose body is silent in ``.noise`` (section 5.4). Its range at the
temperature extremes and its bias term were therefore optimistic.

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

5. Bias-path noise on the second cut
====================================

The jitter estimate of the second cut was over the specification's 9 ps,
and its bias term far over the 1.5 ps that the SSPLL architecture, section
7, gives the filter resistor and the bias together. Three changes were
tried on it. None of them both met the bias budget and kept the ring's
range, and attempt 3 was carried into the third cut (section 6).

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
bench was therefore run again on the second cut, by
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
of the second cut (R0, XRD, XRB, XRC and XRS) is therefore missing from its
bias term, although they are small beside XND. The flat fixed current of
the second cut is the model's. With the card's coefficients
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

5.6 Outcome
-----------
The second cut missed the specification's jitter, with a bias term of 8.1
to 12.1 ps and a total of 9.3 to 12.9 ps (section 5.1), and its bias term
left out the body of every xhigh_po (5.4). Attempt 3 removed most of the
bias noise, at 1.84 ps bias and 2.18 ps in all at tt, but missed the range
at ff, 125 C. It needed a wider bank span and a check that the VBN line's
pole stays above 30 MHz, which section 6 gives.

6. Third cut, changes and failures
==================================

The third cut carries attempt 3 of section 5.5 into a ring that meets the
ring figures again. Each entry gives what failed, its cause, the fix and the
run that showed it. Runs named "direct" are ngspice runs of a candidate ring
with clkbuf into 100 fF, by
``python3 build/ring3/tools/ex3.py CANDIDATE CORNER TAG``, with 11 ns
transients from the operating point and the frequency over rising edges 3
to 6, so they read about 1 to 4% fast against the ring bench, which has the
sampler and the divider's input on RING. Their corners are tt, ss 125 C
1.71 V, ss -40 C 1.71 V, ff -40 C 1.89 V and ff 125 C 1.89 V with the res
and cap corners of the limits file. The candidates are
``build/ring3/cand/gN.spice``, written by ``build/ring3/tools/gen3.py``,
and the run folders are ``build/ring3/exp/TAG``. Runs named ``bN_POINT`` or
``f_POINT`` are the ring bench through ``signoff sim`` with
``build/ring3/dev.toml``. All runs are of 2026-12-20.

6.1 Bank span
-------------
With the bank of the second cut, candidate d1 ran band 0 over band 15 at
2.63 (section 5.5), short of the spread between ss, -40 C and ff, 125 C.
The units were raised to 3.04 fF graded by 7.48% (candidate ``g1``), which
gave a ratio of 2.89 at tt, band 15 at 0.884 GHz at 0.3 VDD at ff, 125 C
and band 0 at 1.207 GHz at 0.7 VDD at ss, -40 C (direct ``g1_tt``,
``g1_ffh``, ``g1_ssc``). The resistor's own share of the current makes the
frequency follow the capacitance less closely than a current source would,
so the bank needs a wider span than the frequency ratio it must cover.

6.2 Concave slopes at ss, 125 C
-------------------------------
With the native of d1 (4/0.9) the window-end slopes at ss, 125 C were
concave, with a spread of 14.5% in band 0 and 11.9% in band 3 (direct
``g1_ssh``), because the ring's delay there holds the largest share of
switch delay that does not follow the current. The V-to-I was made convex
through the native's 1/gm and the switch delay was cut. The steps are listed
below (direct, ss, 125 C).

.. list-table::
   :header-rows: 1
   :widths: 16 52 16 16

   * - Candidate
     - Change
     - Spread, band 1 or 0 (%)
     - Spread, band 3 (%)
   * - g1
     - native 4/0.9, 2.3 kOhm
     - 14.5 (band 0)
     - 11.9
   * - g3
     - native 2.5/0.9, 1.6 kOhm
     - 11.4 (band 0)
     - 8.7
   * - g4
     - native 2/0.9, 1.3 kOhm
     - 8.3
     - 6.5
   * - g6
     - g4 with starve devices 36/0.3 and 13.5/1 for more K_vco, resistors
       2% longer
     - 10.6
     - 8.5
   * - g7
     - g6 with native 1.5/0.9, 0.6 kOhm
     - 7.7
     - 5.6
   * - g8
     - g6 with switches 10/0.15 and 3.4/0.15
     - 8.1
     - 6.1
   * - g9
     - both
     - 5.3
     - 3.2

The kit's native has no model bin above L = 0.9 µm (candidate g5 at
4/1.8 µm stopped with "could not find a valid modelname"), so its width is
the only way to raise 1/gm. The wider switches cost about 4% of the bank's
span, which 6.3 took back.

6.3 Range margin
----------------
Candidate g9 ran band 15 at 0.874 GHz at 0.3 VDD at ff, 125 C (direct
``g9_ffh``), 3% inside the range. The fixed resistors were lengthened by
3.5% and the units raised to 3.2 fF (g10), which gave 0.829 GHz there and
1.175 GHz for band 0 at 0.7 VDD at ss, -40 C (direct ``g10_ffh``,
``g10_ssc``). The ring bench then read ss, -40 C at 1.122 GHz, 2% inside
(``b2_ssc``), because the sampler's follower and the divider's input on RING
slow it by about 4%. The resistors were shortened again by 5% (g13), for
1.139 GHz there (``b3_ssc``).

6.4 VBN pole
------------
With XND at 16/1 µm, the starve NMOS at 13.5/1 µm and the replica bias
through 7.2 kOhm, the VBN line fell by 3 dB at 30.7 MHz at ss, 125 C (g10,
``build/ring3/tools/ac.sh``),
against the 30 MHz that the path from VCTRL needs above the loop's
crossover. Both moved to L = 0.8 µm at the same W/L (g11), for 37.9 MHz. The
shorter devices put the jitter estimate at tt from 2.77 to 2.95 ps (direct
``g10n_tt`` and ``g11n_tt``, bias term 2.49 and 2.63 ps).

6.5 Replica inputs
------------------
The xhigh_po input resistor of the pump-pulse replica (XRT) stopped the
detector benches' operating point at ff, 125 C, 1.71 V and at ss with low
res and cap, with "out of range for ^" in the voltage term of its body
("Sub-sampling detector, second cut", section 5.10). Every resistor of the ring, the replica
inputs and the replica bias included, is now high_po, whose body is a plain
resistor. The ring bench ran at ff, 125 C, 1.71 V and at both crossings with
the replica run complete (``f_ffh171``, ``f_ffrc`` and ``f_ssrc``).

6.6 Replica match
-----------------
With the wider switches and the input resistors of the second cut (2.0 and
1.4 kOhm), the replica errors were 15.4% and 14.6% at tt and 28.8% and
23.8% at ss, 125 C (``b1_tt_27c_1v80``, ``b1_ss_125c_1v71``). The resistors were lowered to 1.6
and 1.1 kOhm (``b2_tt``: 9.3% and 13.4%). The first lockable band of every
replica run was still the worst by far, at 1.29 of T/6 at ss, 125 C against
1.14 in the next band (``b1_ss_125c_1v71``).

A direct run of the replica deck with the band held (``build/ring3/exp/rep``)
showed that only the first edge after the start is slow: one stage took
208 ps there, and 168 ps on an edge after 16 ns of idle, close to a
reference cycle. The plates between each off unit's MIM and its switch
float, and they sit at 0 V at the operating point. The first falling edge
of the replica's output pushes them to -0.6 V, where the switch's junction
conducts and the unit loads the stage. After that edge they settle to
about 1.04 V with the output high. The bench now gives the replicas one
pulse inside the settle (section 2), after which the errors of the final
ring are 5.6% and 2.8% at tt and 11.2% and 5.8% at ss, 125 C (``f_tt``,
``f_ssh``).

6.7 Replica bias capacitor
--------------------------
Every replica edge kicks VBNR by about 30 mV through 0.3 pF at ss, 125 C
(direct run in ``build/ring3/exp/rep``), while the drains of the replica
stages' starve NMOS swing by up to 0.46 V. A 1 pF capacitor through 5 kOhm was
tried (g13 to g15). It moved the replica errors by about 1% either way and loaded
VBN enough to put its pole at 26 MHz at ss, 125 C (g15, ``ac.sh``), so the
replica bias went back to 10 kOhm and 0.3 pF (g16, 46 MHz).

6.8 K_vco
---------
With the native at 1.5/0.9 the ring bench gave 224.7 MHz/V at tt
(``b3_tt``). At 1.8/0.9 it gave 255.9 MHz/V at tt and 351.3 MHz/V at ss,
-40 C (``b4_tt``, ``b4_ssc``), the latter over the 350 MHz/V that the loop
budget allows at any corner. The final 1.7/0.9 gives 246.1 and 338.4 MHz/V
(``f_tt``, ``f_ssc``).

6.9 Tap dummies
---------------
The sampler's RING input is now a native follower (2/0.5 µm, five fingers)
on a sink of about 200 µA, in place of the first cut's switch. The tap dummies on N1
and N2 copy it with a 10 kOhm high_po sink, because ``ring_tapload`` has
no bias port. Without a sink the dummy's source would charge to the peak
of the node and leave the gate nearly unloaded. Every candidate from g1 on
carries these dummies.

6.10 Bench and fit
------------------
The ring gains up to 41% of its frequency a volt of VCTRL (band 15 at ss,
-40 C, 0.308 to 0.395 GHz in ``f_ssc``), over the 40% that the bench's time
step allowed for. The bound is now 45%. The fit's period bounds were taken
again from band 0 and band 15 of the final ring at ss, -40 C and at
ff, 125 C (``f_ssc``, ``f_ffh``), giving 1.25 and 3.73 ns for the slowest
windows and 0.373 and 0.928 ns for the fastest steps, margins included.
With the larger step, and a ring that costs less a step (the ring bench
took 60 to 100 CPU-seconds against 101 to 158 for the second cut), the fit
fell from 8.3 to 3.4 CPU-seconds a point at tt (``prev/f_fit``). The same
fit took 5.3 CPU-seconds a point when the machine was busier (``f_fit``),
so the start of each level was cut from 5 to 3 ns, which gave 4.4 at the
same load (``f_fit3``) and moved no point by more than 0.06% against the
5 ns start.

6.11 What remains
-----------------
The bias term of the jitter estimate, 2.4 to 2.5 ps, is over the 1.5 ps that
the SSPLL architecture, section 7, gives the filter resistor and the bias
together, although the total of 2.6 to 2.9 ps meets the specification and
its stretch at every corner run. The fixed current follows the high_po
resistor's corner and temperature, so it is not the low-TC source that the
architecture's block rules name. The bank's span covers the resulting
spread with at least 6% margin at both extremes.
