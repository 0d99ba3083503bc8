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
active low) holds the chain and clears DIV, and its release is armed by
REFD and retimed by CK, so that the first DIV edge falls on the ring edge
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
     - the pulser's retimed sampling edge; its first rising edge after a low level with RSTB high starts the count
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

The release path is drawn at transistor level, as the chain is. Its nodes
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Node
     - Function
   * - ``ARM``, ``ARMB``
     - arming latch, cleared while RSTB is low and set once REFD is low with RSTB high
   * - ``SETB``
     - NAND of REFD and ARM, about 75 ps after REFD's rising edge at ss
   * - ``RUN``, ``RUNB``
     - latch set by SETB and cleared by RSTB; RUNB low holds GO's pull-up open, RUNB high pulls GO low
   * - ``XS``, ``YS``
     - latch node and precharged node of the release flop, a TSPC flop on SETB like those of the cells
   * - ``GO``
     - release flop output, set on the first CK edge after SETB falls and then held by a keeper; releases the chain and the retiming flop's reset
   * - ``HOLD``
     - GO inverted; holds the chain, and once GO is set stops YS and turns the keeper on

RSTB is asynchronous to REFD and can rise while REFD is high. The arming
latch ignores that edge, and the count starts from the
next one. RUNB cuts GO's pull-up before it pulls GO low, so the reset meets
no contention. Once GO is set it is static, and YS no longer switches.

REFD is retimed in the pulser from the copy of a CK edge (edge j). XS must
rise before edge j + 1, and at ss and N = 22 REFD leaves about 270 ps for
this, so SETB drives the release flop directly and the RUN latch only holds
GO. GO rises 96 to 164 ps after edge j + 1, in the CK-high half while cell
0's latch is opaque, so XA0 is released for a whole CK-low half and the
first A0 edge is a full one. Cell 0 first counts at edge j + 2, and the
first chain cycle from the end-of-cycle state ends N − 2 edges later. The
first DIV edge therefore comes from CK edge j + N, N ring cycles after the
edge from which REFD was retimed, as every later DIV edge does from the REFD
before it. In lock it lands 40 to 66 ps ahead of the next REFD edge at
every N from 18 to 22, and every later period is N (section 5).

XS rises 109 ps or more ahead of edge j + 1 at N = 22 over the corners and
crossings, and further ahead at lower N. A REFD edge at an arbitrary phase
of the ring, as at a handover out of lock, can set XS within the flop's
setup time. GO may then rise late or on the next edge, which moves the start
by one ring cycle, once at each handover. Such an edge was not simulated.

Besides the pfd's flop, REFD carries the divider's REFD wire and the ARM
and SETB gates (2.1 µm of gate), which DIV does not. The gates are small
and have weak pull-ups for this reason. At ss, −40 °C and N = 20 the
divider's load moves the skew by 48 ps (−66 ps against −17 ps with REFD
passed to the divider through an ideal buffer), and the earlier arming flop
moved it by 42 ps (debug runs in ``build/divrel/exp/``, ``sc_new`` and
``sc_old`` with their ``_ideal`` twins).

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
     - arming gates, RUN latch and TSPC release flop (section 3), a HOLD inverter and seven hold devices
   * - retiming flop
     - D is EARLY from ``Xearly`` (``and3b_1`` on A0, A1 and M2) instead of M1, and RESET_B is GO instead of VDD; the cell and its clock are unchanged
   * - clock load on CK
     - gains the release flop's clock gates (pfet 1/0.15 and 0.64/0.15, nfet 1/0.15); the cell-0 clock devices, the tap gate and INV1, INV2 are unchanged

The pulser's copy of the clock load (pfet 6.34, nfet 4.68 and the retiming
flop's copy) matches CK again once it carries an ``inv_1`` on the copy of CK
(CKR, instance XF2), standing for the release flop's clock gates. The
inverter's gates are smaller, but its output swings, which the flop's clock
drains do not. On the rising edge it delays INV2 within 1 ps of an exact
copy of the flop at every corner and crossing (debug decks
``build/divrel/ck_*.sp``). The retiming change adds nothing to CK,
because ``Xearly`` hangs on A0, A1 and M2. The release bench carries this
copy (section 6).

5. Results
==========

Every figure below is from ``signoff sim signoff/sspll.toml BENCH --corner
NAME --samples 0``, with ``--at`` for the crossings, run on 2026-12-23 with
every kit cell simulated from its extracted layout, estimated wire loads
elsewhere and no mismatch. Each run has its own folder under
``build/divider3/``, named in the tables.

The release bench drives the divider at N·50 MHz from a 200 Ω stand-in, with
REFD from a copy of the pulser's retiming path clocked by the same input, so
that REFD rises one CK-to-DIV delay after a ring edge, as in lock. Its
figures are given in the table below. The skew is the first DIV edge less
the next REFD edge, which comes N ring cycles after the first. The two
periods after the first DIV edge were N at every N and corner. The margin
is the time from XS rising to CK edge j + 1, and GO's delay is counted from
that edge.

