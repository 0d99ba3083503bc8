=====================
Feedback divider
=====================

1. Design
=========

The divider counts the ring for the helper loop and the band search. The
RING node drives a fixed input stage (INV1, INV2) whose output CK clocks a
chain of four TSPC divide-by-2/3 cells, N = 16 + P, a ``dfrtp_1`` that
retimes the chain onto CK as DIV, and a gated divide-by-8 tap for counting
(DIV8). The input stage, the clock load on CK and the retiming flop are
copied by refbuf (INV1 for VREF) and pulser (the whole path for REFD), so
that REFD sees the same delay from the sampling instant as DIV sees from the
ring's edge.

The retiming flop takes EARLY, the AND of A1, M2 and not A0 (an
``and3b_1``), which is high for the one CK cycle before the modulus signal
M1 rises. DIV therefore rises on the CK edge that starts each chain cycle
and is high for one ring cycle. The gate's three stages keep EARLY steady
through the flop's hold time after A0 switches.

In lock P is 4 (N = 20), the tap is off and only the chain, the gate, the
retiming flop and the input stage switch. A reset from the logic (RSTB,
active low) holds the chain and clears DIV, and its release is retimed by
REFD and then by CK, so that the first DIV edge falls on the ring edge
nearest the next REFD (section 3).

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
     - CK / N, retimed by CK, high for one ring cycle; drives the pfd's flip-flop
   * - ``DIV8``
     - out
     - CK / 8 while CNT_EN is high; drives the logic's DIV8 counter

3. Reset and release
====================

While RSTB is low the chain is held in its end-of-cycle state, in which
every cell output A0 to A3 is low and every modulus signal is active (M0, M2
high, MB1, MB3 low). The first chain cycle after the release therefore
carries every swallow. Cell 0 keeps its clock: an NMOS holds its AOI latch
node XA0 low, which holds A0 low, and its M flop sees A as high, which keeps
M0 set. The clocks of cells 1 to 3 stop low, their precharged nodes stay
high and their output stages float, so minimum-size devices set their
outputs with no contention. A1 is held low, so EARLY stays low and the hold
gives no DIV edge.

The release passes through two flip-flops. ``Xarm`` (CLK = REFD, D = VDD)
sets RUN on the first REFD edge after RSTB rises, and ``Xgo`` (CLK = CK)
passes RUN to GO on the next CK edge. GO releases the chain and the
retiming flop's reset. It rises in the CK-high half, while cell 0's latch is
opaque, so XA0 is released for a whole CK-low half and the first A0 edge is
a full one.

REFD is retimed in the pulser from the copy of a CK edge (edge j). GO rises
after edge j + 1, so cell 0 first counts at edge j + 2, and the first chain
cycle from the end-of-cycle state ends N − 2 edges later. The first DIV edge
therefore comes from CK edge j + N, N ring cycles after the edge from which
REFD was retimed, as every later DIV edge does from the REFD before it. In
lock it lands 33 to 55 ps ahead of the next REFD edge at every N from 18
to 22, and every later period is N (section 5). Besides the pfd's flop,
REFD carries the divider's REFD wire and the CLK input of ``Xarm``, which
DIV does not.

RUN reaches ``Xgo`` 209 ps or more ahead of edge j + 1 at N = 22 over the
corners and crossings, and further ahead at lower N. A REFD edge at an
arbitrary phase of the ring, as at a handover out of lock, moves the start
by at most one ring cycle when RUN arrives within the recovery time of
``Xgo``. One synchroniser stage resolves a metastable RUN within the CK-high
half; the event occurs once at each handover.

4. Changes from the first cut
=============================

