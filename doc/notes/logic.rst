==========================
sspll_ctrl control logic
==========================

1. Design
=========

``sspll_ctrl`` sequences the loop from power-up to lock and keeps it there.
It runs on the 50 MHz reference (``ref_clk``), picks the ring's band by
counting the divider's ÷8 tap, sets the SSPD pump's trim from two counts at
the window ends, hands over from the helper loop to the SSPD and watches
the window comparators to move bands as the temperature drifts. It is
synthesisable SystemVerilog in ``rtl/``:

- ``sspll_ctrl.sv``, the sequencer, register port and output flip-flops
- ``sspll_ctrl_trim.sv``, the trim rule (a restoring divider and a walk up the table)
- ``sspll_ctrl_sync.sv``, the reset synchroniser, the two toggle synchronisers and the DIV8 counter
- ``sspll_ctrl_pkg.sv``, the states and the trim tables

Every output is a flip-flop loaded from the next state, so no decoding
glitch reaches a preset switch, a pump enable or a bank driver. The only
parameter is ``TRIM_GAIN`` (51), the constant of the trim rule in
section 5.

2. Ports
========

The ports are listed below. All outputs are reset low except
``band_t`` (band 8), ``trim`` (24 units) and ``div_p`` (4).

.. list-table::
   :header-rows: 1
   :widths: 22 8 70

   * - Port
     - Dir.
     - Function
   * - ``ref_clk``
     - in
     - 50 MHz reference, the clock of everything but the DIV8 counter
   * - ``rst_n``
     - in
     - asynchronous reset, asserted at once, released on the second ``ref_clk`` edge
   * - ``div8_clk``
     - in
     - divider's ÷8 tap, toggling only while ``cnt_en`` is high, up to 250 MHz
   * - ``upz``, ``dnz``
     - in
     - dead-zone pulses of the helper's PFD, asynchronous, 30 ps and longer
   * - ``vhi``, ``vlo``
     - in
     - window comparators, VCTRL above 0.7·VDD and below 0.3·VDD
   * - ``reg_addr[2:0]``, ``reg_wdata[7:0]``, ``reg_we``
     - in
     - register port, written on the ``ref_clk`` edge that sees ``reg_we``
   * - ``reg_rdata[7:0]``
     - out
     - register read, one cycle after ``reg_addr``
   * - ``bias_en``
     - out
     - bias enabled
   * - ``pre_en``, ``pre_lo``, ``pre_mid``, ``pre_hi``
     - out
     - VCTRL preset to 0.3, 0.5 or 0.7·VDD, exactly one level with ``pre_en``
   * - ``cnt_en``
     - out
     - gate of the ÷8 tap
   * - ``band_t[14:0]``
     - out
     - thermometer band, code b = number of ones, 0 fastest
   * - ``band_slow``
     - out
     - slow slew of the bank drivers
   * - ``sspd_en``, ``fll_en``
     - out
     - SSPD pump and helper pump enabled
   * - ``trim[5:0]``
     - out
     - SSPD pump output units, 12 to 60
   * - ``div_p[3:0]``
     - out
     - N − 16
   * - ``div_rstb``
     - out
     - divider reset, low until the FLL step
   * - ``lock``, ``lock_lost``, ``cal_fail``
     - out
     - lock flag, sticky loss of lock, failed calibration

3. Registers
============

The register map is given below. Reserved bits read as 0 and ignore
writes. Registers can be written from the third ``ref_clk`` edge after
``rst_n`` rises, because the reset synchroniser holds the logic for two
edges.

