=======================================
Design review of the SSPLL architecture
=======================================

The SSPLL architecture was reviewed before design work, and the findings
below were fixed in its revision 2. A second review added four cases. This
table keeps, for each finding, the failing case, its severity, the fix as
built or the reason for none, the run that covers it and its status. All
figures are from schematics with estimated wire loads; each names the
bench and corner that printed it.

1. First review
===============

The findings of the first review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 26 10

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Run and figure
     - Status
   * - DR1
     - Dead zone, lock point and capture range inconsistent, so the FLL
       fires in lock.
     - serious
     - Zone half-width is one replica ring stage on the ring's own bias
       and bank (``DZU``/``DZD`` in ``ring``); UPZ and DNZ are gated by
       that stage in ``pfd``.
     - ``deadzone`` with the ring's replica stages at tt: zone edges
       +246.2 ps and -247.3 ps, centre -0.5 ps, stage 160.7 ps. In the
       CI run the loop locked at -69.0 ps of REFD to DIV skew at tt, so
       the inner margin is 177 ps and the outer edge 315 ps.
     - open: the outer edge exceeds the 232 ps of SSPLL architecture, section 5; loss-of-lock
       counting is in the logic, not built
   * - DR2
     - Lock point offset unbounded.
     - serious
     - REFD is the sampling edge through copies of the divider's INV1,
       INV2, clock load and retiming flop (``pulser``); VREF is a
       self-biased copy of INV1 (``refbuf``).
     - ``loop`` prints ``refd_div_skew_ps`` in lock at every corner;
       see finding D2.
     - open: the sampler's tracking lag is not replicated, and the skew
       exceeds the 50 ps of SSPLL architecture, section 5, at tt
       and ss
   * - DR3
     - FLL current sized at the wrong point.
     - serious
     - ``dzpump`` gives 68 to 70 uA (at least 60 uA).
     - ``pfd`` bench: ``i_fll_ua`` 68.2 (tt), 68.6 (ss), 68.2 (ff).
     - built; the model case is not built
   * - DR4
     - Band search ends one band off and hangs.
     - serious
     - Gated divide-by-8 tap in ``divider``; the search rules belong to
       the logic.
     - ``divfast``: ``div8_ratio`` 8.0009 (tt), 8.0006 (ss), 8.0009 (ff).
     - open: logic not built
   * - DR5
     - Loop gain spread breaks bandwidth and margin.
     - serious
     - Constant-gm ``bias`` with the filter's resistor type; trim of
       3 + code output units in ``pump``.
     - ``bias`` bench: ``gm_r`` 0.890 (tt), 0.897 (ss), 0.893 (ff).
     - open: the model is not built; the trim steps are linear in units,
       not 2^(1/4)
   * - DR6
     - Equal bank units give unequal band steps.
     - serious
     - Units graded by 6% in ``ring``.
     - ``ring`` in the CI run: smallest adjacent overlap 10.3% (tt),
       5.8% (ss), 13.7% (ff), and 9.97% or more in the five mismatch
       samples at tt; every adjacent overlap is printed by the bench.
     - met
   * - DR7
     - Temperature ramp row passes without testing anything.
     - serious
     - Ramp bench with three temperatures.
     - none
     - open: ramp bench and model not built
   * - DR8
     - Two inputs had no source.
     - moderate
     - VREF from ``refbuf``, IB_BANK from ``bias``; the top holds only the
       13 leaf blocks.
     - ``tests/test_netlist.py``: parses the top and every leaf, fails on
       any source, ideal switch, delay, controlled source, plain R, L, D
       or non-wire C.
     - met
   * - DR9
     - Comparators kick VCTRL; spur bench left them out.
     - moderate
     - One RC isolation per comparator in ``vcmon``.
     - ``vcmon`` bench: ``kick_swing_fc`` 0.25 (tt), 0.19 (ss), 0.35 (ff).
     - open: spur bench not built
   * - DR10
     - Preset settling too slow for the search.
     - serious
     - Preset ladder of 620 Ohm taps driving VCTRL and, through the
       added filter port VC1, C1 directly.
     - ``vcmon`` bench: 0.3 to 0.7 VDD settles to 1 mV in 48.6 ns (tt),
       61.5 ns (ss), 35.9 ns (ff).
     - met
   * - DR11
     - Divider must count the fastest band.
     - serious
     - TSPC cells with the clock device next to the output node.
     - ``divfast`` with the ring at band 0 and VCTRL at 0.7 VDD: ring
       1.480/1.161/1.988 GHz, ratios exact (``div_ok = 1``) at tt, ss, ff.
     - met
   * - DR12
     - Comparison window longer than the run.
     - serious
     - ``sspll.measure`` refuses a record shorter than its window.
     - ``tests/test_measure.py``.
     - met for the lock figures; the comparison itself is not built
   * - DR13
     - Jitter library's known answers misread.
     - moderate
     - none yet
     - none
     - open: library not built
   * - DR14
     - CI's CPU time exceeds the aim.
     - moderate
     - Ring sweep in one ngspice process with ``alter``; benches print
       their CPU seconds.
     - CI run: ``ring_cpu_s`` 386.5 s (tt), 425.1 s (ss), 511.0 s (ff),
       372 to 438 s for the mismatch samples; ``loop_cpu_s`` 3454 s (tt),
       3301 s (ss), 3938 s (ff), with the ring sweep inside; ``spec``
       took 4381 s of wall time on 8 cores.
     - open: both benches exceed the 3 and 20 CPU-minutes of SSPLL
       architecture, section 10, and the
       loop comes near the 30 minutes past which two runs serve in its
       place

