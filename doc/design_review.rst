===========================
Design review of the SSPLL
===========================

The SSPLL locks a three-stage current-starved ring to a 50 MHz reference
through a sub-sampling phase detector, and a frequency-locked helper with a
dead zone timed by replica ring stages pulls the ring into the detector's
capture range and stays silent in lock. Its plan was reviewed before design
(findings DR1 to DR14, fixed in revision 2 of the SSPLL architecture), a
second review added four cases (R2.1 to R2.4), the first cut was reviewed
block by block (R1 to R13), and revision 3 was reviewed for faults between
its parts (P1 to P5), the second cut (S1 to S9) and revision 4 (Q1 to
Q5). The project's own runs added the findings D1 to D5.
The failing cases are those of "Design review of the SSPLL plan", sections
1 and 3 to 6. For each finding the tables give the fix as
built in the second cut of the core, the run or test that covers it with its
figure, and its status.

1. Design and runs
==================

The second cut of the core holds the ring of "Ring oscillator, third cut",
the sampler, pump, pulser and REFD path of "Sub-sampling detector, third
cut", the divider with its reset of "Feedback divider", the helper loop,
bank drivers and window monitor of "Helper loop, bank drivers and
control-voltage side", and the control logic of "sspll_ctrl control logic"
with the trim constant TRIM_GAIN = 42. The filter, bias, refbuf and clkbuf
are those of the first cut. The sampler is drawn ("Sampler layout, first cut"), and
the runs of 2026-12-21 from the loop runs on the extracted sampler onwards
simulate its extracted netlist. Every other transistor figure is from
schematics with estimated wire loads. The CI runs of
commits f33ce08 and d36d434 (``bash .ci/run`` on a clean clone, 2026-12-20)
repeated the model and logic runs of section 1.2 with the same figures,
since every bench runs with fixed inputs and one thread, and the second
repeated the loop runs with the plates preset. The whole transistor
loop of the second cut does not settle within those runs, so the loop
bench now makes the specification's two runs, which the two-run loop runs
of 2026-12-21 and the CI run of commit f79050c give (section 1.2).

1.1 Runs
--------

The runs that the tables cite are listed below. All are design runs of
2026-12-20 through ``signoff sim`` with ``--samples 0`` unless the entry
says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 16 50 34

   * - Run
     - What was run
     - Points and record
   * - model runs
     - ``signoff sim signoff/sspll.toml model --corner C`` on the working
       tree after the detector's third cut, with TRIM_GAIN = 42
     - tt_27c_1v80, ss_125c_1v71 and ff_n40c_1v89, section 1.2. The zone
       edges there are those that the model bench fitted and wrote into its
       parameters at each corner.
   * - loop runs
     - ``signoff sim signoff/sspll.toml loop --corner C`` on the same tree,
       with the whole transistor loop
     - the same three corners, section 1.2
   * - loop runs on the extracted sampler
     - ``signoff sim signoff/sspll.toml loop --corner C`` on 2026-12-21 on
       the tree of commit 83c0cd9, with the sampler's ``layout`` key
     - the three corners, "Sampler layout, first cut", section 7
   * - spur runs
     - ``signoff sim signoff/sspll.toml spur --corner ss_125c_1v71
       --samples 3`` and ``spurnovcmon`` on 2026-12-21, extracted sampler
     - ss_125c_1v71 and its three mismatch samples, "Reference spur bench",
       section 4
   * - two-run loop runs
     - ``signoff sim signoff/sspll.toml loop --corner C`` on the working
       tree committed as f79050c (the commit added only a docstring), whose
       loop bench makes the specification's two runs, on 2026-12-21,
       repeated by the CI run of that commit
     - the same three corners, section 1.2
   * - logic run
     - logic bench on the same tree (reset test, Yosys synthesis, cocotb
       cases around the model)
     - no transistor corner, section 1.2
   * - ring fault run
     - ring bench at tt on a copy of the tree with
       ``tests/faults/ring_equal_bank_units.patch`` applied, also at −40 and
       125 °C
     - tt_27c_1v80
   * - ring runs
     - ring bench and bank gate bench on the ring's third cut, with five
       mismatch samples at tt, and direct ngspice operating points of its
       V-to-I
     - the three corners, ss at −40 °C and 1.71 V, ff at 125 °C and 1.89 V
       and 1.71 V, and the two crossings of passives against transistors,
       "Ring oscillator, third cut", sections 1 and 3
   * - detector runs
     - sampler, detector, pump and refd benches on the detector's third cut,
       between 18:40 and 19:50 UTC
     - the three corners, ss at −40 °C, ff at 125 °C and 1.71 V, and the two
       crossings, "Sub-sampling detector, third cut", section 3
   * - helper runs
     - leakage, pfd, deadzone, bankdrv, vcmon and settle benches, with the
       ring netlist of their time, before the ring's third cut
     - the three corners, ff at 125 °C and 1.89 V and 1.71 V, ss at −40 °C
       and the two crossings (vcmon at the three corners only), "Helper
       loop, bank drivers and control-voltage side", section 3
   * - divider runs
     - divider, divfast and divcount benches, with the ring of their time
     - the three corners, ss at −40 °C and ff at 125 °C and 1.71 V, and
       divcount also at tt at −40 °C and at 125 °C and 1.71 V, "Feedback
       divider", section 5

Rows that rest on a test name it. The CI run of commit d36d434 passed all
363 pytest tests and that of commit f79050c all 393.

1.2 Loop and logic results
--------------------------

