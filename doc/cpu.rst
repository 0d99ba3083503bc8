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
printed under a signoff folder.

1. Runs
=======

The runs of a CI pass are listed below with the CPU each printed. CPU
seconds grow with the machine's load: the design runs of 2026-12-21 ran up
to nine benches side by side, as CI does, and a bench run alone takes about
half as long.

.. list-table::
   :header-rows: 1
   :widths: 14 34 10 16 26

   * - Bench
     - Runs in CI
     - Count
     - CPU a run, s
     - Source of the figure
   * - ring
     - tt, ss, ff; five mismatch samples at tt; ss at −40 °C; ff at 125 °C
       and 1.89 V; the ring fault at tt, ss and ff
     - 13
     - 94 to 117
     - CI run of commit 83c0cd9 (the ring's decks did not change since)
   * - model
     - tt, ss, ff
     - 3
     - 371 to 493
     - design runs of commit feede30
   * - gain
     - tt; ss at −40 °C; ff at 125 °C and 1.71 V; the filter fault at tt
     - 4
     - 267 to 293
     - design runs of commit feede30
   * - loop
     - tt, ss, ff
     - 3
     - 1365 to 1922
     - design runs of commits feede30 and its successor (section 3.14 of
       "Loop model and bench")
   * - spur
     - ss and three mismatch samples at ss
     - 4
     - 64 to 147
     - design run of 2026-12-21 with the new vcmon (64 s), CI run of
       commit 83c0cd9 (147 s)
   * - divcount
     - ss at −40 °C; ff at 125 °C and 1.71 V
     - 2
     - 191 to 213
     - CI run of commit 83c0cd9
   * - logic
     - once, and the logic fault
     - 2
     - 17 to 41
     - design run of 2026-12-21 (20 s) and CI run of commit 83c0cd9 (41 s)
   * - sampler
     - tt, ss, ff on the extracted layout, with DRC, LVS and extraction, and
       the layout fault
     - 3
     - 17 to 19
     - CI run of commit 83c0cd9

With these figures the benches sum to about 165 CPU-minutes, before
pytest, the layout's checks and the GDS.

2. Budget
=========

The levers of SSPLL architecture, section 10, are taken as follows. The
gain bench carries the bandwidth and margin rows at the two crossings, and
the filter fault reruns it at tt alone, where it reran the model bench at
three corners. The ring fault stays on the ring bench at three corners,
because at ss, −40 °C the equal bank units stop the ring and a crash is no
catch. The loop bench takes 1922 CPU-s at tt against its 25 CPU-minutes:
its settling run now carries a 16-cycle reference step and a 5 ps step
across each aperture (979 s), and its ten transistor cycles take 487 s
(pending item ``loop_cpu``). The ramp and flow benches are not built yet,
and their 6 CPU-minutes a corner and 10 will have to come out of the loop
bench.
