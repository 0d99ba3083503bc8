============================
Crossings of the second cut
============================

1. Corners and crossings
========================

The PLL is signed off at the specification's three corners, tt_27c_1v80,
ss_125c_1v71 and ff_n40c_1v89. Each corner moves the transistors, the
passives, the supply and the temperature together, with high resistors and
capacitors at ss and low ones at ff. The ring's fixed current is set by
high_po resistors, and its speed at a fixed current rises with temperature,
so its extremes lie where a transistor corner meets the other temperature
or passives of the opposite extreme. Each block's benches were therefore
run at the crossings, outside CI. What failed was mended, and each case is
either a row of ``signoff/sspll.toml`` (section 4) or listed in section 6.

The crossings are the following, each with the corner and the ``--at``
arguments of ``signoff sim`` that select it:

- slow and cold, ss at −40 °C and 1.71 V with high R and C,
  ``ss_125c_1v71 --at temp=-40``
- fast and hot at low supply, ff at 125 °C and 1.71 V with low R and C,
  ``ff_n40c_1v89 --at temp=125 --at vdd=1.71``
- fast and hot at high supply, ff at 125 °C and 1.89 V with low R and C,
  ``ff_n40c_1v89 --at temp=125``
- passives against transistors, ff at −40 °C and 1.89 V with high R and C
  (``ff_n40c_1v89_rchigh``), ss at 125 °C and 1.71 V with low R and C
  (``ss_125c_1v71_rclow`` or ``ss_125c_1v71_rlo``), and ff at 125 °C and
  1.71 V with high R and C (``ff_125c_1v71_rhi``), corners of the blocks'
  own configurations

Every block run below is ``signoff sim`` with ``--samples 0`` on schematics
with estimated wire loads, made on 2026-12-20. Each run is named by its
folder, under ``build/ring3`` for the ring, ``build/detector2`` for the
detector, ``build/divider2`` for the divider and ``build/helper`` for the
helper loop, unless another folder is named.

2. Block runs
=============

2.1 Ring
--------

The ring bench on the third cut's ring ("Ring oscillator, third cut",
section 3) gave the figures below. Every figure meets the limits of the
rows freq_low, freq_high, band_overlap and kvco_spread.

.. list-table::
   :header-rows: 1
   :widths: 32 14 12 12 14 16

   * - Crossing
     - Run
     - low_ghz
     - high_ghz
     - overlap_pct
     - kvco_spread_pct
   * - ss, −40 °C, 1.71 V
     - ``f_ssc``
     - 0.308
     - 1.170
     - 17.88
     - 2.43
   * - ff, 125 °C, 1.71 V
     - ``f_ffh171``
     - 0.758
     - 2.102
     - 5.65
     - 2.13
   * - ff, 125 °C, 1.89 V
     - ``f_ffh``
     - 0.827
     - 2.333
     - 5.81
     - 1.41
   * - ff, −40 °C, 1.89 V, R and C high
     - ``f_ffrc``
     - 0.471
     - 1.921
     - 15.92
     - 1.83
   * - ss, 125 °C, 1.71 V, R and C low
     - ``f_ssrc``
     - 0.587
     - 1.532
     - 5.40
     - 4.18

The mismatch samples were run at tt only, where five samples gave an
overlap of 11.48 to 11.63% (``f_tt_mc``).

2.2 Detector
------------

The sampler, refd and pump benches on the third cut's detector
("Sub-sampling detector, third cut", section 3) gave the figures below. The
runs are ``fin4_smp_X``, ``fin4_refd_X`` and ``fin4_pump_X``, except the
pump at ss, −40 °C, which is ``pump3_ss_125c_1v71attemp40``. Tau, hold,
ring charge and tail margin meet the detector's limits at all four, and
the curve has a lock point at each.

.. list-table::
   :header-rows: 1
   :widths: 34 12 18 20 16

   * - Crossing
     - X
     - ``tau_ps``, up, down
     - REFD to DIV skew, ps
     - Tail margin, mV
   * - ss, −40 °C, 1.71 V
     - sscold
     - 27.6, 28.6
     - −10.1
     - 105
   * - ff, 125 °C, 1.71 V
     - ffhot
     - 30.2, 30.6
     - −57.3
     - 117
   * - ff, −40 °C, 1.89 V, R and C high
     - rchigh
     - 23.0, 23.6
     - not read
     - 267
   * - ss, 125 °C, 1.71 V, R and C low
     - rclow
     - 34.6, 35.0
     - −36.3
     - 104