The model runs gave the figures below. Each corner's bandwidth and margin
are taken at six states, the band and trim that each cold start chose at
N = 18, 20 and 22 with VCTRL at 0.3·VDD and at 0.7·VDD, and ``signoff``
judged every printed value against its row. Every row (loop_bandwidth,
phase_margin, jitter, jitter_stretch, snr_penalty, cold_lock) was met on the
schematic at every corner run.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt_27c_1v80
     - ss_125c_1v71
     - ff_n40c_1v89
   * - Bands at N = 18, 20, 22
     - 8, 7, 5
     - 3, 2, 1
     - 15, 13, 12
   * - Trim units at N = 18, 20, 22
     - 19, 20, 19
     - 24, 24, 25
     - 18, 18, 18
   * - ``cold_lock_us``
     - 11.6 to 12.0
     - 11.8 to 12.8
     - 11.5 to 11.6
   * - ``bandwidth_mhz``, six states
     - 2.88 to 3.19
     - 3.44 to 3.93
     - 2.66 to 2.87
   * - ``phase_margin_deg``, six states
     - 59.0 to 59.6
     - 55.7 to 57.5
     - 58.9
   * - ``crossover_mhz``, six states
     - 1.67 to 1.80
     - 1.83 to 2.03
     - 1.62 to 1.73
   * - Zone edges, up and down, ps
     - 158, 157
     - 137, 142
     - 115, 158
   * - Zone edges over T_vco/6
     - 0.964, 0.959
     - 0.844, 0.873
     - 0.698, 0.961
   * - State of the jitter estimate
     - N = 22, band 5, 0.7·VDD
     - N = 22, band 1, 0.7·VDD
     - N = 18, band 15, 0.7·VDD
   * - Ring thermal, ps
     - 0.959
     - 1.43
     - 0.670
   * - Ring flicker, ps
     - 0.671
     - 0.574
     - 0.607
   * - Bias path, ps
     - 2.83
     - 2.59
     - 2.74
   * - Pump, ps
     - 0.432
     - 0.497
     - 0.421
   * - Filter resistor, ps
     - 0.734
     - 0.709
     - 0.609
   * - Reference, ps
     - 0.194
     - 0.202
     - 0.194
   * - ``jitter_ps``
     - 3.19
     - 3.14
     - 2.98
   * - ``snr_penalty_db``
     - 0.106
     - 0.103
     - 0.0926
   * - ``model_cpu_s``
     - 370
     - 338
     - 429

The loop runs started the whole transistor loop at N = 20 from the band
and trim of the cold start at N = 20, with the divider held in reset until
the first REFD. Three attempts are recorded in "Loop model and bench",
sections 3.5 and 3.6: VCTRL preset from the model's fit, VCTRL corrected
on a set-up run, and the bank's off units' plates preset as well. The last
gave 100.2, 252 and 182 ppm and 15.2, 43.6 and 28.1 ps of wander at tt, ss
and ff with no helper pulse, because the run, sized by the model's
settling, ended before the transistors settled; a 40-cycle run at tt locked
(26.1 ppm, 4.67 ps) but took 3023 CPU-s, past the 30 minutes a corner
where the specification's two runs serve.

The two-run loop runs make those two runs (section 3.7 of that note): a
settling run with a behavioural oscillator, replicas and divider fitted at
the corner and every other block as transistors, which gives the lock
figures and the comparison, and ten cycles of the whole transistor loop
started near lock, which must count 20 in every DIV period and correct
with the right sign. They gave the figures below; each names its run.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (run)
     - tt_27c_1v80
     - ss_125c_1v71
     - ff_n40c_1v89
   * - Start band and trim units
     - band 7, 20 units
     - band 2, 24 units
     - band 13, 18 units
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
   * - ``fll_pulses`` (settling; ten cycles)
     - 0; 0
     - 0; 0
     - 0; 0
   * - ``step_error_pct`` (settling against the model)
     - 17.0
     - 31.4
     - 58.8
   * - Division counts, last nine DIV periods (ten cycles)
     - all 20
     - all 20
     - all 20
   * - Correction slope, µV of VCTRL step a ps of later edge (ten cycles)
     - +12.0
     - +5.8
     - +8.5
   * - ``refd_div_skew_ps`` (ten cycles)
     - −20.5
     - −34.6
     - −42.2
   * - ``power_mw`` (ten cycles)
     - 7.26
     - 5.73
     - 9.43
   * - ``loop_cpu_s``
     - 1815
     - 1640
     - 1875

The lock rows and ``fll_silent`` are met at every corner, and the
comparison at tt. At ss and ff the settling run's error falls by 10 to
13 ps a cycle from 139 and 148 ps, while the model's falls by 20 to 38 ps a
cycle at ss and by 93 ps in one cycle at ff, so the model's detector curve still gives too much charge at large errors there,
and ``model_agreement`` stays on the pending list. The ten transistor cycles
hold the edge 34 to 48 ps later against the sampling instant than the
settling run, for a reason not found (``settle_lock_point`` on the pending
list), and run 43 to 116 ppm off over their ten cycles from one set-up's
correction, so they check count and sign and give no lock figure.
These runs simulated the kit's standard cells from their schematic
netlists. With the cells extracted from the kit's layouts (loop bench
design runs of 2026-12-23) the lock rows and ``fll_silent`` are met again at
every corner, with the lock point's skew 99 to 137 ps inside the dead
zone's nearer edge ("Loop model and bench", section 3.15).

The logic run printed ``failures = 0``, ``unknown_outputs = 0``,
1788 cells with 241 flip-flops and no latch, and ``logic_cpu_s = 38.3``. Its
nine cold starts on the typical, slow and fast plants locked in 10.7 to
13.2 µs with a trim residual of −3.37% to +5.53% against the rule on exact
counts. The cases that the review rows cite are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Figure
   * - ``calibration_repeat``
     - two calibrations, the second one band faster, lock at 18.8 µs,
       trim residual +0.27%
   * - ``cal_fail_unreachable``
     - ``cal_fail`` at cycle 2484 (49.7 µs) after two band searches
   * - ``cal_fail_repeated_handover``
     - ``cal_fail`` at cycle 2484 (49.7 µs) with 21 handovers
   * - ``loss_of_lock``
     - ``lock_lost`` 7 cycles after a 2% frequency step, lock again after
       2.62 µs
   * - ``drift_band_move``
     - one band slower in slow mode 884 cycles after the drift began, no
       dead-zone pulse during the move, phase error at most 79.4 ps, trim
       one step up at the move
   * - ``short_pulses``
     - three 30 ps pulses within 64 cycles leave the pump on, and the fourth
       drops it and sets ``lock_lost``

2. First review, of the plan
============================

