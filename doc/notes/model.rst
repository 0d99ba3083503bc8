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
UP or DN pulse that outlasts the measured dead zone. The pump's memory is
modelled as

    Q_k = (1 − a) Q(e_k) + a Q(e_(k−1))

with the share a read from the detector bench. The linear loop gain
(``sspll/loopgain.py``) uses the same share as D(s) = 1 − a + a·e^(−sT_ref)
beside the half-period sampling delay.

The model bench (``benches/model.py``, bench ``model``) fits every
parameter at its corner from block benches that it runs itself, in one
ngspice thread each:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Fit
     - Source
   * - filter R, C1, C2
     - ``benches/fits/filter.py``, the filter subcircuit alone
   * - f(band, VCTRL)
     - ``benches/fits/ring.py``, every band at 0.5 VDD and the bands near
       0.9, 1.0 and 1.1 GHz at 0.3 and 0.7 VDD, with the sampler, divider
       and clock buffer on the ring
   * - Q(e), memory share
     - ``benches/fits/detector.py`` at 26 trim units, the ring's edge
       stepped a sixteenth of a period a cycle over one whole period, then
       two jumps held for two cycles each
   * - dead zone, helper current, leakage
     - ``benches/fits/deadzone.py`` with the ring's replica stages
   * - noise
     - ``benches/fits/noise.py`` (ISF from charge kicks, ``.noise`` of the
       ring, bias path, pump and filter resistor), see the jitter notes

The cold start at N = 18, 20 and 22 runs the RTL of ``sspll_ctrl`` in
cocotb around the fitted model. The bench then prints the bandwidth and
phase margin at both window ends of each cold start's band with its trim
held, and the jitter estimate at the state of lowest bandwidth.

2. Results
==========

The figures below are from design runs of the model bench
(``signoff sim signoff/sspll.toml model --corner C``) on 2026-12-20, on the
working tree just before this note's commit, with ``TRIM_GAIN`` = 42.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt_27c_1v80
     - ss_125c_1v71
     - ff_n40c_1v89
   * - bandwidth, MHz
     - 2.88 to 3.19
     - 3.44 to 3.93
     - 2.66 to 2.87
   * - phase margin, deg
     - 59.0 to 59.6
     - 55.7 to 57.5
     - 58.9
   * - trim at N = 18, 20, 22, units
     - 19, 20, 19
     - 24, 24, 25
     - 18, 18, 18
   * - cold lock, µs
     - 11.6 to 12.0
     - 11.8 to 12.8
     - 11.5 to 11.6
   * - jitter estimate, ps
     - 3.19
     - 3.14
     - 2.98
   * - bias path share, ps
     - 2.83
     - 2.59
     - 2.74
   * - SNR penalty, dB
     - 0.106
     - 0.103
     - 0.093
   * - memory share at the jumps
     - 0.586, 0.210
     - 0.585, 0.405
     - 0.460, 0.109
   * - model CPU, s
     - 370
     - 338
     - 429

Of the CPU time, the ring fit takes 80 to 95 s, the detector's curve
118 to 176 s, the dead zone and filter 58 to 74 s, the cold starts about 8 s and the
noise runs 72 to 77 s.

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
3.80 MHz and at least 56.2° at 42. The rerun at 42 gave the table above.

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

4. Open items
=============

- The bench took 338 to 429 CPU-seconds a corner in the design runs and
  337 to 445 in the CI run of commit d36d434, over the 6 minutes of the
  SSPLL architecture, section 10, and 265 to 324 in the CI run of commit
  f79050c on the same code, within them. The detector's curve is the
  largest part.
- The memory share is read from two large jumps, not near lock.
- The whole loop's ring runs 0.04 to 0.17% faster than the ring bench's fit
  at the same VCTRL in the set-up run with the plates preset (3.7), which
  one set-up run corrects for the ten transistor cycles.
- The comparison is missed at ss and ff (3.7), and the settling run's lock
  point differs from the transistors' by 34 to 48 ps.
- The loop bench takes 1640 to 1875 CPU-seconds a corner in the design
  runs and 1660 to 1937 in the CI run of commit f79050c, over its 25
  minutes.