2.3 Divider
-----------

The release, counting and divider benches ("Feedback divider", section 5)
gave the figures below. Every DIV and DIV8 ratio of the counting runs was
exact, and so was every ratio of the divider runs up to the top frequency.

.. list-table::
   :header-rows: 1
   :widths: 24 22 14 16 24

   * - Crossing
     - Release skew, N = 18 to 22, ps
     - ``count_errors``
     - Top frequency, GHz
     - Runs
   * - ss, −40 °C, 1.71 V
     - −55 to −54
     - 0
     - 2.3
     - ``r05``, ``r11``, ``r18``
   * - ff, 125 °C, 1.71 V
     - −38 to −37
     - 0
     - 3.2
     - ``r06``, ``r12``, ``r14``

2.4 Helper loop
---------------

The leakage, pfd, dead-zone and settle benches ("Helper loop, bank drivers
and control-voltage side", section 3) gave the figures below. The runs are
``final_leakc_X``, ``final_pfdc_X``, ``final_dzfit_X`` and
``final_settle_X``. The bank driver runs ``final_bankdrvc_X`` held every
gate at rest within 0.009 mV of its rail.

.. list-table::
   :header-rows: 1
   :widths: 28 30 12 14 16

   * - Crossing
     - X
     - Rule ratio
     - Zone over T_vco/6, up, down
     - Preset to 0.7 and 0.5 VDD, ns
   * - ss, −40 °C, 1.71 V
     - ``ss_125c_1v71_temp-40``
     - 1.05
     - 1.25, 1.27
     - 90.1, 106.6
   * - ff, 125 °C, 1.71 V
     - ``ff_n40c_1v89_temp125_vdd1.71``
     - 2.24
     - 1.17, 1.22
     - 27.6, 27.6
   * - ff, 125 °C, 1.89 V
     - ``ff_n40c_1v89_temp125``
     - 2.33
     - 1.33, 1.38
     - 25.6, 26.6
   * - ss, 125 °C, 1.71 V, R and C low
     - ``ss_125c_1v71_rlo``
     - 2.29
     - 0.72, 0.76
     - 33.4, 33.6
   * - ff, 125 °C, 1.71 V, R and C high
     - ``ff_125c_1v71_rhi``
     - 1.53
     - 1.32, 1.32
     - 41.6, 43.6

The rule ratio is the helper current over what the rule of SSPLL
architecture, section 5, needs. These runs are of the earlier 56-unit
helper pump, with which the net leakage onto VCTRL stayed within 1.6 nA
and the helper current met its rule at every crossing. The five-unit pump
meets 0.09 to 0.21 of the rule ("Helper loop, bank drivers and
control-voltage side", section 3.3). At least
one edge of the dead zone lies outside its tolerance at every crossing,
and the presets at ss, −40 °C are too slow (section 6).

3. Failures mended
==================

The failures met at the crossings are listed below with their mends and
the runs that showed both. The last column gives the section of the block's
notes ("Ring oscillator, third cut", "Sub-sampling detector, third cut",
"Feedback divider" and "Helper loop, bank drivers and control-voltage
side") that records each.

.. list-table::
   :header-rows: 1
   :widths: 16 36 36 12

   * - Crossing
     - Failure
     - Mend
     - Section
   * - ss, −40 °C
     - Ring K_vco 351.3 MHz/V, over the loop budget (``b4_ssc``)
     - Native 1.7/0.9 µm, 338.4 MHz/V (``f_ssc``)
     - ring, 6.8
   * - ff, 125 °C, 1.89 V, and ff, −40 °C, 1.89 V, R and C high
     - Second-cut ring's overlap −4.03% and −1.00%, worst in band 0
       (``build/ring/g_ffh``, ``build/ring/g_ffrc``)
     - Third-cut ring, 5.81% and 15.92% (``f_ffh``, ``f_ffrc``)
     - ring, 4.11, 6
   * - ff, 125 °C, 1.71 V, ss with low R and C, and ss, −40 °C
     - Detector operating point stopped in the ring's xhigh_po replica
       resistor (``build/detector/final_det_ffhot``, ``final_pump_rclow``),
       and at ss, −40 °C under dynamic gmin stepping
       (``pump1_ss_125c_1v71attemp40``)
     - Every ring resistor high_po, source stepping with ``gminsteps=0``,
       detector runs complete (``fin4_*``, ``pump3_ss_125c_1v71attemp40``)
     - ring, 6.5, detector, 5.18
   * - ss, −40 °C
     - LVT follower clipped HOLD, slope 0.015 fC/ps
       (``build/detector/final_det_sscold``), then the native follower's
       hold tracked in 57 to 68 ps (``smp1_ss_125c_1v71attemp40``) and the
       tail margin was 89 mV (``pump1_ss_125c_1v71attemp40``)
     - Native follower, 4 µm switch without MIM, pair wells on TAIL, slope
       0.0297 fC/ps (``fin4_refd_sscold``), 27.6 ps (``fin4_smp_sscold``)
       and 105 mV (``pump3_ss_125c_1v71attemp40``)
     - detector, 5.9, 5.14 to 5.17
   * - ff, 125 °C, 1.71 V
     - First-cut divider miscounted every N (``build/divider/r01``)
     - AOI latch reordered, every N counted (``build/divider/r05``)
     - divider, 7.1
   * - ff, 125 °C, 1.71 V
     - Counting record one period short, ``count_errors`` 1
       (``build/divider/r10``)
     - Longer record, ``count_errors`` 0 (``build/divider/r18``)
     - divider, 7.5
   * - ss, −40 °C
     - Helper current 253 µA with 40 units, below the rule
       (``pfd_ss_125c_1v71attemp40``)
     - 56 units, 354 µA (``final_pfdc_ss_125c_1v71_temp-40``)
     - helper, 5.2
   * - ff, 125 °C, 1.89 V
     - First-cut helper pump leaked 94.8 nA (``leakold_ff125``)
     - Up switch 0.35 µm long, 0.63 nA net
       (``final_leakc_ff_n40c_1v89_temp125``)
     - helper, 5.1

4. Rows of the configuration
============================

Eight crossing cases are rows of ``signoff/sspll.toml``, which CI judges
through ``signoff run``. The rows freq_low_slow_cold, freq_high_slow_cold
and band_overlap_slow_cold read the ring bench at ss, −40 °C, 1.71 V, and
freq_low_fast_hot, freq_high_fast_hot and band_overlap_fast_hot at ff,
125 °C, 1.89 V. The rows divider_count_slow_cold and divider_count_fast_hot
read the counting bench at ss, −40 °C, 1.71 V and at ff, 125 °C, 1.71 V.
Their design runs are ``f_ssc`` and ``f_ffh`` (section 2.1) and ``r11`` and
``r12`` (section 2.3), which met every one of them. The CI run of commit
f33ce08 met them again, with 0.308 GHz, 1.170 GHz and 17.9% at ss, −40 °C,
0.827 GHz, 2.333 GHz and 5.81% at ff, 125 °C, 1.89 V, and no miscount at
either divider crossing.

5. Whole loop at the crossings
==============================

The whole transistor loop was run once at each of the two crossings at
1.71 V, outside CI, with the loop bench of commit f33ce08, before it preset
the off bank units' plates ("Loop model and bench", section 3.6), by the design run of 2026-12-20, ``signoff sim
signoff/sspll.toml loop --corner ff_n40c_1v89 --at temp=125 --at
vdd=1.71``, and the design run of 2026-12-20, ``signoff sim
signoff/sspll.toml loop --corner ss_125c_1v71 --at temp=-40``. Each run
fits the model at its crossing, starts the loop at N = 20 from the band,
trim and VCTRL of the model's cold start (band 12 and 29 units at ff,
125 °C, band 1 and 15 units at ss, −40 °C), with VCTRL moved by set-up runs
until the ring is within 100 ppm of N times the reference. The loop then
runs until the model's own error has stayed settled for ten cycles, which
gave 26 reference cycles at ff, 125 °C and 23 at ss, −40 °C. The figures
printed are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ff, 125 °C, 1.71 V
     - ss, −40 °C, 1.71 V
   * - ``vctrl_start_v``
     - 0.9082
     - 0.9167
   * - ``start_error_ps``
     - 177.18
     - 230.59
   * - ``sampling_error_ps``
     - 32.08
     - 45.32
   * - ``lock_freq_ppm``
     - 97.48
     - 64.39
   * - ``lock_wander_ps``
     - 15.00
     - 88.55
   * - ``fll_pulses``
     - 0
     - 8
   * - ``division_ratio_min``, ``division_ratio_max``
     - 20, 20
     - 20, 20
   * - ``refd_div_skew_ps``
     - −114.65
     - −149.74
   * - ``step_error_pct``
     - 38.60
     - 135.17
   * - ``power_mw``
     - 8.299
     - 5.118
   * - ``loop_cpu_s``
     - 2270.7
     - 2156.6
   * - Model ``bandwidth_mhz``, N = 18 to 22
     - 2.07 to 2.37
     - 1.29 to 1.42

Neither run met every lock row. At ff, 125 °C, 1.71 V the phase error fell
smoothly from 177 ps to −4.4 ps at cycle 25 with no helper pulse. The
transistors settled more slowly than the model, and the last ten cycles
still held the end of the pull-in, so lock_wander and model_agreement were
missed while lock_start and lock_freq were met. At ss, −40 °C the error
fell from 231 ps to −46 ps at cycle 19 and then jumped to +4, +34, +43 and
+42 ps in cycles 20 to 23, with eight helper pulses in the last ten
cycles. That run missed lock_wander, fll_silent and model_agreement. DIV
divided by 20 in the last nine periods of both runs. The model's bandwidth
at ss, −40 °C lies below the range of the loop_bandwidth row.

6. Open and not run
===================

The cases below are open or were not run.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Case
     - Status
   * - REFD to DIV skew, ff, 125 °C, 1.71 V
     - Open. −57.3 ps (``fin4_refd_ffhot``), outside ±50 ps (Sub-sampling
       detector, third cut, section 5.21).
   * - REFD to DIV skew, ff, −40 °C, 1.89 V, R and C high
     - Not read. The skew deck's operating point failed source stepping and
       the bench's 30 minutes ran out (``fin4_refd_rchigh``, section 5.23).
   * - Detector charge, ss, −40 °C
     - Open. The curve saturates at +2 and −4.1 fC (``fin4_refd_sscold``)
       and holds its lock point (section 5.22).
   * - Preset settling, ss, −40 °C
     - Open. 90.1 and 106.6 ns (section 2.4), beyond the band search's four
       reference cycles. The first cut's ladder took 130 ns
       (``settleold_ssm40``).
   * - Dead-zone width
     - Open. With the kit cells extracted and the latched outputs, 1.15 and
       1.20 of T_vco/6 at ss, −40 °C and 1.09 at ff, 125 °C, 1.71 V
       ("Helper loop, bank drivers and control-voltage side", section 3.4),
       against ±20% on a 10 ps grid; 0.99 at ff, 125 °C, 1.89 V and 1.00 to
       1.15 with the passives against transistors.
   * - Lock of the whole loop
     - Open. Neither run met every lock row (section 5).
   * - Ring with mismatch
     - Not run. One nominal run was made at each crossing.
   * - Detector and divider at ff, 125 °C, 1.89 V
     - Not run. Both blocks were run fast and hot at 1.71 V only, where the
       divider's row and its first cut's miscount lie. Neither block's
       notes give a reason for leaving out 1.89 V.
   * - Divider against the passives
     - Not run. The divider holds no kit resistor or MIM, only estimated
       wire capacitance, so the passives reach it only through the ring's
       frequency.
   * - High R and C with ff at the other temperature and supply
     - Not run. The helper took ff at 125 °C and 1.71 V, the ring and
       detector ff at −40 °C and 1.89 V.
   * - ``vcmon`` trip points and kick
     - Not run. Its presets ran at every crossing through ``settle``, its
       shortest bench. The ``vcmon`` bench ran at the three corners only.
   * - bias, refbuf, pulser, filter, clkbuf
     - No bench of their own was run. They ran inside the ring, pfd,
       dead-zone, refd and pump runs of section 2.
   * - Control logic
     - Not run. The logic bench closes its loops around the model and takes
       no transistor corner.
   * - Whole loop at ff, 125 °C, 1.89 V and against the passives
     - Not run. The loop was run at the two crossings of section 5, at 36
       to 38 CPU-minutes a run.
