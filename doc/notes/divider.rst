=====================
Feedback divider
=====================

1. Design
=========

The divider counts the ring for the helper loop and the band search. The
RING node drives a fixed input stage (INV1, INV2) whose output CK clocks a
chain of four TSPC divide-by-2/3 cells, N = 16 + P, a ``dfrtp_1`` that
retimes the chain's modulus pulse M1 onto CK as DIV, and a gated divide-by-8
tap for counting (DIV8). The input stage, the clock load on CK and the
retiming flop are copied by refbuf (INV1 for VREF) and pulser (the whole path
for REFD), so that REFD sees the same delay from the sampling instant as DIV
sees from the ring's edge.

In lock P is 4 (N = 20), the tap is off and only the chain, the retiming
flop and the input stage switch. A reset from the logic (RSTB, active low)
holds the chain and DIV, and its release is retimed by REFD and then by CK,
so that the helper loop starts with DIV close to REFD (section 3).

2. Ports
========

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 8 78

   * - Port
     - Dir.
     - Function
   * - ``RING``
     - in
     - ring output, through INV1 (pfet 1/0.15, nfet 0.5/0.15) and INV2 (pfet 2/0.15, nfet 1/0.15)
   * - ``P0`` to ``P3``
     - in
     - N − 16, static; the loop uses P = 2 to 6
   * - ``CNT_EN``
     - in
     - high to run the divide-by-8 tap; DIV8 rests low while it is low
   * - ``RSTB``
     - in
     - active-low reset from the logic, asynchronous to REFD
   * - ``REFD``
     - in
     - the pulser's retimed sampling edge; its first rising edge after RSTB rises starts the count
   * - ``DIV``
     - out
     - CK / N, retimed by CK, high for two or three ring cycles; drives the pfd's flip-flop
   * - ``DIV8``
     - out
     - CK / 8 while CNT_EN is high; drives the logic's DIV8 counter

3. Reset and release
====================

While RSTB is low the chain is held in its end-of-cycle state, in which
every cell output A0 to A3 is low and every modulus signal is active (M0, M2
high, MB1, MB3 low). The first chain cycle after the release therefore
carries every swallow and lasts exactly N ring cycles. Cell 0 keeps its
clock: an NMOS holds its AOI latch node XA0 low, which holds A0 low, and its
M flop sees A as high, which keeps M0 set. The clocks of cells 1 to 3 stop
low, their precharged nodes stay high and their output stages float, so
minimum-size devices set their outputs with no contention.