.. list-table::
   :header-rows: 1
   :widths: 8 12 12 10 10 48

   * - Addr.
     - Name
     - Bits
     - Access
     - Reset
     - Function
   * - 0
     - CTRL
     - [0] enable
     - RW
     - 1
     - 0 turns every output off; a rise runs the whole sequence
   * -
     -
     - [1] restart
     - W
     - 0
     - writing 1 runs the whole sequence; reads 0
   * -
     -
     - [2] manual
     - RW
     - 0
     - band from BAND, no search and no tracking; a change runs the whole sequence
   * - 1
     - DIVN
     - [3:0]
     - RW
     - 4
     - N − 16; a new value runs the whole sequence
   * - 2
     - BAND
     - [3:0]
     - RW
     - 8
     - reads the band in use, writes the manual band (used from the next sequence)
   * -
     -
     - [4]
     - R
     - 0
     - ``band_slow``
   * - 3
     - TRIM
     - [4:0]
     - R
     - 12
     - trim table step (section 5)
   * - 4
     - STATUS
     - [0] lock
     - R
     - 0
     - lock flag
   * -
     -
     - [1] lock_lost
     - R, W1C
     - 0
     - sticky loss of lock, cleared by writing 1 or by a new sequence
   * -
     -
     - [2] cal_fail
     - R
     - 0
     - both attempts failed
   * -
     -
     - [3] attempt
     - R
     - 0
     - the second attempt is running or has run
   * -
     -
     - [7:4] state
     - R
     - 0
     - sequencer state (table in section 4)
   * - 5
     - COUNT
     - [7:0]
     - R
     - 0
     - last DIV8 count, low byte
   * - 6
     - COUNT
     - [1:0]
     - R
     - 0
     - last DIV8 count, high bits

4. Sequence
===========

The start-up steps follow SSPLL architecture, section 2. Their lengths as
built are given below in reference cycles; the state code is the one read
in STATUS.

.. list-table::
   :header-rows: 1
   :widths: 18 8 56 18

   * - Step
     - State
     - Outputs and exit
     - Cycles
   * - Off
     - 0
     - all off; left when enable is 1
     - 
   * - Bias
     - 1
     - ``bias_en``, preset 0.5·VDD, band 8, divider in reset
     - 32
   * - Band search
     - 2, 3, 4
     - five counts of 32 cycles at 0.5·VDD, each after 4 cycles of settling and followed by one cycle in which the count is read
     - 185
   * - Calibration
     - 2, 3, 4
     - counts of 96 cycles at 0.3·VDD and 0.7·VDD, 4 cycles of settling before each
     - 202, or 404 with the repeat
   * - Trim
     - 5
     - preset 0.5·VDD while the trim rule runs
     - 17 to 45
   * - Release
     - 6
     - presets off, ``div_rstb`` high, pumps off
     - 1
   * - FLL
     - 7
     - ``fll_en``; ends after 32 cycles with no dead-zone pulse
     - 32 or more
   * - Run
     - 8
     - ``sspd_en`` and ``fll_en``; lock flag after 64 quiet cycles in the window
     - 64 or more
   * - Drop
     - 9
     - SSPD pump off after a loss of lock
     - 64
   * - Failed
     - 10
     - ``cal_fail``, ``fll_en`` and ``div_rstb`` only
     - 

4.1 Band search
---------------

The search is a binary search from code 8 for the slowest band that still
reaches the target count of 4·N in 32 cycles. After four trials the last
code and its neighbour across the boundary bracket the target, and the
fifth count measures the neighbour. The band whose count lies nearer 4·N
is kept, the fourth trial's code on a tie. The end of the search starts
the attempt timer.

4.2 Calibration and trim
------------------------

The DIV8 tap is counted for 96 cycles with VCTRL preset to 0.3·VDD
(``C_lo``) and to 0.7·VDD (``C_hi``). The target count at 0.5·VDD, 12·N,
must lie between them. If it lies above ``C_hi`` the band is stepped one
faster, and if below ``C_lo`` one slower, and the calibration runs once
more. After at most one repeat the trim rule of section 5 sets the trim
and the sequence goes on, whatever the counts.

4.3 Divider release, FLL and handover
-------------------------------------

The divider's reset is released one cycle before ``fll_en`` rises. The
divider retimes the release on REFD, so its first DIV edge comes N ring
edges later, near the next REFD. Because the PFD is enabled only from
that next cycle, no lone REFD can start a wrong-way pulse. The helper
runs until 32 cycles pass with no dead-zone pulse, and then the SSPD pump
is enabled with the helper left armed behind its dead zone. The lock
flag rises after 64 cycles with no dead-zone pulse and with neither
comparator asserted.

4.4 Band tracking
-----------------

