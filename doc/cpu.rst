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
commit 28a7468 (``bash .ci/run`` on a clean clone with an empty HOME,
2026-12-21), from ``python3 tools/cpu_table.py build/signoff/sspll`` and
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
     - 1344 to 1733
     - 4656
   * - model
     - tt, ss, ff
     - 3
     - 327 to 405
     - 1065
   * - gain
     - tt; ss at −40 °C; ff at 125 °C and 1.71 V; the filter fault at tt
     - 4
     - 230 to 271
     - 985
   * - ring
     - tt, ss, ff; five mismatch samples at tt; ss at −40 °C; ff at 125 °C
       and 1.89 V; the ring fault at tt, ss and ff
     - 13
     - 38 to 62
     - 594
   * - divcount
     - ss at −40 °C; ff at 125 °C and 1.71 V
     - 2
     - 81 to 84
     - 165
   * - spur
     - ss (the three mismatch samples stop before they print their CPU,
       because they find no lock point)
     - 1
     - 94
     - 94
   * - logic
     - once, and the logic fault
     - 2
     - 22 to 25
     - 47
   * - sampler
     - tt, ss, ff on the extracted layout
     - 3
     - 6 to 9
     - 21
   * - all benches
     -
     - 31
     -
     - 7627 (127.1 CPU-minutes)

``.ci/run`` printed ``CI CPU: 132.6 CPU-minutes (130.7 user, 1.9 system)``
for the whole run, pytest, the GDS, DRC, LVS, extraction and the three
unprinted spur samples included, in 36 minutes of wall time on 8 cores.

2. Budget
=========

The levers of SSPLL architecture, section 10, are taken as follows. The
gain bench carries the bandwidth and margin rows at the two crossings, and
the filter fault reruns it at tt alone, where it reran the model bench at
three corners. The ring fault stays on the ring bench at three corners,
because at ss, −40 °C the equal bank units stop the ring and a crash is no
catch. The loop bench is over its 25 CPU-minutes at tt and ff: its settling
run carries a 16-cycle reference step and a 5 ps step across each aperture,
and its ten transistor cycles take about a third of it. The model bench is
over its 6 CPU-minutes at ff. Both are on the pending list. The helper bench, which
the architecture's table does not list, runs at tt alone (4908 CPU-s in
the CI run of commit db46396): its two
40-cycle release runs of the whole transistor top took about 1900 CPU-s
each in the design runs of 2026-12-23, and the other corners and crossings
are design runs. The ramp bench
(6 CPU-minutes a corner) and the flow (10) are not built yet; with them the
total stays near 165 CPU-minutes at this run's rates.

The CI run of commit db46396 (``bash .ci/run`` on a clean clone with an
empty HOME, 2026-12-23) shared its machine with design runs and printed
``CI CPU: 334.4 CPU-minutes`` in 108 minutes of wall time. Its benches
printed 323.7 CPU-minutes (``tools/cpu_table.py``): loop 8257 CPU-s, helper
4908, model 2350, gain 2039, ring 1253, divcount 393, spur 142 and logic
79. The model and loop benches took about twice their CPU of the run of
section 1 at the same inputs, so part of the excess is the shared
machine's; the total is over the budget in either case and is on the
pending list (``ci_cpu``).