2. Second review
================

The cases of the second review were entered as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - Case
     - Failing case
     - Severity
     - Fix or rule
     - Run
     - Status
   * - R2.1
     - A linear gate ramp is not a linear frequency ramp, so a slow band
       move can break lock.
     - serious
     - Rule for the ramp bench and the logic: the slow-mode gate slew is
       set from the peak df/dVg of the ring at three temperatures, and the
       hold-off ends only after the gate has finished.
     - ``bankgate``: see section 3.
     - open: ramp bench and logic not built
   * - R2.2
     - Gain trim frozen after start-up; bandwidth judged only then.
     - serious
     - Rule for the model: bandwidth and margin printed at the worst of
       the ramp's states and both window ends with the trim held.
     - none
     - open: model not built
   * - R2.3
     - Lock rows pass with a schematic sampler.
     - serious
     - Rule: the sampler gets a configuration of kind analog, and the
       loop bench uses its extracted netlist and fails without it.
     - none
     - open: layout not built
   * - R2.4
     - Out-of-reach target never sets cal_fail.
     - serious
     - Rule for the logic: each attempt is timed from the end of its band
       search, a repeated handover does not restart the timer, one
       calibration repeat, cal_fail after two failed attempts.
     - none
     - open: logic not built

3. Findings of this design
==========================

The runs of the first cut added the following findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Case
     - Severity
     - Fix or reason for none
     - Status
   * - D1
     - Through the filter's 18.7 kOhm, a preset on VCTRL alone reaches C1
       with a 450 ns time constant and cannot settle within the search's
       four cycles.
     - serious
     - Filter port VC1 added; vcmon drives both nodes.
     - fixed
   * - D2
     - The hold node tracks the ring through the switch's on-resistance,
       so the loop locks with the ring edge 73 to 84 ps before the
       sampling instant, and REFD does not replicate that lag; the
       loop bench's in-lock REFD to DIV skew was -69.0 ps (tt),
       -90.2 ps (ss) and -51.1 ps (ff) in the CI run.
     - moderate
     - none yet; a delay matching the lag belongs in the REFD path.
     - open