From the FLL step on, ``vhi`` asserted for 64 cycles moves one band
faster and ``vlo`` one band slower. Each move steps the trim table index
by one in the same direction as the band code, because a faster band has
a higher K_vco at the lock frequency. Before the lock flag the move is
fast. After it ``band_slow`` is set and each move starts a hold-off of
8192 cycles, during which no further move is made and ``band_slow``
stays high, so the slewing gate is never switched back to the fast
drivers. Tracking is off with a manual band and after ``cal_fail``.

4.5 Loss of lock
----------------

After handover the logic keeps the ages of the last three dead-zone
pulses. A pulse that makes four within 64 cycles (UPZ and DNZ together)
drops the SSPD pump for 64 cycles, after which the SSPD is handed over
again. If the lock flag was up, it falls and ``lock_lost`` is set.

4.6 Attempts and cal_fail
-------------------------

An attempt fails when no lock flag rises within 1024 cycles of the end of
its band search. Repeated handovers do not restart this count. After the
first failure the whole sequence from the bias step runs once more. After
the second ``cal_fail`` is set at cycle 2484 after reset, and the loop
stays on its band with the helper driving it.

5. Trim
=======

The SSPD pump has 0 to 63 equal output units, and ``trim`` is the unit
count. The logic takes the count from a geometric table of 29 steps of
2^(1/12), units(k) = round(12·2^(k/12)). The calibration asks for

    units = TRIM_GAIN · N / (C_hi − C_lo)

which the logic computes as the quotient q = floor(16·TRIM_GAIN·N /
(C_hi − C_lo)) in sixteenths of a unit and places between the table's
geometric mid-points, ceil(192·2^((k − 0.5)/12)). A span of zero or less
gives the top step. With TRIM_GAIN = 51 the nominal ring (250 MHz/V at
1.8 V, 1.0 GHz at N = 20) gives 24 units. The constant comes from the model
bench's fits at the three corners through ``tools/derive_trim_gain.py``,
which centres the loop bandwidth of every reachable state in the 2 to 5 MHz
of the specification ("Loop model and bench", section 3.13). The bench's
cases and the figures of section 7 were run at 52, the logic bench again at
42, and at 51 in the CI run of commit 28a7468 (no failure). The
table is given below.

.. list-table::
   :header-rows: 1

   * - Step
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
   * - Units
     - 12
     - 13
     - 13
     - 14
     - 15
     - 16
     - 17
     - 18
     - 19
     - 20
     - 21
     - 23
     - 24
     - 25
     - 27
   * - Step
     - 15
     - 16
     - 17
     - 18
     - 19
     - 20
     - 21
     - 22
     - 23
     - 24
     - 25
     - 26
     - 27
     - 28
     -
   * - Units
     - 29
     - 30
     - 32
     - 34
     - 36
     - 38
     - 40
     - 43
     - 45
     - 48
     - 51
     - 54
     - 57
     - 60
     -

6. Timing
=========

The clocks and the paths that cross between them are listed below. The
flow must constrain them as stated.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Clock or path
     - Constraint
   * - ``ref_clk``
     - 50 MHz
   * - ``div8_clk``
     - the fastest band's eighth, 250 MHz at most, clocks only the 10-bit DIV8 counter
   * - ``upz``, ``dnz``
     - each clocks one toggle flip-flop, with pulses as short as 30 ps
   * - DIV8 counter to ``ref_clk``
     - multicycle: the counter is read one full cycle after ``cnt_en`` has fallen and is still
   * - counter clear
     - one ``ref_clk`` flip-flop drives the counter's asynchronous clear, released two cycles
       before ``cnt_en`` rises
   * - toggles to ``ref_clk``
     - asynchronous, into a two-flop synchroniser

Note that a 30 ps pulse is far below the minimum clock pulse width of a
standard flip-flop, so the PFD's pulses must be stretched or the toggle
cell checked at that width in the flow. Two pulses on one line within a
reference cycle would cancel in the toggle, which the PFD cannot produce
with one REFD edge a cycle.

7. Verification
===============

7.1 Bench
---------