The changes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Where
     - Change
   * - AOI latch of both cell types
     - the static P device sits next to XA and the M device next to VSS (section 7.1)
   * - cell with active-high modulus
     - A is inverted by a NOR2 with HOLD, and the latch node XA is a port
   * - divider
     - ``Xarm``, ``Xgo`` (``dfrtp_1``), a HOLD inverter and seven hold devices
   * - retiming flop
     - D is EARLY from ``Xearly`` (``and3b_1`` on A0, A1 and M2) instead of M1, and RESET_B is GO instead of VDD; the cell and its clock are unchanged
   * - clock load on CK
     - gains the CLK input of ``Xgo`` (pfet_01v8_hvt 0.64/0.15, nfet_01v8 0.42/0.15); the cell-0 clock devices, the tap gate and INV1, INV2 are unchanged

The pulser's copy of the clock load (pfet 6.34, nfet 4.68 and the retiming
flop's copy) matches CK again once it carries a second ``dfrtp_1`` with its
CLK on the copy of CK (CKR), D low, RESET_B high and Q open, standing for
``Xgo``. The retiming change adds nothing to CK, because ``Xearly`` hangs on
A0, A1 and M2. The release bench carries this copy (section 6).

5. Results
==========

Every figure below is from ``signoff sim build/divider2/dev.toml BENCH
--corner NAME --samples 0``, with ``--at`` for the crossings, on schematics
with estimated wire loads and no mismatch, run on 2026-12-20. That
configuration adds the counting bench to the project's own. Each run has its
own folder under ``build/divider2/``, named in the tables. The ring and the
sampler were being changed by their own work during these runs, so the band
frequencies are those of the run named.

The release bench drives the divider at N·50 MHz from a 200 Ω stand-in, with
REFD from a copy of the pulser's retiming path clocked by the same input, so
that REFD rises one CK-to-DIV delay after a ring edge, as in lock. Its
figures are given in the table below. The skew is the first DIV edge less
the next REFD edge, which comes N ring cycles after the first. The two
periods after the first DIV edge were N at every N and corner. The margin
is the time from RUN to the CK edge that passes it to GO.

.. list-table::
   :header-rows: 1
   :widths: 26 16 16 14 10 10

   * - Corner
     - Skew, ps, N = 18 to 22
     - Skew, ring cycles
     - Margin, ps, least
     - CPU, s
     - Run
   * - tt, 27 °C, 1.80 V
     - −39 to −36
     - −0.042 to −0.032
     - 427
     - 275
     - r02
   * - ss, 125 °C, 1.71 V
     - −46 to −45
     - −0.050 to −0.040
     - 226
     - 163
     - r03
   * - ff, −40 °C, 1.89 V
     - −36 to −33
     - −0.039 to −0.030
     - 541
     - 269
     - r04
   * - ss, −40 °C, 1.71 V
     - −55 to −54
     - −0.059 to −0.049
     - 209
     - 326
     - r05
   * - ff, 125 °C, 1.71 V
     - −38 to −37
     - −0.040 to −0.033
     - 469
     - 261
     - r06

The counting bench drives the divider from the ring with its loads. Its
figures are given in the table below. Every DIV ratio (N = 18, 20, 22) and
both DIV8 ratios were exact in every run listed.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 14 16 10 10

   * - Corner
     - Band 15, GHz
     - Band 0, GHz
     - ``count_errors``
     - ``release_cycles``, band 15 and band 0
     - CPU, s
     - Run
   * - tt, 27 °C, 1.80 V
     - 0.518
     - 1.725
     - 0
     - −0.34, 0.13
     - 165
     - r19
   * - ss, 125 °C, 1.71 V
     - 0.355
     - 1.247
     - 0
     - −0.34, 0.17
     - 188
     - r10
   * - ff, −40 °C, 1.89 V
     - 0.805
     - 2.516
     - 0
     - −0.31, 0.16
     - 216
     - r09
   * - ss, −40 °C, 1.71 V
     - 0.309
     - 1.185
     - 0
     - −0.35, 0.15
     - 190
     - r11
   * - ff, 125 °C, 1.71 V
     - 0.764
     - 2.160
     - 0
     - −0.27, 0.21
     - 162
     - r12
   * - tt, −40 °C, 1.80 V
     - 0.493
     - 1.705
     - 0
     - −0.35, 0.12
     - 194
     - r13
   * - tt, 125 °C, 1.71 V
     - 0.513
     - 1.630
     - 0
     - −0.32, 0.16
     - 173
     - r13