.. list-table::
   :header-rows: 1
   :widths: 24 14 16 12 12 10 10

   * - Corner
     - Skew, ps, N = 18 to 22
     - Skew, ring cycles
     - Margin, ps, least
     - GO's delay, ps
     - CPU, s
     - Run
   * - tt, 27 °C, 1.80 V
     - −46 to −45
     - −0.050 to −0.041
     - 362
     - 123 to 124
     - 180
     - r11
   * - ss, 125 °C, 1.71 V
     - −56 to −55
     - −0.061 to −0.050
     - 145
     - 150 to 159
     - 177
     - r12
   * - ff, −40 °C, 1.89 V
     - −42 to −40
     - −0.045 to −0.036
     - 402
     - 96
     - 186
     - r13
   * - ss, −40 °C, 1.71 V
     - −66 to −64
     - −0.070 to −0.059
     - 110
     - 151 to 164
     - 179
     - r14
   * - ff, 125 °C, 1.71 V
     - −45
     - −0.049 to −0.040
     - 407
     - 116 to 117
     - 148
     - r15

The counting bench drives the divider from the ring with its loads. Its
figures are given in the table below. Every DIV ratio (N = 18, 20, 22) and
both DIV8 ratios were exact in every run listed. The bench was not run at
ss, 125 °C, 1.71 V.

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
     - 0.517
     - 1.721
     - 0
     - −0.26, 0.39
     - 119
     - r20
   * - ss, −40 °C, 1.71 V
     - 0.309
     - 1.183
     - 0
     - −0.28, 0.43
     - 134
     - r17
   * - ff, 125 °C, 1.71 V
     - 0.763
     - 2.155
     - 0
     - −0.16, 0.48
     - 125
     - r18
   * - ff, −40 °C, 1.89 V
     - 0.801
     - 2.487
     - 0
     - −0.22, 0.42
     - 180
     - r22
   * - tt, −40 °C, 1.80 V
     - 0.493
     - 1.703
     - 0
     - −0.27, 0.39
     - 130
     - r19
   * - tt, 125 °C, 1.71 V
     - 0.513
     - 1.626
     - 0
     - −0.23, 0.43
     - 116
     - r19

``release_cycles`` is the first DIV edge's delay after REFD, less 16, in
ring cycles, with REFD at an arbitrary phase of the ring. Run r19, started
at tt without ``--at``, ran the temperatures and supply of the project's two
divider rows at tt, which the last two lines list. Run r20 was started with
``--at temp=27`` and r22 with ``--at temp=-40``, and each also ran its
corner at 1.71 V, which is not listed.

The divider bench drives the divider from a 200 Ω stand-in with real edges.
Its figures are given in the table below. N = 18, 20 and 22 divided exactly
at 1 GHz, N = 19 at 0.5 GHz, and DIV8 by 8, in every run listed. The top
frequency is the highest sweep point at which N = 19 and DIV8 both counted
exactly; the margin is that frequency over band 0's frequency at the same
corner in the counting bench. ``power_mw`` is the supply power at N = 20
and 1 GHz with the tap off, over two chain cycles. The bench was not run at
ss or at the crossings.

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
     - 2.04
     - 19%
     - 547
     - 1.03
     - 0.270
     - 154
     - r16
   * - ff, −40 °C, 1.89 V
     - 2.9
     - 17%
     - 419
     - 1.01
     - 0.293
     - 195
     - r21

With the kit's schematic cells the same bench reached 3.12 GHz at tt and
4.21 GHz at ff, with ``ck_to_div_ps`` of 389 and 306 ps. The extracted
``and3b_1`` and ``dfrtp_1`` of the retiming path now set the top frequency.
At 2.4 GHz and tt the retiming flop gave no DIV edge behind either release
path, the present one or the pair of ``dfrtp_1`` it replaced (debug decks
``build/divrel/fast_new.sp`` and ``fast_old.sp``). At tt the first sweep
point, 2.4 GHz, failed and the next, 2.04 GHz, passed, and at ff 2.9 GHz
passed and 3.34 GHz failed, so each top frequency is a lower bound within
one sweep step.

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
     - deck run as a command bench: divider alone from a 200 Ω stand-in, N = 18, 20, 22 at 1 GHz, N = 19 at 0.5 GHz, and a frequency sweep from the corner's top frequency
     - ``div_n18`` to ``div_n22``, ``div8_ratio_1g``, ``fmax_ghz``, ``power_mw``, ``ck_to_div_ps``, ``div_high_cycles``, ``divider_cpu_s``
   * - ``divfast``
     - deck run as a command bench: divider alone from a 200 Ω stand-in at N·50 MHz for N = 18 to 22, each a release by REFD from a copy of the pulser's retiming path, with the pulser's copy of the clock load and an ``inv_1`` standing for the release flop's clock gates
     - ``release_skew_ps_nN``, ``release_skew_cycles_nN``, ``release_ratio_nN``, ``release_margin_ps_nN``, ``release_go_ps_nN``, ``divfast_cpu_s``
   * - ``divcount``
     - command bench: the ring with sampler, refbuf and clkbuf at band 15 and 0.3 VDD and at band 0 and 0.7 VDD; one release by REFD at N = 16, then N = 22, 20 and 18, each set in the middle of a chain cycle; DIV loaded by a ``dfrtp_1`` clock input as in the pfd, DIV8 by one as in the logic's counter
     - ``ring_ghz_bB``, ``div_ratio_bB_nN``, ``div8_ratio_bB``, ``release_cycles_bB``, ``count_errors``, ``divcount_cpu_s``