The findings of the review of the plan are listed below, with the figures
of the second cut. DR8 is unchanged since the first cut and keeps the first
cut's figure.

.. list-table::
   :header-rows: 1
   :widths: 6 20 8 24 28 14

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Run and figure
     - Status
   * - DR1
     - Dead zone, lock point and capture range were inconsistent, so the
       FLL fired in lock.
     - serious
     - The zone's half-width is one replica ring stage on the ring's own
       bias and bank, driven by the PFD flip-flop's UP or DN output, squared
       and ANDed with UP_ONLY or DN_ONLY delayed by two ``buf_1``, a count
       set on the kit cells as drawn (D4). The
       logic drops the SSPD pump after four dead-zone pulses within
       64 cycles.
     - With the kit cells extracted and the latched outputs, the deadzone
       bench puts the zone edges at 0.93 (ff) to 1.20 (ss, −40 °C) of
       T_vco/6 on a 10 ps grid, 0.99 to 1.15 at ff, 125 °C, 1.89 V and the
       passives against transistors ("Helper loop, bank drivers and
       control-voltage side", section 3.4).
       The model, gain and loop benches print the lock point's margin
       inside the zone (rows ``zone_margin``, ``zone_margin_slow_cold``,
       ``zone_margin_fast_hot``) and the loop bench ``fll_pulses``
       ("Loop model and bench", section 3.15). In the logic run
       ``drift_band_move``, ``loss_of_lock`` and ``short_pulses`` pass.
     - Open. The down edge at ss, −40 °C sits at the +20% of SSPLL
       architecture, section 5, within the sweep's grid. The outer edge is
       not printed.
   * - DR2
     - The lock point offset was unbounded.
     - serious
     - REFD is taken from XAR, a lightly loaded copy of the aperture gate
       XA1, through copies of the divider's INV1, INV2, clock gates,
       retiming flop and release flop's clock gates (pulser). VREF is a
       self-biased copy of INV1 (refbuf).
     - With the kit cells extracted, the fits put the lock point's REFD to
       DIV skew at −16 to +31 ps over the corners and crossings, and the
       loop bench reads it in each of the ten transistor cycles ("Loop
       model and bench", section 3.15).
     - Met in the fits, within ±50 ps of the zone's centre at the corners
       and both crossings. At ff, −40 °C, 1.89 V with high res and cap the
       refd bench's skew deck found no operating point within its
       30 minutes, and the passives against transistors were not rerun
       with the extracted cells.
   * - DR3
     - The FLL current was sized at the wrong point.
     - serious
     - dzpump has 5 output units of 10 µA from IB_FLL, sized by the charge
       of the smallest whole helper pulse (D5). The rule of SSPLL
       architecture, section 5, with the SSPD pump's largest average
       current taken as 1 µA, needs 339 µA.
     - The pfd bench (2026-12-24) gives I_FLL of 47 µA (tt), 48 µA (ss),
       49 µA (ff), 32 µA (ss, −40 °C), 68 µA (ff, 125 °C, 1.71 V) and 34 to
       72 µA at ff, 125 °C, 1.89 V and the passives against transistors, a
       rule ratio of 0.09 to 0.21. The pump bench of the detector runs
       gives a largest average SSPD pump current of 0.49 to 0.60 µA at
       63 units.
     - Open. The rule is not met, because a current that meets it throws
       the edge across the zone at each pulse (D5). Four pulses within 64
       cycles still drop the SSPD pump. The model case at N = 22 is not
       built.
   * - DR4
     - The band search could end one band off and then hang.
     - serious
     - Gated divide-by-8 tap in the divider. The logic makes five 32-cycle
       counts from code 8, keeps the nearer bracketing code by count,
       checks the target between the two 96-cycle calibration counts with
       one band step and one repeat at most, tracks bands from the FLL step
       on, and sets ``cal_fail`` after two failed attempts.
     - In the divider runs the counting bench finds every DIV8 ratio exact
       at band 15 and band 0 at every point. In the logic run the nine cold
       starts pass, and so does ``calibration_repeat``, whose plant puts the
       target 4 MHz outside the nearest band's window (section 1.2). The
       model runs print ``cold_lock_us`` (section 1.2).
     - Partly met. The model fixes the DIV8 phase at the start of a count,
       so the sweep of 20 counter phases was not run.
   * - DR5
     - The loop gain spread broke the bandwidth and margin rows.
     - serious
     - Pair tail from a PMOS constant-gm core on the filter's resistor type
       (R3). The pump has 63 equal output units, and the logic takes the
       trim from a table of 29 steps of 2^(1/12) by
       units = TRIM_GAIN·N/(C_hi − C_lo), with 96-cycle counts of the
       divide-by-8 tap.
     - The model runs give bandwidth and margin at six states a corner
       (section 1.2). ``tests/test_logic.py`` checks the rule at spans one
       apart across a table step, and the RTL against the rule for N = 16
       to 31.
     - Partly met. Every state meets its rows in the model, which the loop
       runs do not confirm (section 1.2). The model has not been run at the
       two crossings of passives against transistors or over counter start
       phases. G_m spreads beyond its budget (R3).
   * - DR6
     - Equal bank units gave unequal band steps.
     - serious
     - Bank units of 3.2 fF growing by 7.5% a unit.
     - The ring runs give a smallest adjacent overlap of 11.6% (tt), 7.48%
       (ss) and 13.6% (ff), 5.40% to 17.9% at the extremes and crossings,
       and 11.5% or more in the five mismatch samples at tt. With equal
       units the ring fault run gives 2.51% at tt, so ``band_overlap`` is
       missed as it must be.
     - Met.
   * - DR7
     - The temperature ramp row would have passed without testing anything.
     - serious
     - Ramp bench at three temperatures, not built.
     - None.
     - Open. The ramp bench is not built.
   * - DR8
     - Two inputs had no source.
     - moderate
     - VREF from refbuf and IB_BANK from bias, unchanged. The top holds
       only the 13 leaf blocks.
     - ``tests/test_netlist.py`` parses the top and every leaf and fails on
       any source or ideal element. It passed in the CI run.
     - Met.
   * - DR9
     - The window comparators kicked VCTRL and the spur bench left them
       out.
     - moderate
     - One RC isolation per comparator in vcmon, unchanged from the first
       cut.
     - The vcmon bench of the helper runs gives a kick swing of 0.249 fC
       (tt), 0.185 fC (ss) and 0.355 fC (ff). The spur runs at
       ss_125c_1v71 on the extracted sampler give −54.78 dBc with vcmon and
       −54.72 dBc without (``make spur-novcmon``), with the VCTRL tone at
       0.116 and 0.070 mV, both near the record's floor ("Reference spur
       bench", section 4.1).
     - Met. The comparators' kick is not seen above the floor of the spur
       record.
   * - DR10
     - Preset settling was too slow for the search.
     - serious
     - The preset ladder rests at 0 V while idle, its PMOS switches are
       0.15 µm long and four times wider at the high tap, and each preset
       NMOS is a clamped series pair. The presets drive VCTRL and VC1.
     - In the settle bench of the helper runs the preset from 0.3 to
       0.7·VDD settles to 1 mV in 37.4 ns (tt), 47.6 ns (ss) and 27.6 ns
       (ff). Every preset settles within 51.6 ns at every point but ss,
       −40 °C, 1.71 V, where the same preset takes 90.1 ns and the mid-rail
       preset 107 ns.
     - Open at ss, −40 °C, 1.71 V, where both presets take longer than the
       four reference cycles (80 ns) of a search step.
   * - DR11
     - The divider must count the fastest band.
     - serious
     - TSPC cells with the reordered AOI latch of R13.
     - In the divider runs the divider bench divides exactly up to
       3.12 GHz (tt), 2.3 GHz (ss) and 4.21 GHz (ff), 2.3 GHz at ss,
       −40 °C, and 3.2 GHz at ff, 125 °C, 1.71 V. That is 48% to 94% above
       band 0 of the counting bench at the same point.
     - Met for the divider and its tap. The logic counter's 250 MHz is a
       constraint of the flow, which is not built.
   * - DR12
     - The comparison window was longer than the run.
     - serious
     - ``sspll.measure`` refuses a record shorter than its window, and the
       comparison runs from the first reference edge to the start of the
       last 10 cycles.
     - The loop runs print ``step_error_pct`` (section 1.2).
       ``tests/test_measure.py`` fails on short records and passed in the
       CI run.
     - Met. The loop runs' records hold the compared cycles, and the
       comparison itself misses its row (section 1.2).
   * - DR13
     - The jitter library's known answers were misread in the plan.
     - moderate
     - ``sspll/jitter.py`` holds the relations of "Jitter-Power Trade-Offs
       in PLLs" (B. Razavi). Its tests hold both pairs of known answers to
       1%, each with its own condition. They are 3.17 fs and 9.06 fs with
       the input at the clock rate, and 3.23 fs and 9.22 fs at half the
       clock rate.
     - The tests are ``tests/test_jitter.py``. The model runs print
       ``snr_penalty_db`` from the library (section 1.2).
     - Met. The tests passed in the CI run.
   * - DR14
     - CI's CPU time exceeded the aim.
     - moderate
     - Ring sweeps in one ngspice process, every command bench prints its
       CPU seconds, and each bench has a CPU budget (R11).
     - See R11.
     - Open, as R11.

3. Second review
================

The cases of the second review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 24 14

   * - Case
     - Failing case
     - Severity
     - Fix or rule
     - Run and figure
     - Status
   * - R2.1
     - A linear gate ramp is not a linear frequency ramp, so a slow band
       move can break lock.
     - serious
     - Rule of SSPLL architecture, section 2. The slow-mode gate slew is
       set from the ring's peak df/dV_gate through bankdrv at −40, 42 and
       125 °C, and the hold-off ends only after the gate has settled.
     - The bank gate bench of the ring runs, at tt only, gives a peak
       df/dV_gate of 7.96 times the mean over the gate's swing
       (288 MHz/V). The slow slew that bankdrv prints is in R8.
     - Open. The ramp bench is not built, and the slow slew is not yet set
       from the peak df/dV_gate.
   * - R2.2
     - The gain trim was frozen after start-up and the bandwidth judged
       only then.
     - serious
     - The model bench prints bandwidth and margin at every state it can
       reach with the trim held, and each value is judged.
     - The model runs judge six states a corner, at N = 18, 20 and 22 and
       both window ends (section 1.2).
     - Met in the model at the three corners for the states of a cold
       start. At the slow, cold crossing (ss, −40 °C, 1.71 V) the model's
       bandwidth is 1.29 to 1.42 MHz, because the detector's slope there is
       0.56 of tt's and the trim sees only K_vco. The states of a 165 °C
       ramp wait for the ramp bench (DR7).
   * - R2.3
     - Lock rows pass with a schematic sampler.
     - serious
     - The sampler is drawn by ``layout/sampler.tcl`` from the kit's
       generators and has its own configuration of kind analog
       (``signoff/sampler.toml``, DRC, LVS and ``sampler_tau``). Its
       ``layout`` key in ``signoff/sspll.toml`` makes every bench simulate
       the netlist that signoff extracts, and the estimated wire loads are
       gone from its schematic.
     - The loop runs on the extracted sampler (section 1.1) meet every lock
       row at the three corners ("Sampler layout, first cut", section 7), and the CI
       run of commit 83c0cd9 repeats them.
     - Met.
   * - R2.4
     - An out-of-reach target never set ``cal_fail``.
     - serious
     - Each attempt is timed for 1024 cycles from the end of its band
       search, a repeated handover does not restart the timer, and after
       one repeat of the whole sequence ``cal_fail`` is set.
     - In the logic run ``cal_fail_unreachable`` and
       ``cal_fail_repeated_handover`` pass (section 1.2), within the
       2,900 cycles of SSPLL architecture, section 2. The planted fault
       ``tests/faults/logic_handover_restarts_attempt.patch`` makes the
       bench print ``failures = 2`` in a run at TRIM_GAIN = 52
       ("sspll_ctrl control logic", section 7.5).
     - Met.

4. Review of the first cut
==========================

The findings of the review of the first cut are listed below. Each fix was a
requirement on the second cut.

.. list-table::
   :header-rows: 1
   :widths: 6 20 8 24 28 14

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Run and figure
     - Status
   * - R1
     - At ss, −40 °C, 1.71 V the fastest band reached only 0.912 GHz,
       because most of the starve current fell with V_SG when cold.
     - serious
     - A high_po resistor beside each starve device carries the fixed
       current, the V-to-I is a native follower into the summing node of a
       flipped voltage follower, and the bank is re-centred (DR6). Every ring
       resistor is high_po, because ngspice's xhigh_po model gives its body
       no noise and ignores the temperature coefficients of its card. Both
       extremes are rows of the project's configuration, and the ring bench
       lengthens its windows for a slow ring.
     - The ring runs give 0.308 to 1.17 GHz at ss, −40 °C, 1.71 V, and
       0.827 to 2.33 GHz at ff, 125 °C, 1.89 V.
     - Partly met. The range holds at both extremes. The fixed current
       follows the high_po resistor, whose body resistance rises by about
       9% from −40 to 125 °C, and is not the low-TC source of SSPLL
       architecture, section 3.
   * - R2
     - The V-to-I carried 0.35 µA at 0.3·VDD, so the loop gain at the
       bottom of the window was a fraction of the calibrated one.
     - serious
     - The native follower stays in strong inversion over the window. The
       ring bench prints the local K_vco at 0.3, 0.5 and 0.7·VDD as
       ``kvco_spread_pct``, a row of at most 10%, and the model judges both
       window ends with the trim held.
     - In the ring runs the V-to-I carries 44.2 to 77.4 µA at 0.3·VDD with
       V_GS − Vth of 0.34 to 0.61 V, and ``kvco_spread_pct`` is 1.41% to
       4.52% at every point. The model runs are in section 1.2.
     - Met.
   * - R3
     - The pump's tail sat in triode, so G_m followed VREF and the LVT
       threshold at 2 to 3 times the budget.
     - serious
     - The tail comes from a PMOS LVT constant-gm core whose unit copies a
       pair device, with the pair's wells on TAIL. G_m is measured by the
       pump bench. The filter keeps its plan values, and the trim constant
       and the model's nominal 26 units were set after the detector's third
       cut.
     - In the pump bench of the detector runs the tail keeps 155 to 218 mV
       of margin at the corners and 104 mV or more at the crossings. G_m at
       26 units is 13.6 µA/V (ss) to 21.8 µA/V (ff), ±23% about 17.7 µA/V,
       with G_m·R of 0.303 to 0.351.
     - Partly met. The tail keeps 100 mV to spare. G_m spreads ±23% against
       ±15% and G_m·R ±7% against ±5% (SSPLL architecture, section 4). The
       loss lies between the pair and the delivered charge and has not been
       found. The model's rows are met with this spread.
   * - R4
     - About 39 fF was switched onto RING each reference cycle, which
       kicked the ring and lagged it by 60 to 72 ps.
     - serious
     - RING drives only the gate of a native follower (10/0.5 at 200 µA),
       sampled by a 4/0.15 LVT switch onto a hold of the pair gate and
       wiring. VREF passes a matched follower, switch and hold.
     - The detector runs give a load on RING of 4.8 to 4.9 fF, a hold of
       10.3 to 11.2 fF, a ring charge of 0.85 to 1.75 fC and ``tau_ps`` of
       22.9 to 38.3 over the corners and crossings.
       On the extracted sampler the sampler runs give ``tau_ps`` of 28.96
       (tt), 38.05 (ss) and 25.03 (ff) with a hold of 9.3 to 10.0 fF
       ("Sampler layout, first cut", section 4), and the spur run at ss_125c_1v71 a
       kick of 7.29 mrad (an edge 1.16 ps early), −58.71 dBc of the
       −54.78 dBc spur ("Reference spur bench", section 4.1).
     - Met. The hold, tracking, charge and kick meet 15 fF, 40 ps, 5 fC and
       20 mrad. REFD's residual lag is in DR2, and the kick is taken 35 ps
       from the lock offset (pending item ``kick_at_lock_offset``).
   * - R5
     - The ring drew about 1.6 mW, not the 5 mW that the jitter budget
       assumed, and the bias mirrors' flicker was left out.
     - serious
     - The ring draws 5.06 mW at tt (ring runs). The fixed current runs
       through resistors, so the bias carries only the control share, and
       the bias path is in the noise runs of the jitter estimate.
     - The model runs give 2.98 to 3.19 ps in all, of which the bias path
       is 2.59 to 2.83 ps (section 1.2).
     - Partly met. The total meets 9 ps and the 7 ps stretch. The bias path
       exceeds the 1.5 ps that SSPLL architecture, section 7, gives the
       filter resistor and bias together. The ring's thermal and flicker
       terms are good to about a factor of 2 ("Jitter estimate",
       section 3).
   * - R6
     - The lock figures could not tell a sub-sampling lock from a
       helper-loop limit cycle, nor see a dropped ``.ic``.
     - serious
     - The loop bench prints the dead-zone pulses of the last 10 cycles
       (row ``fll_silent``), the counted division ratios, the first
       sampling error and VCTRL's start value, and stops when VCTRL starts
       more than 5 mV from its preset.
     - The loop runs and two-run loop runs are in section 1.2.
       ``tests/test_loop.py``, ``tests/test_measure.py`` and
       ``tests/test_settle_measure.py`` hold the readers' tests, which
       passed in the CI run of commit f79050c.
     - Met. The settling run and the ten transistor cycles each print
       their helper pulses, 0 at every corner, and the ten cycles print
       the division counts and the correction's slope (section 1.2).
   * - R7
     - Without a divider reset a handover started from an arbitrary DIV
       phase, and the one such run never locked.
     - serious
     - RSTB holds the chain in its end-of-cycle state, and its release is
       retimed by REFD and then by CK. The retiming flop takes EARLY. The
       logic raises ``div_rstb`` one cycle before ``fll_en``.
     - In the divider runs the first DIV edge comes 33 to 55 ps ahead of
       the next REFD at N = 18 to 22 at every point, with RUN 209 ps or more
       ahead of its CK edge, and ``release_cycles`` is −0.35 to 0.21 from an
       arbitrary REFD phase. In the logic run every cold start checks that
       the helper starts a cycle after the release. The loop runs start
       from the release (section 1.2). ``tests/test_model.py`` holds the
       model case, which passed in the CI run.
     - Met. The divider's release and count hold in the ten transistor
       cycles of the two-run loop runs, all 20 at every corner, and the
       settling run's behavioural divider counts from the first REFD in
       the same way (section 1.2).
   * - R8
     - PMOS leakage at 125 °C matched the 12.5 nA slow legs, so slow mode
       slewed wrongly and off units could creep on.
     - moderate
     - Gates at rest are held by the fast devices, level detectors on NMOS
       thresholds hand over to them, the slow legs act only while a unit
       moves, and every PMOS that is off during a slew is 0.5 µm long.
     - The bankdrv bench of the helper runs gives a rest error of at most
       0.009 mV and a neighbour excursion of at most 0.003 mV at every
       point, and a slow slew of 9.7 mV/µs (ss, −40 °C) to 32.8 mV/µs (ss,
       125 °C, low res and cap).
     - Met for the gates at rest. The slew is not yet set by the rule of
       R2.1, and the bank gate bench has not been run at 125 °C.
   * - R9
     - Idle preset switches and the helper pump could leak enough onto
       VCTRL when hot to offset the lock or lose it.
     - moderate
     - The dzpump up switch is 0.35 µm long, the preset ladder rests at
       0 V, and each preset NMOS is a clamped series pair.
     - The leakage bench of the helper runs gives a net leakage of at most
       1.60 nA (ss, 125 °C, 0.3·VDD) at every point, and the detector runs
       give 0.005 nA or less from the SSPD pump.
     - Met (30 nA at 125 °C).
   * - R10
     - Block benches used ideal bias currents, plain capacitors and ideal
       gate sources as loads and drivers.
     - moderate
     - The pfd and deadzone benches run bias, dzpump, the filter and the
       ring's own replica stages, bankdrv drives the ring's own bank gates,
       and the ring bench carries the sampler, refbuf, clkbuf into 100 fF
       and copies of the divider's INV1 and INV2.
     - No figure, since the fix lies in the benches themselves ("Ring
       oscillator, third cut", section 2, and "Helper loop, bank drivers
       and control-voltage side", section 2).
     - Partly met. The ring and bank gate benches still drive the bank
       gates as PWL levels.
   * - R11
     - The loop bench took 48 to 57 minutes a corner and CI 73 minutes on
       8 cores.
     - moderate
     - The budgets of SSPLL architecture, section 10, with 200 CPU-minutes
       in all and 3, 6, 25 and 2 CPU-minutes for a ring, model, loop and
       logic run.
     - In the CI run of commit f79050c a ring run took 64 to 76 CPU-s, a
       model run 265 to 324 CPU-s, a loop run of the two runs 1660 to
       1937 CPU-s, the logic run 31.4 CPU-s and a counting run 150 to
       153 CPU-s. The whole of CI took 147.2 CPU-minutes and 46 minutes of
       wall time on 8 cores, with the spec checks at 2021 s and the three
       faults at 747 s of wall time. In the CI run of commit d36d434, with
       the whole transistor loop, a model run took 337 to 445 CPU-s on the
       same code and a loop run 1884 to 2092 CPU-s. A whole transistor run
       long enough to settle takes 3023 CPU-s at tt, so the loop bench makes
       the specification's two runs (section 1.2).
       In the CI run of commit 83c0cd9, with the extracted sampler and the
       spur bench, a ring run took 94 to 117 CPU-s, a model run 343 to
       445 CPU-s, a loop run 1917 to 2410 CPU-s, a spur run 147 CPU-s, a
       sampler run 17 to 19 CPU-s and the whole of CI 187.9 CPU-minutes
       and 58 minutes on 8 cores.
     - Open. The whole is within 200 CPU-minutes before the ramp and flow
       benches, which leaves them 12 CPU-minutes against the 26 that their
       budgets give. The loop runs exceed their 25 minutes at every corner
       and the model runs their 6 at tt and ff.
   * - R12
     - Documents claimed lock at a slow corner that was not run and quoted
       figures of an earlier commit.
     - moderate
     - Every figure names its run, here in section 1.1 and in the block
       notes.
     - None.
     - Met in this document, where every figure names its run and every
       case not run is stated. The README's results table must name the
       same runs.
   * - R13
     - At ff, 125 °C, 1.71 V the divider miscounted and the whole loop never
       locked.
     - serious
     - In both TSPC cell types the static P device sits next to the latch
       node XA and the M device next to VSS.
     - In the divider runs the divider bench counts every N at ff, 125 °C,
       1.71 V (DR11), and the counting bench gives ``count_errors = 0`` at
       both crossings, which are the rows ``divider_count_slow_cold`` and
       ``divider_count_fast_hot``.
     - Partly met. The divider counts. The whole loop at ff, 125 °C,
       1.71 V (design run of 2026-12-20, ``signoff sim ... loop --corner
       ff_n40c_1v89 --at temp=125 --at vdd=1.71``) counted 20 in every DIV
       period with no helper pulse, and met ``lock_freq`` (97.5 ppm) but not
       ``lock_wander`` (15.0 ps), for the reason of section 1.2
       ("Crossings of the second cut", section 5).

5. Review of revision 3
=======================

The findings of the review of revision 3 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 20 8 24 28 14

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Run and figure
     - Status
   * - P1
     - Trim residual, window-end slope, band moves and N together could take
       the bandwidth from 1.87 to 5.49 MHz.
     - serious
     - The trim table's steps of 2^(1/12) and 96-cycle counts hold the
       residual, ``kvco_spread_pct`` is a row, the trim target scales with
       N, and the logic steps the trim one table step with each band move.
     - In the logic run the trim residual stays within ±8% in every cold
       start, and the trim steps at the band move of ``drift_band_move``
       (section 1.2). The ring runs' ``kvco_spread_pct`` is in R2, and the
       model runs keep every state within its rows (section 1.2).
     - Met in the model at the three corners for the states of a cold
       start. At the slow, cold crossing (ss, −40 °C, 1.71 V) the model's
       bandwidth is 1.29 to 1.42 MHz, because the detector's slope there is
       0.56 of tt's and the trim sees only K_vco. The states of a 165 °C
       ramp wait for the ramp bench (DR7).
   * - P2
     - The failing states were printed but not judged, and the ramp's
       bandwidth had no row.
     - serious
     - The model bench prints ``bandwidth_mhz`` and ``phase_margin_deg`` at
       each state and the jitter at the lowest-bandwidth state, and
       ``signoff`` judges each printed value.
     - The model runs judge six values for each row at each corner
       (section 1.2).
     - Partly met. The ramp's bandwidth and margin rows wait for the ramp
       bench.
   * - P3
     - The planned benches summed to about 220 CPU-minutes with faults,
       over the budget.
     - serious
     - Planned in SSPLL architecture, section 10. The spur bench is the
       sampler and pump bench with the ring's measured gain, the ramp is to
       fit only the bands near lock, and the budget is measured with the
       four faults.
     - See R11.
     - Partly met. The spur bench is built (about 2.5 CPU-minutes a run,
       "Reference spur bench", section 5). The ramp bench is not built, so
       no CI run measures the whole planned total.
   * - P4
     - A second-cut sampler could change the detector gain after the filter
       and trim were derived.
     - serious
     - The native follower does not invert and has a gain of about 0.8, so
       the sampled slope follows the ring's own and the lock stays on the
       rising edge. The trim constant was derived from the model bench's fits
       at the three corners after the detector's third cut ("sspll_ctrl
       control logic", section 5), and the model fits the detector curve at
       each corner.
     - The detector runs give K_d at 26 units of 0.42 µA/rad (tt),
       0.34 µA/rad (ss) and 0.51 µA/rad (ff), and 0.24 µA/rad at ss,
       −40 °C. The model runs keep every state within its rows
       (section 1.2).
     - Met in the model at the three corners. The model has not been run
       at the crossings, where K_d is lowest at ss, −40 °C, and the loop
       runs do not confirm the model (section 1.2).
   * - P5
     - Three faults were planned where the specification asks for four.
     - serious
     - The project's configuration holds the logic fault, the ring-bench
       fault ``tests/faults/ring_equal_bank_units.patch`` and the model-row
       fault ``tests/faults/filter_segments_in_parallel.patch``, which
       wires two filter segments side by side so that ``loop_bandwidth``
       must fail.
     - The ring fault run is in DR6 and the logic fault in R2.4.
     - Met. The sampler's configuration holds the layout fault
       ``tests/faults/sampler_switch_off_column.patch``, which moves the
       hold-side switch's output onto a follower drain column, and LVS
       catches it ("Sampler layout, first cut", section 5). The CI run of commit
       83c0cd9 caught all four.

6. Review of the second cut
===========================

The findings of the review of the second cut ("Design review of the SSPLL
plan", section 5) are listed below. S1, S5, S7 and S9 are fixed in the
model's third form; the others wait for the pump's third cut, its offset
and gain calibration, and the band moves, and stand on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 20 8 26 26 14

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Run or test and figure
     - Status
   * - S1
     - The window comparators hung two 80 kΩ plus 2 pF branches on VCTRL,
       so the loop saw 12.9 kΩ at −24° where the model fitted the filter
       alone (18.3 kΩ at −19°).
     - serious
     - The comparators sense VC1 directly, with no branch on VCTRL, and the
       VCTRL preset gates are an eighth of their width. The model's filter
       is fitted to an AC run of the whole top at the lock VCTRL, and a fit
       that leaves over 3% unexplained stops the bench.
     - vcmon bench at the corners and crossings: the filter with an idle
       vcmon is within 0.56% and 0.61° of the filter alone from 1 to 4 MHz
       (before −29.7 to −32.0%); thresholds within 0.5 mV ("Helper loop",
       section 3.6). Model runs: the whole top is 0.9 to 1.7% below the
       filter alone at each crossover, from the pumps', ring's and
       presets' junctions (0.15 pF on VCTRL, 0.7 pF on VC1). Before, with
       the old vcmon, the same AC run read 12.75, 14.62 and 11.16 kΩ at
       2 MHz at tt, ss and ff, 28 to 32% below the filter alone. Tests:
       ``tests/test_fits_filter.py`` (a known network, a loading branch
       that the fit refuses, garbled tables).
     - Fixed.
   * - S2
     - The trim sees K_vco only, and the detector's gain falls to 0.43 of
       tt's at ss, −40 °C, 1.71 V, so the bandwidth leaves its row there.
     - serious
     - Not yet built: the detector's gain measured on chip and tracked in
       lock.
     - Gain bench at ss, −40 °C, 1.71 V: 1.31 to 1.43 MHz (row
       ``bandwidth_slow_cold``); at ff, 125 °C, 1.71 V 2.47 to 2.73 MHz,
       met.
     - Open (pending).
   * - S3
     - Under mismatch the detector has no lock point.
     - serious
     - Not yet built: ``mult=`` on every group, the pump's third cut and
       its offset calibration.
     - Spur bench mismatch samples (CI run of commit 83c0cd9).
     - Open (pending).
   * - S4
     - A band move loses lock.
     - serious
     - Not yet built: the slow-mode slew from the peak df/dV_gate, a
       defined plate level, the hold-off and the trim step after the move.
     - Model case of the second review.
     - Open (pending).
   * - S5
     - The comparison scored 11% for a perfect model and passed a detector
       slope off by ×1.6 or ×0.6; the loop gain used a hold's lag.
     - serious
     - The model starts from the settling run's absolute state (edge
       offset, VCTRL and VC1 at the first sampling instant, the pump's
       first pulse from idle) and again at a 25 ps reference step once
       settled; the largest difference of the edge's cycle-by-cycle
       increments is judged as a share of the run's largest increment, with
       no normalisation. Bandwidth and margin come from the sampled loop.
     - ``tests/test_loop.py``: the model's own trajectory scores 0.0 and
       0.6%; with the detector's slope ×1.3 it scores 27.0 and 14.1%, with
       ×0.7 28.3 and 14.4% (the row fails on the pull-in), on the fitted tt
       parameters. ``tests/test_loopgain.py``: first-order sampled loop
       against its closed form, and the hold's lag 13% high on the plan's
       loop. Loop runs: the settling run against the model scores 19.7 and 40.1% at tt, 34.4 and
       114.0% at ss and 21.3 and 69.3% at ff (pull-in and step, CI run of
       commit 28a7468, "Loop model and bench", section 2).
     - Fixed as a comparison. The row is missed at every corner and stands on
       the pending list: near lock the settling run's detector has 0.5 to
       0.7 of the bench curve's slope.
   * - S6
     - The logic can loop forever after a lock, and its helper can start
       the wrong way.
     - serious
     - Not yet built.
     - Logic bench.
     - Open (pending).
   * - S7
     - Model constants were the plan's: a 10 ns preset, a 160 ns monitor
       lag, nominal delays, one plate level for every corner, 20 ps steps
       across the aperture.
     - moderate
     - Each is measured at the corner: preset levels and time constant
       (settle deck), window thresholds and decision delay (monitor deck),
       sampling, pulse and REFD delays (detector run), divider delay
       (divider deck); the plates' level from two set-up runs of the loop
       bench at two levels, where their drift would stop; the settling
       run's step held to 5 ps from 300 ps before to 60 ps after each
       sampling instant by breakpoints.
     - Model runs (section 2 of "Loop model and bench"): preset time
       constant 3.6 to 7.0 ns, thresholds within 1 mV of 0.3 and 0.7 VDD,
       REFD to DIV −39 to −80 ps. Tests: ``tests/test_fits_presets.py``,
       ``test_fits_monitor.py``, ``test_fits_divider.py``,
       ``test_detector.py`` (timing, first pulse).
     - Fixed. The plates' level from 16 ns of drift is a first-order
       estimate (pending item ``bank_plate_drift``).
   * - S8
     - The window comparators' offset is about 70 mV at 3σ.
     - moderate
     - Not yet built.
     - None.
     - Open (pending).
   * - S9
     - The ISF's kicks came 2.05 periods apart from 3 ns in, while the bias
       lines settled, and read 1.5 times low.
     - moderate
     - 20 kicks three periods apart from six periods in, each read against
       the same transient without the kick.
     - ``make isf-check`` (design run of 2026-12-21): seeded white noise on
       RING at tt, band 7, spreads the edge at 0.893 of the ISF's
       prediction (within 30%). Noise bench at tt: the ring's ISF 290 s/C
       rms against 247 before ("Jitter estimate", section 3).
     - Fixed.

7. Review of revision 4
=======================

The findings of the review of revision 4 ("Design review of the SSPLL
plan", section 6) are listed below. Q1 to Q4 are requirements on the
calibration that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 20 8 26 26 14

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Run or test and figure
     - Status
   * - Q1
     - A gain count against the calibration capacitor trades G_m·R for R·C.
     - serious
     - Not yet built (the reference charge from a voltage across a resistor
       of the filter's type).
     - None.
     - Open.
   * - Q2
     - The offset is nulled on one set of pump units and used on another.
     - serious
     - Not yet built.
     - None.
     - Open.
   * - Q3
     - The sampled slope is not measured and drifts after calibration.
     - serious
     - Not yet built (the replica detector).
     - None.
     - Open.
   * - Q4
     - The calibration's time was missing from the start-up budget.
     - serious
     - Not yet built.
     - None.
     - Open.
   * - Q5
     - CI's CPU budget did not add up: about 250 to 274 CPU-minutes of the
       finished design against 200.
     - serious
     - A gain bench (fits and cold starts, no jitter estimate) carries the
       crossings' bandwidth and margin rows and the filter fault, which
       reruns it at tt alone instead of the model bench at three corners;
       ``.ci/run`` prints CI's CPU total; "CPU of CI" keeps the measured
       table.
     - CI run of commit e3f0f9a: ``CI CPU: 147.3 CPU-minutes`` in 56
       minutes on 8 cores, the benches 143.2 of them; the loop bench 1072
       to 1235 CPU-s and the model bench 266 to 338 CPU-s a corner ("CPU
       of CI").
     - Met for CI's total and for the model and loop benches' minutes.

8. Findings of this design
==========================

The project's own findings are listed below.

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
     - Filter port VC1 added, and vcmon drives both nodes.
     - Fixed. The settling is in DR10.
   * - D2
     - The first cut's hold node tracked the ring through the switch, so
       the loop locked with the ring edge 73 to 84 ps before the sampling
       instant, and REFD did not replicate that lag.
     - moderate
     - REFD starts at XAR, a lightly loaded copy of XA1, which rises about
       the sampler's lag ahead of SMP's fall (DR2).
     - Fixed. The residual skew is in DR2.
   * - D3
     - In the spur bench's three mismatch samples at ss_125c_1v71 the
       detector's charge keeps one sign over the whole ring period, with
       offsets of about +6, −36 and +11 fC a cycle, over half the
       detector's range, and DUMP 38, −710 and 121 mV off VCTRL. A loop
       built from such a sample has no lock point of the sampling detector
       and rests on the helper's dead-zone edge.
     - serious
     - None yet. DUMP follows the difference of the pump's up and down
       output units, which points to their matching or to the DUMP
       follower's range.
     - Open (pending items ``pump_mismatch_offset`` and
       ``ref_spur_mismatch``; "Reference spur bench", section 4.2).
   * - D4
     - As drawn, the kit cells halved the zone, put the lock point on its
       edge and delayed the divider's release a cycle at ss.
     - serious
     - Extracted cells in every bench, two ``buf_1``, REFD from a copy of
       XA1, TSPC release.
     - Fixed.
   * - D5
     - Released outside its zone, the helper threw the edge across it at
       every pulse; at its edge, runts were counted but carried no charge.
     - serious
     - Latched dead-zone outputs, whole pulses only; five pump units.
     - Partly fixed: hands over at seven of eight starts run (pending
       ``fll_handover``).