``release_cycles`` is the first DIV edge's delay after REFD, less 16, in
ring cycles, with REFD at an arbitrary phase of the ring. Run r13, started
at tt without ``--at``, ran the temperatures and supply of the project's two
divider rows at tt, which the last two lines list.

The divider bench drives the divider from a 200 Ω stand-in with real edges.
Its figures are given in the table below. N = 18, 20 and 22 divided exactly
at 1 GHz, N = 19 at 0.5 GHz, and DIV8 by 8, in every run listed. The top
frequency is the highest sweep point at which N = 19 and DIV8 both counted
exactly; the margin is that frequency over band 0's frequency at the same
corner in the counting bench. ``power_mw`` is the supply power at N = 20
and 1 GHz with the tap off, over two chain cycles.

.. list-table::
   :header-rows: 1
   :widths: 24 10 12 12 12 10 10 10

   * - Corner
     - Top, GHz
     - Margin over band 0
     - ``ck_to_div_ps``
     - ``div_high_cycles``
     - ``power_mw``
     - CPU, s
     - Run
   * - tt, 27 °C, 1.80 V
     - 3.12
     - 81%
     - 389
     - 1.00
     - 0.248
     - 418
     - r16
   * - ss, 125 °C, 1.71 V
     - 2.3
     - 84%
     - 513
     - 1.01
     - 0.230
     - 305
     - r15
   * - ff, −40 °C, 1.89 V
     - 4.21
     - 67%
     - 306
     - 0.99
     - 0.268
     - 261
     - r17
   * - ss, −40 °C, 1.71 V
     - 2.3
     - 94%
     - 539
     - 1.01
     - 0.213
     - 220
     - r18
   * - ff, 125 °C, 1.71 V
     - 3.2
     - 48%
     - 352
     - 1.00
     - 0.241
     - 378
     - r14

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
     - divider alone from a 200 Ω stand-in, N = 18, 20, 22 at 1 GHz, N = 19 at 0.5 GHz, and a frequency sweep from the corner's top frequency
     - ``div_n18`` to ``div_n22``, ``div8_ratio_1g``, ``fmax_ghz``, ``power_mw``, ``ck_to_div_ps``, ``div_high_cycles``
   * - ``divfast``
     - divider alone from a 200 Ω stand-in at N·50 MHz for N = 18 to 22, each a release by REFD from a copy of the pulser's retiming path, with the pulser's copy of the clock load and a second ``dfrtp_1`` standing for ``Xgo``
     - ``release_skew_ps_nN``, ``release_skew_cycles_nN``, ``release_ratio_nN``, ``release_margin_ps_nN``
   * - ``divcount``
     - command bench: the ring with sampler, refbuf and clkbuf at band 15 and 0.3 VDD and at band 0 and 0.7 VDD; one release by REFD at N = 16, then N = 22, 20 and 18, each set in the middle of a chain cycle; DIV loaded by a ``dfrtp_1`` clock input as in the pfd, DIV8 by one as in the logic's counter
     - ``ring_ghz_bB``, ``div_ratio_bB_nN``, ``div8_ratio_bB``, ``release_cycles_bB``, ``count_errors``, ``divcount_cpu_s``

The counting bench keeps only the pump's bias diode (pfet 8/1 with its
0.45 pF), which biases the sampler's follower. The pump hangs on the
sampler's pair, away from RING, and VCTRL is forced, and with the whole pump
the same corner gave the same band frequencies and release to four digits
(section 7.8). The sampler's pair outputs are grounded.

