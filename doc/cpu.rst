===========
CPU of CI
===========

CI runs pytest and then ``signoff run`` on both configurations, which runs
every bench that a row reads at each of its corners, crossings and mismatch
samples, and reruns each fault's row. The whole must stay within the 200
CPU-minutes of SSPLL architecture, section 10, so that it also lands on a
machine of two cores within CI's 120 minutes. ``.ci/run`` prints the CPU of
all that it ran (``CI CPU:``, the children's user and system time from
bash's ``times``), and ``tools/cpu_table.py`` lists the CPU that each bench
printed under a signoff folder, every sample and fault included.

1. Runs
=======

The table below sums the CPU that each bench printed in the CI run of
commit e3f0f9a (``bash .ci/run`` on a clean clone with an empty HOME,
2026-12-24), from ``python3 tools/cpu_table.py build/signoff/sspll`` and
``build/signoff/sampler``.

.. list-table::
   :header-rows: 1
   :widths: 12 48 8 16 16

   * - Bench
     - Runs
     - Count
     - CPU a run, s
     - CPU in all, s
   * - loop
     - tt, ss, ff
     - 3
     - 1072 to 1235
     - 3391
   * - helper
     - tt, two 40-cycle release runs
     - 1
     - 2804
     - 2804
   * - model
     - tt, ss, ff
     - 3
     - 266 to 338
     - 879
   * - gain
     - tt; ss at −40 °C; ff at 125 °C and 1.71 V; the filter fault at tt
     - 4
     - 207 to 220
     - 830
   * - ring
     - tt, ss, ff; five mismatch samples at tt; ss at −40 °C; ff at 125 °C
       and 1.89 V; the ring fault at tt, ss and ff
     - 13
     - 28 to 45
     - 478
   * - divcount
     - ss at −40 °C; ff at 125 °C and 1.71 V
     - 2
     - 49 to 65
     - 114
   * - spur
     - ss (the three mismatch samples stop before they print their CPU,
       because they find no lock point)
     - 1
     - 50
     - 50
   * - logic
     - once, and the logic fault
     - 2
     - 13 to 14
     - 28
   * - sampler
     - tt, ss, ff on the extracted layout
     - 3
     - 6
     - 19
   * - all benches
     -
     - 32
     -
     - 8593 (143.2 CPU-minutes)

``.ci/run`` printed ``CI CPU: 147.3 CPU-minutes (145.9 user, 1.4 system)``
for the whole run, pytest, the GDS, DRC, LVS, extraction and the three
unprinted spur samples included, in 56 minutes of wall time on 8 cores.

2. Budget
=========

The levers of SSPLL architecture, section 10, are taken as follows. The
gain bench carries the bandwidth and margin rows at the two crossings, and
the filter fault reruns it at tt alone, where it reran the model bench at
three corners. The ring fault stays on the ring bench at three corners,
because at ss, −40 °C the equal bank units stop the ring and a crash is no
catch. The loop bench's transistor runs keep only the vectors they write;
with every node saved a 120-cycle release run of the whole top held about
3.5 GB after a third of its time, and the loop bench took 1344 to 1733
CPU-s a corner in the CI run of commit 28a7468 against 1072 to 1235 now
(how much of that the saving gave was not measured apart). The loop bench
is now within its 25 CPU-minutes at every corner, and the model bench
within its 6. The helper bench, which the architecture's table
does not list, runs at tt alone, and its two 40-cycle release runs are
most of its time; the other corners and crossings and the 100-cycle runs
are design runs (3100 to 3640 CPU-s a start, 2026-12-24). The ramp bench
(6 CPU-minutes a corner) and the flow (10) are not built yet; with them the
total stays near 175 CPU-minutes at this run's rates.
