=====================
Loop model and bench
=====================

1. Design
=========

The loop model (``sspll/model.py``) advances the loop one reference period
at a time. The ring's phase is integrated from its measured tuning
f(band, VCTRL), the filter is updated exactly for the two pumps' currents,
the sub-sampling detector delivers the measured charge Q(e) of its
whole-period curve, and the helper's detector lets through the part of an
UP or DN pulse that outlasts the measured dead zone, at the pump's measured
current and with its measured fixed charge a pulse. The detector's latch
makes every pulse whole ("Helper loop, bank drivers and control-voltage
side", section 1), so a pulse that closes early still delivers the least
charge that the dead-zone fit measures for a whole pulse. The pump's memory is
modelled as

    Q_k = (1 − a) Q(e_k) + a Q(e_(k−1))

with the share a read from the detector bench, and the first pulse after
the pump has idled delivers its own measured share b of Q(e). The window
comparators decide on VC1 at each clock edge against their measured
thresholds and hold their outputs while the presets drive.

Every parameter is measured at the corner by the bench that runs the model,
in one ngspice thread each. The fits are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Parameter
     - Source
   * - R, C1, C2
     - ``benches/fits/filter.py``: an AC run of the whole top at the lock
       band and VCTRL with every block connected, the SSPD pump enabled and
       idle and the helper's flops held in reset, its impedance at VCTRL from
       100 kHz to 50 MHz fitted by R, C1 and C2. A fit that leaves more than
       3% unexplained stops the bench. The filter alone is measured beside
       it as a check.
   * - f(band, VCTRL)
     - ``benches/fits/ring.py``, every band at 0.5 VDD and the bands near
       0.9, 1.0 and 1.1 GHz at 0.3 and 0.7 VDD, with the sampler, divider
       and clock buffer on the ring
   * - Q(e), a, b
     - ``benches/fits/detector.py`` at 26 trim units: the ring's edge
       stepped a sixteenth of a period a cycle over one whole period, RING
       toggling for six periods before each sample, then two jumps held for
       two cycles each for a; b is the first cycle's charge over the
       second's at the same offset
   * - sampling, pulse and REFD delays
     - the same run: REF's rise to SMP's fall, SMP's fall to PMP's rise,
       and REF's rise to REFD's rise with REFD loaded by the two flops it
       clocks
   * - divider delay
     - ``benches/fits/divider.py``: the divider at N = 20 on a stand-in of
       the ring node, from the input threshold's crossing to DIV
   * - window thresholds and delay
     - ``benches/fits/monitor.py``: VC1 stepped by 1 mV a cycle through
       each threshold of two vcmon copies
   * - presets
     - ``benches/fits/presets.py``: the settle bench's deck, the levels and
       the time constant that takes the slowest step to 1 mV in the time
       measured
   * - dead zone, helper current, fixed and least charge a pulse, leakage
     - ``benches/fits/deadzone.py`` with the ring's replica stages, the
       charge line against the lead beyond the zone's opening; the model
       adds each pulse's fixed charge to C2 as the pulse opens and tops a
       short pulse up to the least charge as it closes
   * - noise
     - ``benches/fits/noise.py`` (model bench only), see the jitter notes

The REFD to DIV skew is not placed; it follows from the measured sampling,
REFD and divider delays and the curve's lock point.

The bandwidth and margin come from the sampled loop (``sspll/loopgain.py``).
The pump's charge lands once a reference period, d after the sample and w
long, and the filter's response is summed at the sampling instants:

    L(z) = S D(z) K_vco / f_vco G(z),  D(z) = 1 − a + a z^−1
    G(z) = 1 / C [T z / (z − 1)² + (tz − tp − d − w/2) / (z − 1) − (tz − tp) E r / (z − r)]

with C = C1 + C2, tz = R C1, tp = R C1 C2 / C, r = e^(−T/tp) and E the
pulse's spread of the pole's decay. The closed loop is L / (1 + L) at
z = e^(j2πfT) and the bandwidth its −3 dB point below f_ref / 2. The plan's
continuous loop with a zero-order hold's lag, e^(−sT/2), is kept beside it
(``sampled=False``); on the plan's nominal values it overstates the
bandwidth by 13% and understates the margin by 5.6°
(``tests/test_loopgain.py``).

The benches that use the model are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Bench
     - Runs
   * - ``model``
     - the fits, cold starts at N = 18, 20 and 22 with the RTL in cocotb,
       bandwidth and margin at both window ends of each cold start's band
       with its trim held, and the jitter estimate and SNR penalty at the
       state of lowest bandwidth
   * - ``gain``
     - the same without the jitter estimate; it carries the rows at the
       crossings and the filter fault
   * - ``loop``
     - the same fits and cold starts, then the specification's two runs
       (section 3.7 and 3.12)

2. Results
==========

The figures below are from design runs of 2026-12-21 on the tree committed as feede30
with ``TRIM_GAIN`` = 51 (``signoff sim signoff/sspll.toml BENCH --corner C``;
the crossings with ``--at``). CI repeats them; README, section 2, gives
CI's.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt_27c_1v80
     - ss_125c_1v71
     - ff_n40c_1v89
   * - whole top's R, C1, C2 (filter alone)
     - 18.67 kΩ, 24.76 pF, 0.845 pF (18.67, 24.04, 0.700)
     - 22.31 kΩ, 27.80 pF, 0.947 pF (22.32, 27.01, 0.789)
     - 15.62 kΩ, 21.88 pF, 0.749 pF (15.62, 21.23, 0.616)
   * - impedance at VCTRL at the N = 20 crossover, whole top against the
       filter alone
     - 18.22 kΩ at −20.9° at 1.64 MHz, −1.0%
     - 20.86 kΩ at −22.6° at 2.25 MHz, −1.7%
     - 15.41 kΩ at −21.5° at 1.92 MHz, −0.9%
   * - bandwidth, MHz (sampled loop)
     - 2.53 to 2.80
     - 3.60 to 4.12
     - 2.89 to 3.13
   * - phase margin, deg (sampled loop)
     - 62.4 to 62.8
     - 57.5 to 59.4
     - 62.5 to 62.6
   * - the same with a hold's lag: bandwidth, margin
     - 2.77 to 3.08 MHz, 57.7 to 58.4°
     - 3.91 to 4.41 MHz, 51.2 to 53.7°
     - 3.17 to 3.44 MHz, 57.5 to 57.8°
   * - trim at N = 18, 20, 22, units
     - 23, 24, 24
     - 29, 30, 30
     - 21, 21, 21
   * - memory share a, first pulse b
     - 0.439, 0.364
     - 0.506, 0.540
     - 0.298, 0.339
   * - sampling, pulse, REFD and divider delays, ps
     - 498, 274, 843, 389
     - 624, 380, 1099, 513
     - 408, 206, 682, 306
   * - window thresholds, V; decision delay, ns
     - 0.5405, 1.2605; 0.57
     - 0.5135, 1.1975; 0.83
     - 0.5675, 1.3235; 0.43
   * - preset time constant, ns
     - 5.20
     - 6.96
     - 3.64
   * - cold lock, µs
     - 11.76 to 12.12
     - 11.94 to 12.66
     - 11.64 to 12.18
   * - jitter estimate, ps; SNR penalty, dB
     - 3.21; 0.107
     - 2.84; 0.084
     - 2.66; 0.074
   * - model bench CPU, s
     - 390
     - 371
     - 493

At the crossings the gain bench gave 1.31 to 1.43 MHz and 64.0 to 64.5° at
ss, −40 °C, 1.71 V and 2.47 to 2.73 MHz and 62.7 to 62.8° at ff, 125 °C,
1.71 V (gain bench runs of the same day, 267 and 269 CPU-s). The slow and
cold crossing misses 2 MHz, because the detector's gain there is the
lowest and the trim sees K_vco only; that is the next work's (the detector's
gain measured on chip), and the row stands on the pending list.