``count_errors`` is the number of printed ratios, DIV against N and DIV8
against 8, that are not exact, over both bands. A DIV ratio needs one
period at its N and a DIV8 ratio four periods, or it prints 0 and counts as
an error. Its counting code has tests in ``tests/test_divcount.py``.

7. Failures and changes
=======================

7.1 Miscount at ff, 125 °C, 1.71 V
----------------------------------
The first cut's divider bench printed ``div_n18``, ``div_n20``, ``div_n22``
and ``div_n19_0p5ghz`` as 0 at ff, 125 °C, 1.71 V, with DIV's period
alternating between N − 8 and N while DIV8 counted 8 (run
``build/divider/r01``, the first cut's divider). The waveforms of cell 3
showed the cause. With P3 low, the middle node of its AOI's NMOS stack (M
over P) floated and kept about 0.9 V from the previous cycle. When M3 rose
in the CK-high half, the M device connected that node to the latch node
XA3, which had just been pulled low and was floating, and charge sharing
lifted XA3 to 0.55 V. The precharged node YA3 then drooped through the
half-on device, and A3 rose in mid-phase, which cut a chain cycle short by
the 8 ring cycles of cell 3's half period. Hot fast devices at low supply
turn on at the lowest gate voltage, so only this corner failed. The static
P device now sits next to XA and the M device next to VSS in both cell
types: with P low the middle node is cut off from XA, and with P high it
follows XA. The same stimulus then divided by 20 with equal periods (debug
run in ``build/divider/dbg``), and the divider bench counted every N there
(run ``build/divider/r05``).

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
climbs from the top frequency, raised its cost from 87 s (run
``build/divider/r01``) to 516 to 776 s a run (runs ``build/divider/r05`` to
``r09`` and ``r17``). The release runs have since moved to ``divfast``
(section 7.7).

7.4 Counting bench over its CPU budget
--------------------------------------
The counting bench was to cost at most 2 CPU-minutes a run. Three attempts
on the earlier circuit are recorded, with runs under ``build/divider/``.

1. Three segments a band, each a reset, a REFD release and three DIV
   periods, 222 ring cycles a band (run r03 at tt). Band 15 alone took
   about 6 minutes, and ``signoff sim`` stopped the bench at 10 minutes.
2. One release a band at N = 22, with N set to 20 and then 18 in the middle
   of a chain cycle, 150 ring cycles a band (run r04 at tt). It cost 407
   CPU-s and counted every case exactly.
3. A profile of 10 ns of band 0 at tt (``.options acct``, ``build/divider/prof``)
   gave 4.0 Newton iterations a time point and 12.4 s of device evaluation
   in 18.3 s of analysis, with about 13 s more for the models and operating
   point. Three dividers on RING, N1 and N2 would cut the ring cycles to
   about 70 a band but nearly double the device count, a net gain estimated
   at about 10%, and were not tried.

That bench cost 433 to 668 CPU-s a run over the corners and crossings. The
budget now stands at 4 CPU-minutes a run, which section 7.8 meets.

7.5 Counting record one period short
------------------------------------
The counting bench at ff, 125 °C, 1.71 V printed ``count_errors = 1`` (run
``build/divider/r10``), with ``div_ratio_b0_n18 = 0``. Band 0 ran 1.8%
slower over the record than in the short run that sizes it, so the record
ended before the second N = 18 period, and the one period found counted 18.
The N changes moved one cycle later and the record gained five cycles, and
the same corner then counted every case (run ``build/divider/r18``). The
record now ends about two cycles after the last DIV edge expected with that
drift.

7.6 Sweep window short at the top frequencies
---------------------------------------------
At the first failing sweep point of runs ``build/divider/r05`` to ``r09``
(3.12 GHz at tt, 2.3 GHz at ss and at ss, −40 °C, 3.5 GHz at ff, 125 °C,
1.71 V) the counting window held only two DIV edges. The REFD flop and the
two release flops take more ring cycles at those frequencies, and the
window, which closed three chain cycles and one cycle after the expected
first DIV edge, ended before the third edge. The top frequencies of those
runs were therefore lower bounds. The window was widened by five cycles for
runs ``build/divider/r08`` and ``r17``, and the first DIV edge now comes
one cycle sooner (section 7.7).