``benches/logic.py`` is the command bench ``logic``. It runs the reset
test, synthesises the logic with Yosys and runs the cocotb cases in
Icarus, and prints ``unknown_outputs``, ``logic_cells``, ``failures``
(failed checks, 0 when all pass), a line per case and ``logic_cpu_s``. It
exits non-zero when a simulation or the synthesis cannot run, leaves a
latch, or a case leaves no record.

The cases close the logic's loops around the edge-by-edge loop model.
At each ``ref_clk`` edge the harness maps the outputs to the model's
controls, steps the model one reference cycle and plays the cycle's DIV8
edges, dead-zone pulses (at picosecond resolution) and the comparator
levels for the next edge back into the simulation through one stimulus
word. The plants are JSON parameter sets in ``tests/cases/`` made from
the model's nominal parameters, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Plant
     - Ring
   * - ``logic_typical``
     - nominal, band 8 at 1.0 GHz at 0.5·VDD, 250 MHz/V, 1.8 V
   * - ``logic_slow``
     - band 2 at 1.0 GHz, 150 MHz/V, 1.71 V
   * - ``logic_fast``
     - band 13 at 1.0 GHz, 350 MHz/V, 1.89 V
   * - ``logic_unreachable``
     - band 0 saturates at 0.9 GHz, 10% below 1.0 GHz, at any VCTRL
   * - ``logic_inverted``
     - nominal ring, detector charge of the wrong sign, so every handover is lost
   * - ``logic_offcentre``
     - compressed tuning, so the band nearest by count (9) ends 0.4% below 1.0 GHz
       at 0.7·VDD and band 8 must be taken