The loop bench in the CI run of commit 28a7468 (which carries the two
changes of section 3.14) gave the figures below; its settling runs repeat
those of the design runs on the tree of feede30 to within 0.6 ppm and 0.2 ps.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (run)
     - tt_27c_1v80
     - ss_125c_1v71
     - ff_n40c_1v89
   * - ``start_error_ps`` (settling)
     - 129.3
     - 127.1
     - 140.6
   * - ``lock_freq_ppm`` (settling, last 10 cycles before the step)
     - 21.6
     - 2.8
     - 15.5
   * - ``lock_wander_ps`` (settling)
     - 4.04
     - 1.58
     - 4.61
   * - ``step_error_pct`` over the pull-in and over the 25 ps step
     - 19.7, 40.1
     - 34.4, 114.0
     - 21.3, 69.3
   * - settled edge against the sampling instant, ps: detector curve;
       settling run; end of the ten cycles
     - −83.1; −75.7; −55.2
     - −118.1; −108.2; −57.0, still moving
     - −84.6; −81.1; −63.1
   * - correction slope, µV a ps (ten cycles)
     - +9.0
     - +6.5
     - +8.6
   * - ``power_mw`` (ten cycles)
     - 7.30
     - 5.74
     - 9.51
   * - ``loop_cpu_s``
     - 1579
     - 1344
     - 1733