At ss, 125 °C the first failing point of the present divider bench (2.6 GHz,
run r15) is a real miscount. A long record at that point (run r22) shows
every DIV period at 27 ring cycles for N = 19, with M1 at the same period,
while EARLY reaches the retiming flop 249 ps ahead of its clock edge, so the
chain and not the retiming sets the top frequency there. Two earlier
records failed: run r20 lost its data file to a name that ngspice read as a
variable, and in run r21 RSTB rose after REFD's clock edge, so the release
waited for the next REFD edge.

7.7 First DIV edge one ring cycle late
--------------------------------------
After the release, the first DIV edge landed 1.00 ring cycle after the next
REFD edge at every N and corner (runs ``build/divider/r05`` to ``r09`` and
``r17``), with DIV retimed from M1 and cleared by a ``dfrtn_1`` on M1's
falling edge until the held M1 pulse had ended. In the closed loop the
sub-sampling detector holds the ring edge at the sampling instant, so the
helper would see a skew of a whole VCO period, far outside its dead zone,
and pump until the ring slipped a cycle against the detector. The cause is
the synchroniser's latency. REFD is retimed from CK edge j and GO can
follow only from edge j + 1, so the chain first counts on edge j + 2, and
the retimed M1 rose one edge after the first chain cycle ended, on edge
j + N + 1. Releasing cell 0
before edge j + 1 would need a release straight from REFD, with no CK flop
to keep it clear of metastability, and a held state that shortens the first
chain cycle by one depends on P.

The retiming flop now takes EARLY, one CK cycle ahead of M1, so every DIV
edge, the first included, comes one ring cycle sooner and every period is
unchanged. EARLY is low in the held state, which made the ``dfrtn_1`` on M1
unnecessary, and it was removed. The release bench then gave the figures of
section 5 (runs r02 to r06).

The first run of the rewritten release bench (run r01 at tt) stopped with
ngspice errors, because the vectors set before each ``tran`` are not seen
from the new plot that it makes. They are now carried as variables.

7.8 Counting bench cost, second round
-------------------------------------
The budget is 4 CPU-minutes a run. Three attempts are recorded, with runs
under ``build/divider2/``.

1. One release a band at N = 16, then one DIV period each at N = 22, 20 and
   18, each N set in the middle of the chain cycle before its period, 84
   ring cycles a band; REFD driven through 500 Ω instead of a flop, six
   vectors saved, the pump replaced by its bias diode, and DIV8 counted over
   the whole record of a band and printed once a band. The first
   attempt (runs r07 and r08) stopped at the netlist, because the logic
   input had been made a ``buf_1``, which is not in the command bench's
   cells. With the logic's ``dfrtp_1`` back it cost 198.6 CPU-s at tt and
   counted every case exactly (run r07), with 4.6 Newton iterations on each
   of 9,376 time points and 145 s of device evaluation in 185 s of
   transient analysis.
2. The same with the whole pump (run r08) cost 256.2 CPU-s. The band
   frequencies (0.4998 and 1.6687 GHz) agreed with attempt 1 to four
   digits and ``release_cycles`` to 0.001 cycle, so the pump was left out.
3. The record was cut to 82 ring cycles a band, ending about two cycles
   after the last DIV edge expected with 2% drift, and the runs of section 5
   (r09 to r13 and r19) cost 162 to 216 CPU-s.

7.9 Runs stopped by a duplicate bench name
------------------------------------------
Runs r12 to r18 of the first queue stopped at once with a ``signoff``
error, because the project's configuration had gained the counting bench
while the working configuration still declared its own. The working
configuration now takes the counting bench from the project's, and the runs
were repeated under the same names. The project's configuration no longer
lists ``divfast``, so the working configuration declares it.