The cases and their checks are listed below. Every cold start also checks
the output sequence (one preset level at a time, no preset against a
pump, counting only under a preset, SSPD pump only with the helper
armed, helper enabled only a cycle after the divider's release).

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Case
     - Checks
   * - ``cold_<plant>_n<N>``
     - typical, slow and fast plants at N = 18, 20 and 22: lock flag within 20 µs of
       reset, phase settled at the lock flag (under 10 ps peak to peak and 100 ppm over
       the last 10 cycles), VCTRL inside the window, band nearest the target by count,
       trim equal to the rule on the counts seen and within 8% of the rule on exact
       counts, no ``cal_fail`` or ``lock_lost``, lock held and no dead-zone pulse for
       50 more cycles
   * - ``calibration_repeat``
     - offcentre plant: two calibrations, the second one band faster, then the cold-start checks
   * - ``cal_fail_unreachable``
     - ``cal_fail`` within 2,900 cycles, two band searches, the second attempt failing
       1024 cycles after its search, no lock flag, then 100 cycles on the nearest band
       with only the helper driving
   * - ``cal_fail_repeated_handover``
     - inverted plant: the same checks with four or more handovers in the attempts
   * - ``loss_of_lock``
     - a 2% step of the ring's frequency after lock: ``lock_lost`` set, lock flag down,
       SSPD pump off for 64 cycles, lock again within 20 µs, ``lock_lost`` still set
   * - ``drift_band_move``
     - slow plant at N = 22, ring speeding up 0.2%/µs after lock: one band slower in slow
       mode, trim one step up at the move, lock flag held and ``band_slow`` held for the
       90 µs move, the ring at the new band at its end, no ``lock_lost``
   * - ``restart_register``
     - restart written in lock: lock flag down, five search counts, then the cold-start checks
   * - ``n_change_register``
     - DIVN written from 4 to 6 in lock: ``div_p`` follows, whole search again, cold-start checks at N = 22
   * - ``manual_band_register``
     - manual band 9 from reset: band 9 throughout, no search, lock within 20 µs and held
   * - ``short_pulses``
     - in lock, three 30 ps pulses within 64 cycles leave the pump on and the flag up; four
       (two in one cycle, on both lines) drop the pump and set ``lock_lost``

The saturation of ``logic_unreachable`` is written into its ring table
(flat at 0.9·VDD, where the model continues the end slope) because the
model does not limit VCTRL to the supply. With a ring that merely misses
the target at 0.7·VDD, the helper drives VCTRL above VDD in the model
and the loop locks there.

The DIV8 phase at the start of a count is fixed in the model, so the
sweep of 20 counter phases of the design review's finding DR4 was not run.
A dead-zone pulse that starts in one cycle and ends in the next is
reported by the model in the second, and the harness then plays its
rising edge at the start of that cycle.

7.2 Reset test
--------------

``benches/logic/reset_tb.sv`` asserts ``rst_n`` with the clock and every
input unknown, runs the clock with the inputs unknown and then at
arbitrary levels, releases reset between edges and runs 1000 cycles with
arbitrary inputs and register writes, and asserts reset again between
edges with the inputs unknown. Every output bit is checked at each half
cycle, and ``unknown_outputs`` counts the bits ever found unknown.

7.3 Results
-----------

The figures below are from ``benches/logic.py`` run on the working tree of
2026-12-20, which printed ``failures = 0``, ``unknown_outputs = 0`` and
``logic_cpu_s = 105.3``. Earlier runs of the same cases took 91 to 101 CPU
seconds, about a third of it in the drift case, and nearly all of the
rest is the model's own stepping. The cold-start lock times, from the release of ``rst_n`` to the lock
flag, are as follows.

.. list-table::
   :header-rows: 1

   * - Plant
     - N = 18
     - N = 20
     - N = 22
   * - typical
     - 12.36 µs, band 10, 24 units
     - 10.94 µs, band 8, 24 units
     - 12.52 µs, band 6, 23 units
   * - slow
     - 12.62 µs, band 4, 43 units
     - 12.36 µs, band 2, 43 units
     - 12.78 µs, band 0, 40 units
   * - fast
     - 12.14 µs, band 15, 16 units
     - 10.80 µs, band 13, 16 units
     - 12.34 µs, band 11, 16 units

The trim residual against the rule on exact counts was −3.4% to +1.8%
in these nine starts, and +2.6% with the calibration repeat, which locked
at 17.28 µs. ``cal_fail`` was set at cycle 2484 (49.68 µs) in both
failing cases, with 21 handovers in the inverted plant. The loss of lock
was flagged 7 cycles after the frequency step and lock came back 2.62 µs
after it. The band move of the drift case came 884 cycles after the
drift began, with no dead-zone pulse during the move and at most 66.6 ps
of phase error.

Generic Yosys synthesis (``synth -top sspll_ctrl``) gives 1781 cells, of
which 241 are flip-flops, and no latch.

With TRIM_GAIN at 42 the bench was run again (``signoff sim
signoff/sspll.toml logic``, 2026-12-20), and it printed ``failures = 0``,
``unknown_outputs = 0``, ``logic_cells = 1788``, ``logic_flops = 241`` and
``logic_cpu_s = 38.3``. The table above was not rerun at 42.

7.4 Unit tests
--------------

``tests/test_logic.py`` checks the trim rule at known counts and at spans
one apart across a table step, runs the RTL trim module in Icarus against
the rule for every N from 16 to 31 and spans from −3 to 400, checks the
output decoding, the sequencing rules, the settling figures in both
orders and the readers of the reset test and of Yosys on garbled text,
and shows that the reset test finds an output flip-flop whose reset was
left out.

7.5 Fault
---------

``tests/faults/logic_handover_restarts_attempt.patch`` restarts the
attempt timer at every handover. Applied to a copy of the repository it
makes the bench print ``failures = 2``, because in
``cal_fail_repeated_handover`` the first attempt never times out, so
``cal_fail`` is never set and only one band search runs. The clean copy
prints ``failures = 0``. No other case sees the fault, since no other
plant loses its handovers before the lock flag.

8. Failures met
===============

8.1 Register write lost after reset
-----------------------------------
The first cold starts at N = 18 and 22 locked at N = 20. The bench wrote
DIVN on the first edge after ``rst_n`` rose, while the reset synchroniser
still held the logic. The bench now writes from the third edge, and
section 3 states the rule.

8.2 Lock flag still up after a restart write
--------------------------------------------
The restart and N-change cases stopped with an error because the search
for the new lock flag found the old one, which stays up for the two
cycles the write takes. The checks now look for the flag only after it
has fallen.

8.3 Fault patch without effect
------------------------------
The first version of the planted fault cleared the attempt timer on the
return from the drop state, but the timer's own update later in the same
block overrode it and the bench still passed. The fault now clears the
timer in that update whenever a handover starts.