The release passes through two flip-flops. ``Xarm`` (CLK = REFD, D = VDD)
sets RUN on the first REFD edge after RSTB rises, and ``Xgo`` (CLK = CK)
passes RUN to GO on the next CK edge. GO rises in the CK-high half, while
cell 0's latch is opaque, so XA0 is released for a whole CK-low half and
the first A0 edge is a full one. In the end-of-cycle state M1 is high, so
DIV is held cleared by ``Xdiven`` (a ``dfrtn_1`` on M1's falling edge) until
that M1 pulse has ended; the first DIV edge then closes the first whole
chain cycle.

In lock REFD rises one CK-to-DIV delay after a ring edge, and the first DIV
edge comes N + 1 ring cycles after that REFD edge, one ring cycle after the
next one, for every N from 18 to 22 (section 5). A REFD edge that arrives
within the recovery time of ``Xgo`` before a CK edge moves the start by one
ring cycle. One synchroniser stage resolves a metastable RUN within the
CK-high half; the event occurs once at each handover.

4. Changes from the first cut
=============================

The changes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Where
     - Change
   * - AOI latch of both cell types
     - the static P device sits next to XA and the M device next to VSS (section 6.1)
   * - cell with active-high modulus
     - A is inverted by a NOR2 with HOLD, and the latch node XA is a port
   * - divider
     - ``Xarm``, ``Xgo`` (``dfrtp_1``) and ``Xdiven`` (``dfrtn_1``), a HOLD inverter and seven hold devices
   * - retiming flop
     - RESET_B is driven by DIVEN instead of VDD; the cell and its clock are unchanged
   * - clock load on CK
     - gains the CLK input of ``Xgo`` (pfet_01v8_hvt 0.64/0.15, nfet_01v8 0.42/0.15); the cell-0 clock devices, the tap gate and INV1, INV2 are unchanged

The pulser's copy of the clock load (pfet 6.34, nfet 4.68 and the retiming
flop's copy) matches the divider again once it carries the same extra
``dfrtp_1`` CLK input on its copy of CK.

5. Results
==========

Every figure below is from ``signoff sim`` on schematics with estimated wire
loads and no mismatch (``--samples 0``), run on 2026-12-20. Each run has its
own folder under ``build/divider/``, named in the tables. The ring was being
changed by its own work during these runs, so its band frequencies are those
of the run named.

The counting bench drives the divider from the ring with its loads. Its
figures are given in the table below; every DIV ratio (N = 18, 20, 22) and
every DIV8 ratio was exact in the runs listed.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Corner
     - Band 15, GHz
     - Band 0, GHz
     - ``count_errors``
     - ``release_cycles``, band 15 and band 0
     - CPU, s
     - Run
   * - tt, 27 °C, 1.80 V
     - 0.510
     - 1.810
     - 0
     - 0.60, 0.84
     - 481
     - r12
   * - ss, 125 °C, 1.71 V
     - 0.355
     - 1.375
     - 0
     - 0.61, 1.90
     - 554
     - r13
   * - ff, −40 °C, 1.89 V
     - 0.850
     - 2.702
     - 0
     - 0.61, 1.80
     - 668
     - r14
   * - ss, −40 °C, 1.71 V
     - 0.308
     - 1.164
     - 0
     - 0.58, 0.82
     - 502
     - r11
   * - ff, 125 °C, 1.71 V
     - 0.794
     - 2.450
     - 0
     - 0.66, 1.92
     - 433
     - r18
   * - ff, 125 °C, 1.89 V
     - 0.818
     - 2.791
     - 0
     - 0.65, 2.00
     - 551
     - r16
   * - ff, 125 °C, 1.71 V, high R and C
     - 0.398
     - 1.975
     - 0
     - 0.59, 1.06
     - 527
     - r15

``release_cycles`` is the first DIV edge's delay after REFD, less 22, in
ring cycles, with REFD at an arbitrary phase of the ring.

The divider bench drives the divider from a 200 Ω stand-in with real edges.
Its figures are given in the table below. N = 18, 20 and 22 divided exactly
at 1 GHz, N = 19 at 0.5 GHz, and DIV8 by 8, in every run listed. The top
frequency is the highest sweep point at which N = 19 and DIV8 both counted
exactly; the margin is that frequency over band 0's frequency at the same
corner in the counting bench.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 14 12 12 12

   * - Corner
     - Top, GHz
     - Margin over band 0
     - ``release_skew_cycles``, N = 18 to 22
     - ``power_mw``
     - CPU, s
     - Run
   * - tt, 27 °C, 1.80 V
     - 2.76
     - 52%
     - 0.999 to 1.002
     - 0.243
     - 525
     - r06
   * - ss, 125 °C, 1.71 V
     - 2.0
     - 45%
     - 1.001 to 1.002
     - 0.226
     - 516
     - r07
   * - ff, −40 °C, 1.89 V
     - 4.205
     - 56%
     - 1.002 to 1.004
     - 0.264
     - 776
     - r08
   * - ss, −40 °C, 1.71 V
     - 2.0
     - 72%
     - 1.000 to 1.002
     - 0.209
     - 580
     - r09
   * - ff, 125 °C, 1.71 V
     - 3.2
     - 31%
     - 1.002 to 1.003
     - 0.237
     - 623
     - r05
   * - ff, 125 °C, 1.89 V
     - 3.77
     - 35%
     - 1.002 to 1.003
     - 0.298
     - 639
     - r17

In the release runs the input runs at N·50 MHz and REFD is placed one
CK-to-DIV delay after a ring edge, as in lock, within 1 ps. The first DIV
edge then lands 1.00 ring cycle (0.91 to 1.11 ns) after the next REFD edge
at every N and corner, and the following periods are N. ``power_mw`` is the
supply power at N = 20 and 1 GHz with the tap off, over two chain cycles;
REFD's own flop sits on the load supply.

The top frequencies of runs r05 to r09 are lower bounds (section 7.6).

6. Benches
==========

The benches are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Bench
     - What it runs
     - Prints
   * - ``divider``
     - divider alone from a 200 Ω stand-in, N = 18, 20, 22 at 1 GHz, N = 19 at 0.5 GHz, a frequency sweep from the corner's top frequency, and a release at N·50 MHz for N = 18 to 22 with REFD at its lock position
     - ``div_n18`` to ``div_n22``, ``div8_ratio_1g``, ``fmax_ghz``, ``power_mw``, ``ck_to_div_ps``, ``release_skew_ps_nN``, ``release_skew_cycles_nN``, ``release_ratio_nN``
   * - ``divcount``
     - command bench: the ring with sampler, pump, refbuf and clkbuf at band 15 and 0.3 VDD and at band 0 and 0.7 VDD; one release by REFD at N = 22, then N = 20 and 18 set in the middle of a chain cycle; DIV loaded by a ``dfrtp_1`` clock input as in the pfd, DIV8 by one as in the logic's counter
     - ``ring_ghz_bB``, ``div_ratio_bB_nN``, ``div8_ratio_bB_nN``, ``release_cycles_bB``, ``count_errors``, ``divcount_cpu_s``
   * - ``divfast``
     - the first cut's band-0 bench, now with RSTB and REFD driven and an 8 ps step; ``divcount`` covers it, and it was not run in this cut
     - ``ring_ghz``, ``div_ratio_n20``, ``div_ratio_n22``, ``div8_ratio``

``count_errors`` is the number of printed ratios, DIV against N and DIV8
against 8, that are not exact, over both bands and the three divisors. A
case with fewer than two DIV periods or four DIV8 periods prints a ratio of
0 and counts as an error. Its counting code has tests in
``tests/test_divcount.py``.

7. Failures and changes
=======================

7.1 Miscount at ff, 125 °C, 1.71 V
----------------------------------
The first cut's divider bench printed ``div_n18``, ``div_n20``, ``div_n22``
and ``div_n19_0p5ghz`` as 0 at ff, 125 °C, 1.71 V, with DIV's period
alternating between N − 8 and N while DIV8 counted 8 (run r01, the first
cut's divider). The waveforms of cell 3 showed the cause. With P3 low, the
middle node of its AOI's NMOS stack (M over P) floated and kept about
0.9 V from the previous cycle. When M3 rose in the CK-high half, the M
device connected that node to the latch node XA3, which had just been
pulled low and was floating, and charge sharing lifted XA3 to 0.55 V. The
precharged node YA3 then drooped through the half-on device, and A3 rose in
mid-phase, which cut a chain cycle short by the 8 ring cycles of cell 3's
half period. Hot fast devices at low supply turn on at the lowest gate
voltage, so only this corner failed. The static P device now sits next to
XA and the M device next to VSS in both cell types: with P low the middle
node is cut off from XA, and with P high it follows XA. The same stimulus
then divided by 20 with equal periods (debug run in ``build/divider/dbg``),
and the divider bench counted every N there (run r05).

7.2 First release independent of N
----------------------------------
The first reset held every cell output low with every modulus signal
inactive. The first DIV edge then came 16.66 ring cycles after REFD for
N = 18, 20 and 22 alike (debug runs at ff, 125 °C, 1.71 V), because the
swallows of a chain cycle happen just after its end-of-cycle state and the
held state lay past them. The hold now sets the end-of-cycle state itself,
with every modulus signal active, and the first DIV edge came N + 0.66
cycles after a REFD edge placed at an arbitrary phase in the same runs.

7.3 Divider bench below 50 steps a cycle
----------------------------------------
The first cut's divider bench stepped at a twentieth of the input period.
It steps at a fiftieth now, which, with the release runs and a sweep that
climbs from the top frequency, raised its cost from 87 s (run r01) to 516
to 776 s a run (runs r05 to r09, r17).

7.4 Counting bench over its CPU budget
--------------------------------------
The counting bench is to cost at most 2 CPU-minutes a run. Three attempts
are recorded.

1. Three segments a band, each a reset, a REFD release and three DIV
   periods, 222 ring cycles a band (run r03 at tt). Band 15 alone took
   about 6 minutes, and ``signoff sim`` stopped the bench at 10 minutes.
2. One release a band at N = 22, with N set to 20 and then 18 in the middle
   of a chain cycle, 150 ring cycles a band (run r04 at tt). It cost 407
   CPU-s and counted every case exactly.
3. A profile of 10 ns of band 0 at tt (``.options acct``, ``build/divider/prof``)
   gave 4.0 Newton iterations a time point and 12.4 s of device evaluation
   in 18.3 s of analysis, with about 13 s more for the models and operating
   point. At 50 steps a cycle the two bands need about 15,000 time points,
   so the bench cannot come below about 200 CPU-s with this ring. Three
   dividers on RING, N1 and N2 would cut the ring cycles to about 70 a band
   but nearly double the device count, a net gain estimated at about 10%,
   and were not tried.

The target stays unmet; the bench cost 433 to 668 CPU-s a run over the
corners and crossings (section 5).

7.5 Counting record one period short
------------------------------------
The counting bench at ff, 125 °C, 1.71 V printed ``count_errors = 1`` (run
r10), with ``div_ratio_b0_n18 = 0``. Band 0 ran 1.8% slower over the record
than in the short run that sizes it, so the record ended before the second
N = 18 period, and the one period found counted 18. The N changes moved one
cycle later and the record gained five cycles, and the same corner then
counted every case (run r18).

7.6 Sweep window short at the top frequencies
---------------------------------------------
At the first failing sweep point of runs r05 to r09 (3.12 GHz at tt, 2.3 GHz
at ss and at ss, −40 °C, 3.5 GHz at ff, 125 °C, 1.71 V) the counting window
held only two DIV edges. The REFD flop and the two release flops take more
ring cycles at those frequencies, and the window, which closed three chain
cycles and one cycle after the expected first DIV edge, ended before the
third edge. The printed top frequencies of those runs are therefore lower
bounds. The window was widened by five cycles for runs r08 and r17.