The divider and release benches are plain decks that ``benches/deck.py``
runs as command benches, so that the kit cells inside the divider are
simulated extracted as well. In the release bench ARM clears the REFD copy
until 300 ps after the ring's falling crossing ahead of the chosen edge,
while the copy's clock is low (section 7.10). Its margin is negative when
XS rose after edge j + 1.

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

At ss, 125 °C the first failing point of the divider bench with the kit's
schematic cells (2.6 GHz, run ``build/divider2/r15``) was a real miscount.
A long record at that point (run ``build/divider2/r22``) showed every DIV
period at 27 ring cycles for N = 19, with M1 at the same period, while
EARLY reached the retiming flop 249 ps ahead of its clock edge, so the chain
and not the retiming set the top frequency there. Two earlier records
failed: run ``build/divider2/r20`` lost its data file to a name that ngspice
read as a variable, and in run ``build/divider2/r21`` RSTB rose after REFD's
clock edge, so the release waited for the next REFD edge.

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
unnecessary, and it was removed. With the kit's schematic cells the release
bench then put the first DIV edge 33 to 55 ps ahead of the next REFD edge
(runs ``build/divider2/r02`` to ``r06``).

The first run of the rewritten release bench (run ``build/divider2/r01`` at
tt) stopped with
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
   after the last DIV edge expected with 2% drift, and the counting runs of
   2026-12-20 (r09 to r13 and r19) cost 162 to 216 CPU-s.

7.9 Runs stopped by a duplicate bench name
------------------------------------------
Runs ``build/divider2/r12`` to ``r18`` of the first queue stopped at once
with a ``signoff`` error, because the project's configuration had gained the counting bench
while the working configuration still declared its own. The working
configuration now takes the counting bench from the project's, and the runs
were repeated under the same names. The project's configuration did not
list ``divfast`` then, so the working configuration declared it.

7.10 Release one ring cycle late with the extracted cells
---------------------------------------------------------
With the kit's cells simulated from their layouts, a ``dfrtp_1`` takes
about 570 ps from clock to Q into DIV's load at ss, 125 °C, 1.71 V (debug
run ``build/divrel/exp/ss_v3``). The release passed two of them after REFD:
``Xarm`` (CLK = REFD) set RUN, and ``Xgo`` (CLK = CK) passed RUN to GO 559
to 563 ps after its edge, in the CK-low half. At ss RUN reached ``Xgo``
52 to 248 ps after edge j + 1 (N = 18 to 22), and at ss, −40 °C 89 to 281 ps
after it. The first DIV edge came 0.94 to 0.95 and 0.93 to 0.94 ring cycles
after the next REFD edge (runs ``build/divider3/r06`` and ``r09``), while
tt, ff and ff at 125 °C released on time (runs ``r05``, ``r07`` and
``r10``). The loop bench at ss showed the result, with the helper firing
(``fll_pulses`` = 6, run ``build/loop1-ss_125c_1v71``).

The two flops were replaced by the arming gates, the RUN latch and the TSPC
release flop of section 3. The first DIV edge then landed 40 to 66 ps ahead
of the next REFD edge at every N, corner and crossing, with XS 109 ps or
more ahead of edge j + 1, and the release bench cost 148 to 186 CPU-s a run
instead of 229 to 248 (runs ``build/divider3/r11`` to ``r15``).

The release bench had also released its REFD copy while that flop's clock
was still high. At ss the flop then passed its held master to REFD when ARM
rose, so that REFD followed ARM rather than a clock edge, which gave a skew
of 0.64 ring cycles at N = 20 (run ``build/divider3/r02``, one of runs
``r01`` to ``r04`` on that bench). ARM now rises while the copy's clock is
low (section 6), from run ``r05`` on. Run ``r08`` stopped at N = 22 because
the late third DIV edge fell past the record, which now runs two cycles
longer, and was repeated as ``r09``.