The lock rows hold at every corner. The comparison, now able to fail, is
missed at every corner. Over the pull-in the first cycle still differs
most with the first pulse from idle at its measured share (at tt the run
moves −0.9 ps in the first cycle, the model −3.9 ps with b = 0.364 and
−7.0 ps with the memory's 1 − a), and from the second cycle the increments
agree within 2 ps until the tail. After the
step the run's edge returns 1.4 (tt) to 2.1 (ss) times more slowly than the
model's, and to a point 3 to 10 ps later than the curve's zero, so near lock
the settling run's detector has 0.5 to 0.7 of the bench's slope. The
settling run's ring node is a shaped source through 50 Ω with a mirrored
falling edge, the bench's is driven by ring stages, and the ten cycles on
the transistor ring hold the edge 20 to 50 ps later again; which of the
three the model should follow is open (pending items ``model_agreement``
and ``settle_lock_point``).

3. Failures met
===============

3.1 Detector curve with five zero crossings
-------------------------------------------
With the detector's third cut the bench stopped at every corner with
"5 zero crossings of positive slope, expected 1". The swept charges were
corrected for the memory by the exact inverse S_k = (Q_k − a S_(k−1)) /
(1 − a), which grows as (a / (1 − a))^k and diverges for a share above 0.5
(0.586 at the first jump at tt). The settled curve is now the least-squares
solution of the memory equation with a small penalty (0.01) on its second
difference. Its tests check a swept sine with shares of 0.2 and 0.6
against the settled curve.

3.2 Memory share differs with direction
---------------------------------------
The two jumps give different shares (0.586 falling and 0.210 rising at tt).
The cause was not measured, and a follower that charges the hold faster
than it discharges it would give such a difference. The model takes their mean as the small-signal share. The jumps are half a
period and a quarter period, far larger than an error in lock, so the share
near lock is not measured directly.

3.3 Bandwidth near the top of the window
----------------------------------------
With ``TRIM_GAIN`` = 52 the states spread from 3.28 MHz (ff) to 4.82 MHz
(ss), with 51.9° of margin at ss. ``tools/derive_trim_gain.py`` repeats the
logic's trim rule on exact counts from each corner's fits and gave 2.66 to
3.80 MHz and at least 56.2° at 42, and the model runs at 42 of 2026-12-20 kept every
state in its rows. The constant was derived again for the third form of the
model (3.13).

3.4 Logic cases without the memory
----------------------------------
The logic bench's parameter sets in ``tests/cases/`` had no
``detector.memory`` after the model gained it, and CI failed on loading
them. They now carry a share of 0, so the logic's cases keep the plant they
were written for.

3.5 Transistor loop started off frequency
-----------------------------------------
The first whole-loop runs with the final blocks (design runs of
2026-12-20, ``signoff sim signoff/sspll.toml loop``) did not lock within
their 23 and 24 cycles at tt and ss. From the first edge the ring's error
fell by 60 to 80 ps a cycle, the helper fired three to five times, and the
lock figures read 408 and 456 ppm and 237 and 214 ps of wander. With the
pumps off, the ring of the whole loop ran 2530 ppm (tt), 3410 ppm (ss) and
2110 ppm (ff) faster than the model's fit at the preset VCTRL, so the run
started with a frequency step as well as the phase step, and the step was
beyond what the detector pulls in within its range. Most of the
difference was later traced to the off units' plates (3.6). The loop bench
now reads the ring's frequency on its set-up run and corrects the preset VCTRL by the fitted
K_vco until the free-running ring is within 100 ppm of N·f_ref, at most
three times. The model is started at its own VCTRL for N·f_ref, so both
start from the same phase error with no frequency error.

3.6 Ring still speeding up through the run
------------------------------------------
With the preset corrected on the set-up run, the loop runs (design runs of
2026-12-20, ``signoff sim signoff/sspll.toml loop``) started within 55 ppm
of N·f_ref and still did not settle. At tt the error fell smoothly from
213 ps with no helper pulse, but VCTRL was still falling by 0.14 mV a cycle
at the end, and the lock figures read 154 ppm and 24.3 ps. At ss the error
ran through the lock point at 23 ps a cycle, the helper fired once, and the
figures read 569 ppm and 138 ps. At ff they read 159 ppm and 23.3 ps.

A direct run of the whole-loop deck at ss with the pumps off and REF
running from 5 ns (150 ns) showed the free-running ring speeding up by
−30, 88, 378, 601, 798, 927, 1052 and 1228 ppm over successive reference
cycles, with VCTRL, VBN and VBP steady to 0.3 mV. Over the same time the
bottom plates of the bank's off units rose from 0.290 to 0.389 V on
average. An off unit's plate floats behind its switch, so it is pumped up
through the switch each time the ring swings it below ground, and leaks
back slowly. A direct run of the ring bench's deck alone for 1.2 µs at the
same point showed the plates still moving towards about 0.5 V at its end,
from 0.27 V on one node and 0.77 V on the others, and the frequency moving
by up to 2200 ppm. The transistor loop therefore starts from plates at the
DC operating point, far from the level they hold after microseconds in a
band, and spends its run tracking the frequency ramp that they make. The
model has no such ramp, so the comparison is missed as well.

The loop bench now starts the off units' plates at 0.52 V on average
(``PLATE_LEVEL``), the level that the 1.2 µs ring run at ss approaches,
each offset by 0.9 of its node's start away from mid-rail. This is the
third recorded attempt. The set-up run then found the ring 706 ppm (tt),
287 ppm (ss) and 1652 ppm (ff) from the fit instead of 2530, 3410 and
2110 ppm, and the loop runs (design runs of 2026-12-20, repeated by CI)
gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt_27c_1v80
     - ss_125c_1v71
     - ff_n40c_1v89
   * - ``start_error_ps``
     - 146
     - 136
     - 144
   * - ``lock_freq_ppm``
     - 100.2
     - 252
     - 182
   * - ``lock_wander_ps``
     - 15.2
     - 43.6
     - 28.1
   * - ``fll_pulses``
     - 0
     - 0
     - 0
   * - ``step_error_pct``
     - 22.6
     - 41.7
     - 52.5
   * - ``refd_div_skew_ps``
     - −53.3
     - −76.4
     - −66.6
   * - ``loop_cpu_s``
     - 2236
     - 2007
     - 2320

No helper pulse came in any run. At tt the error fell from 146 ps to
−4.3 ps and held within 0.4 ps over the last four cycles, but the last ten
cycles still held the end of the pull-in. At ss the error passed through
zero at cycle 18 and went on falling by about 4 ps a cycle, so the ring
was still drifting there. At large errors the transistors' error fell by
10 to 12 ps a cycle against 17 to 19 ps in the model, so the detector's
saturated charge is about half the model's, and the run, sized by the
model's settling, ends before the transistors settle. The plate level was
taken at ss, 125 °C only.

The same bench with a fixed run of 40 cycles at tt (design run of
2026-12-20, outside CI) locked. Its error fell from 143 ps, undershot to
−7.8 ps at cycle 22 and returned to within 2.3 ps, and it printed 26.1 ppm,
4.67 ps of wander, no helper pulse, ``refd_div_skew_ps`` −50.5 and
``step_error_pct`` 29.4, in 3023 CPU-s. So the transistor loop locks at tt
when its run is long enough, and the comparison is missed by the model's
faster pull-in at large errors. A run that long costs about 50 CPU-minutes
a corner, past the 30 minutes where the specification's two runs serve. A
plate level for each corner, the two runs, and a detector curve that holds
at large errors are the next steps.

3.7 The specification's two runs
--------------------------------
A whole transistor run long enough to settle takes about 50 CPU-minutes a
corner (3.6), past the 30 minutes where the specification lets two runs
serve in its place. The loop bench now makes them (``benches/loop.py``,
``benches/settle.py``); this is the fourth recorded attempt at the lock rows
and the comparison.

1. The settling run: the whole loop with every block as transistors except
   the oscillator and the divider. The oscillator is an XSPICE ``d_osc`` at
   the ring bench's f(VCTRL) for the band, whose ramps a B source shapes to
   the ring node's own rising swing from the transistor set-up run; the
   replica stages are digital delays measured on the transistor replicas
   with their buf_4 drivers; the divider is a ``d_fdiv`` on the
   oscillator's edges, counting from the first REFD as the retimed reset
   does. It starts from the fit's VCTRL with the edge 130 ps past the
   detector curve's lock point and runs 1.5 times the model's settling and
   11 cycles more. The lock figures and the comparison come from it.
2. Ten reference cycles of the whole transistor loop, from the VCTRL that
   one set-up run corrects, with the edge 20 ps past the lock point that
   the settling run holds. It must count 20 in every DIV period, and the
   VCTRL step that follows each sample must grow as the sampled edge comes
   later (a least-squares slope over the ten cycles), or the bench fails.
   Power, the helper's silence and the REFD to DIV skew come from it.

Failures met on the way, in the design runs of 2026-12-21:

- The replicas were first lossless lines. Each line sets a breakpoint at
  every bend of its transistor-driven input, and the set-up run took 12,000
  time points for 32 ns instead of 1,900. Digital delays behind an
  ``adc_bridge`` replaced them.
- Any XSPICE device makes ngspice lower ``trtol`` from 7 to 1 for the whole
  deck. ``set xtrtol=7`` keeps the transistor runs' step control.
- With the model's nominal divider delay (0.3 ns), DIV came 122 ps (tt) and
  180 to 214 ps (ss) ahead of REFD in lock, past the dead zone, and the
  helper fired in every cycle; at ss it kicked the loop through the lock
  point. The model places REFD so that DIV meets it in lock, so the
  behavioural divider now does the same: DIV lags the ring's crossing by
  the transistor pulser's REFD lag after the sampling instant, less the
  lock point's offset, both read on the settling set-up run. The
  transistors' own skew is read in the ten cycles.
- The correction was first judged by VCTRL's move over the first pulse and
  then over three cycles. Both read the wrong way at tt and ss, because the
  transistor loop holds the edge 34 to 48 ps later than the settling run,
  so an edge 20 ps past the settling run's lock point is early for the
  transistors, and the first pulse rightly slows the ring. The slope of the
  step against the sampled edge judges the sign wherever the lock point
  lies.

The design runs of 2026-12-21 (``signoff sim signoff/sspll.toml loop``)
gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (run)
     - tt_27c_1v80
     - ss_125c_1v71
     - ff_n40c_1v89
   * - ``start_error_ps`` (settling)
     - 143.3
     - 138.9
     - 147.6
   * - ``lock_freq_ppm`` (settling)
     - 36.1
     - 15.8
     - 29.0
   * - ``lock_wander_ps`` (settling)
     - 7.18
     - 2.81
     - 8.01
   * - ``fll_pulses`` (settling, ten cycles)
     - 0, 0
     - 0, 0
     - 0, 0
   * - ``step_error_pct`` (settling against the model)
     - 17.0
     - 31.4
     - 58.8
   * - settled edge against the sampling instant, ps (settling; ten cycles)
     - −90.3; −56
     - −120.3; −72
     - −97.5; −62
   * - correction slope, µV a ps (ten cycles)
     - +12.0
     - +5.8
     - +8.5
   * - frequency error and wander over the ten cycles (ten cycles)
     - 43.0 ppm, 6.82 ps
     - 115.8 ppm, 18.9 ps
     - 94.0 ppm, 13.7 ps
   * - division counts (ten cycles)
     - 20 in all nine
     - 20 in all nine
     - 20 in all nine
   * - ``power_mw`` (ten cycles)
     - 7.26
     - 5.73
     - 9.43
   * - ``refd_div_skew_ps`` (ten cycles)
     - −20.5
     - −34.6
     - −42.2
   * - ``loop_cpu_s``
     - 1815
     - 1640
     - 1875

The lock rows are met at every corner on the settling run. Its error falls
smoothly from 139 to 148 ps, undershoots by 1 to 3 ps, and returns along
the slow tail of the filter's zero, which the model shows too; that tail
sets the wander at tt and ff. The ten transistor cycles count 20 every
time, pull the edge towards their own lock point, and fire no helper
pulse; started from one set-up's correction they still run 43 to 116 ppm
off over their ten cycles, so they are a check of count and sign, not a
lock figure. The comparison is met at tt and missed at ss and ff: there the
settling run's error falls by 10 to 13 ps a cycle from 139 and 148 ps,
while the model's falls by 20 to 38 ps a cycle at ss and by 93 ps in one
cycle at ff, so the model's detector curve still gives too
much charge at large errors at those corners. The behavioural ring holds
the edge 34 to 48 ps earlier against the sampling instant than the
transistor ring; its source is 50 Ohm and its falling edge a mirror of the
rising one, and the cause is not found.

3.8 Filter fitted alone
-----------------------
The model's filter was the filter subcircuit alone, while the window
comparators hung two 80 kΩ plus 2 pF branches on VCTRL. An AC run of the
whole top at tt read 12.75 kΩ at −23.7° at 2 MHz against 18.19 kΩ at −19.1°
for the filter alone (ss 14.62 against 21.38 kΩ, ff 11.16 against
15.51 kΩ; one-off runs of 2026-12-21 on the old vcmon), and R, C1 and C2
fitted to it left 5.2% unexplained. The comparators now sense VC1 ("Helper
loop, bank drivers and control-voltage side", section 5.8), and the model's
filter is fitted to the whole top's impedance, with a fit that leaves over
3% unexplained refused.

3.9 Helper's flops set at the operating point
---------------------------------------------
The first whole-top AC run at ss read 7.4 kΩ at −15° at 2 MHz, with 564 µA
flowing from the source that held VCTRL. At the operating point with REF
held low the helper's flops had come up with DN set, so the helper pump was
on. The AC deck now holds FLL_EN low, which resets the flops and leaves the
helper pump's switches off as in lock, and it stops unless UPZ, DNZ and PMP
are low.

3.10 Detector curve read on short bursts
----------------------------------------
The detector bench drove RING with two edges before each sample and held it
still between bursts. Read with RING toggling throughout, the curve's slope
at lock fell from 6.56e-5 to 4.82e-5 C/s and its zero moved from −76.1 to
−82.9 ps at tt, while RING's own slope at the crossing stayed at 5.0 V/ns.
With four, six and nine edges before the sample the slope read 5.15e-5,
4.95e-5 and 4.97e-5 C/s, and edges after the sample made no difference
(one-off runs of the curve deck at tt, band 7, 0.95 V). The bench now gives
six edges.

3.11 First pulse from idle
--------------------------
The model took the first pulse after an idle pump as 1 − a of the settled
charge (0.56 at tt). The bench's first cycle, at the same offset as its
second, reads 0.34 to 0.54, and the settling run's first cycle moved the
edge by 0.9 ps where the model moved it by 7.0 ps. The share b is now
measured and used for every first pulse after the pump has been off.

3.12 A comparison that could not fail
-------------------------------------
The comparison started the model from the run's normalised first error,
normalised both records again by their own tails and took the largest
difference as a share of the first error. Fed the model's own trajectory
it scored 11%, and it passed a detector slope off by ×1.6 or ×0.6. The
model now starts from the run's own state at its first sampling instant
and again at a reference step once settled, and the largest difference of
the edge's increments is judged against the run's largest increment. On
the tt fit the model's own trajectory scores 0.0 and 0.6%, a slope ×1.3
27.0 and 14.1%, and ×0.7 28.3 and 14.4% (pull-in and step,
``tests/test_loop.py``).

3.13 Trim constant
------------------
With the sampled loop and the whole top's filter, ``TRIM_GAIN`` = 42 gave
2.26 to 3.29 MHz at the corners (gain bench design runs), and 48 centred
them. The detector's change of section 3.10 then lowered its slope by a
quarter at tt, and ``tools/derive_trim_gain.py`` on the three corners' new
fits gave 2.53 to 4.12 MHz with at least 57.5° at 51, whose cold starts the
table of section 2 shows.

3.14 Ten cycles reading the wrong way
-------------------------------------
The first loop runs with the plates' level read from two set-up runs
failed at ss and ff: the correction read −0.59 and −2.81 µV a ps. The
plates drift up at both 0.52 and 0.72 V, and the linear reading put their
stop at 0.74 to 0.80 V, outside the two, where the ring's frequency was
extrapolated; at ss the ring then ran 500 ppm slow, and the edge's drift
outweighed the correction. At ff the edge started 20 ps past the settling
run's lock point, where the transistors hold it, and moved by 3 ps. The
level is now kept within the two runs, and the ten cycles start 20 ps
ahead of the settling run's lock point, since the transistors lock 20 to
50 ps later than it.

3.15 Lock point inside the dead zone
-----------------------------------
The fits give the lock point's REFD-to-DIV skew (DIV less REFD) from the
sampling, REFD and divider delays and the detector curve's lock offset, and
the dead zone's edges at the lock band and VCTRL. The loop bench reads the
skew again in each of the ten transistor cycles. Each bench prints the
distance to the nearer edge as ``zone_margin_ps``, at least 70 ps by SSPLL
architecture, section 5. The table below gives the figures with the kit
cells extracted, the latched pfd and the five-unit helper pump (CI run of
commit e3f0f9a: loop bench at the corners, gain bench at the crossings).

.. list-table::
   :header-rows: 1
   :widths: 26 18 18 20 18

   * - Point
     - Zone edges, up and down, ps
     - Fits' skew, ps
     - Ten cycles' skews, ps
     - Margin, fits and ten cycles, ps
   * - tt_27c_1v80
     - 161.2, 161.2
     - −8.6
     - +0.7 to +34.1
     - 152.6; 127.1
   * - ss_125c_1v71
     - 171.1, 180.7
     - −38.6
     - −5.1 to +44.0
     - 142.1; 127.0
   * - ff_n40c_1v89
     - 151.1, 160.9
     - −29.4
     - −26.2 to +7.6
     - 131.5; 134.8
   * - ss, −40 °C, 1.71 V
     - 200.9, 201.0
     - +3.4
     - not run
     - 197.5
   * - ff, 125 °C, 1.71 V
     - 171.4, 180.7
     - −32.3
     - not run
     - 148.4

No helper pulse came in the settling runs or in the ten cycles at any
corner. In the ten cycles the skew moves up by 34 to 49 ps as the
transistor loop pulls the edge later than the settling run's lock point,
the gap of section 4. On the earlier pfd and pulser the same fits gave a
margin of 20.8 ps at tt, with a zone of 87.7 and 91.2 ps and the lock point
70.4 ps to DIV's side (gain bench at tt, 2026-12-23).

3.16 Pump memory and first pulse at ss, -40 C with the cells as drawn
--------------------------------------------------------------------
With the kit cells extracted from the kit's layouts, the gain bench at
ss, -40 C, 1.71 V stopped at the detector fit: the two jumps gave memory
shares of -0.22 and +0.38 (mean -0.0003), and the first pulse from idle
carried -0.57 fC against 1.84 fC settled (share -0.31), where the plain
cells had given 0.320 and 0.216 (design runs of 2026-12-23). The ring's
charge is the smallest of every point there, and the first pulse carries
mostly the switches' injection. A mean share within 0.05 below zero is now
read as no memory (``benches/fits/detector.py``), and the model takes a
first-pulse share from -1 to 1.5. The bench then ran through, at 0.89 to
0.96 MHz and 61.3 to 62.5°, where the plain cells had given 1.31 to
1.43 MHz and 64.0 to 64.5°, because the detector's slope there fell from
23.9 to 16.1 µC/s (the bandwidth row was already missed; section 4). At
ff, 125 °C, 1.71 V the gain bench gave 2.22 to 2.44 MHz and 63.1 to 63.4°.

4. Open items
=============

- The comparison misses at every corner (section 2), and the detector
  bench, the settling run and the ten transistor cycles hold three
  different lock points.
- At ss, −40 °C, 1.71 V the bandwidth is 0.89 to 0.96 MHz with the kit
  cells extracted (section 3.16), under its row; the trim sees K_vco only.
- The plates' level is read from 16 ns of drift in each of two set-up
  runs (3.14); the design gives an off plate no defined level.
- The memory share is read from two large jumps, not near lock.
- In the CI run of commit 28a7468 the model bench took 327 to 405 CPU-s
  and the loop bench 1344 to 1733 CPU-s, over the 6 and 25 CPU-minutes of
  SSPLL architecture, section 10, at ff and at tt and ff.
