==================
Jitter estimate
==================

The integrated jitter of the locked clock, 10 kHz to 25 MHz, is an
estimate. ngspice has no periodic noise analysis and its devices are silent
in a transient, so no run here measures random jitter. The estimate combines
the ring's impulse sensitivity function (ISF), taken from charge kicks in one
transient read against the same transient without them, with device noise
from ``.noise`` at frozen points of the ring's cycle, and shapes every source
by the loop. A transient with seeded white noise on RING checks the ISF
(section 3). The bench is ``benches/fits/noise.py`` (``measure``), the
arithmetic is ``sspll/phasenoise.py`` (``estimate``) and the relations of
the reference paper are ``sspll/jitter.py``.

1. Measurement
==============

``measure(work, vdd, band, vctrl_v, n_div)`` runs three ngspice processes at
the corner of ``$SIGNOFF_HEADER`` on the cells of ``$SIGNOFF_NETLIST``. The
ring deck holds the ring and its clock buffer into 100 fF. The sampler, with
the pump and bias that feed its follower, and the divider are left off RING
because they more than double the run time; on RING they are a follower's
gate and an inverter's input.

1. Four short runs give the period and the node and bias voltages at eight
   instants of one cycle, the local K_vco from VCTRL + 20 mV, and the
   frequency's gain from VBP and from VBN, which 4 µA pushed into each line
   in turn resolve.
2. One transient of 20 kicks of 3 fC on RING, three periods apart and
   stepping through the cycle, and the same transient with the kick at zero
   amplitude give the ISF h (edge delay per charge). The source keeps its
   breakpoints at zero amplitude, so the two runs take the same time steps
   and agree exactly up to the first kick; they must agree within 1 fs there,
   or the bench stops. Every edge is read against its partner in the run
   without kicks, so the settling of the bias lines cancels. A kick's delay
   is the step in the mean delay of the edges from 1.5 periods after it to
   the next kick.
3. In the same process the ring, n1, n2, VBP and VBN are held at each of the
   eight instants, and ``.noise`` gives the short-circuit noise current into
   RING by device. With VBP and VBN free again, ``.noise`` gives their noise
   and cross spectrum, and an AC run their gain from VCTRL.
4. A pump deck (sampler, pump, refbuf, bias) holds VCTRL and RING, with the
   sampling switch closed and the pump on, and gives the pump's output noise
   current. The filter alone, open at VCTRL, gives the resistor's noise
   voltage.

The first kick comes 6 periods in, when the cycle means of VBP and VBN are
within 0.05 and 0.7 mV (0.08%) of their values in the run's last cycle at
tt, and VBN within 1.7 mV at ss_125c_1v71. The period still drifts by 390 ppm
over the run at tt (1270 ppm at ss) from a cause slower than the bias lines,
so a later start would buy little, and the reference run takes the drift
out. The bench prints these moves.

Three periods are enough for the ring's recovery. One-off runs of the same
kick deck at tt, band 7, VCTRL 0.95 V (2026-12-21) gave these figures:

* with 20 kicks 16 periods apart, reading each kick from 1.5 to 3 periods
  after it gave a cycle mean of h² within 0.2% of reading it from 8 to 16
  periods after, and each kick within 11 s/C of a peak of 465 s/C,
* kicks of −3 fC and of 1 fC three periods apart gave an rms ISF within 0.7%
  of that of 3 fC (288, 287 and 286 s/C).

The bench relies on these internal nodes of the ring: ``xring.n1``,
``xring.n2``, ``xring.vbp`` and ``xring.vbn``. Ports are wired by name, and a
port with no rule stops the bench.

2. Sources and shaping
======================

Each source is turned into a single-sideband density L(f) at the output and
shaped as the table below lists. The three stages are taken alike, so ring
terms are three times those of RING.

.. list-table::
   :header-rows: 1

   * - Source
     - Timing or phase density
     - Shaping
   * - Ring, thermal
     - 3 times the cycle mean of h² S, with S the white part of each device
     - \|1/(1+L)\|²
   * - Ring, flicker
     - 3 times the sum over devices of (cycle mean of h √S)²
     - \|1/(1+L)\|²
   * - Bias path
     - the frequency's gains from VBP and VBN applied to their spectra and
       cross spectrum
     - \|1/(1+L)\|²
   * - Pump
     - duty times the white part and duty² times the 1/f part of its output
       current, the pulse being 2/3 of a ring period each reference cycle
     - \|Z K_vco / f\|² \|1/(1+L)\|²
   * - Filter resistor
     - open-circuit noise voltage at VCTRL
     - \|K_vco / f\|² \|1/(1+L)\|²
   * - Reference
     - 50 MHz crystal oscillator, −140 dBc/Hz at 10 kHz falling 10 dB a
       decade to a −155 dBc/Hz floor
     - N² \|H\|²

The flicker weighting takes the sign of each device's transfer as constant
through the cycle. The two bias gains, taken through VCTRL's gains to the
two lines, must give the measured K_vco within 2:1, or the estimate fails,
because otherwise the lines are not the tuning path the bench takes them
for. The noise bench alone takes the nominal loop
``LoopGain(0.45e-6, 250e6, 18.7e3, 24e-12, 0.7e-12)``, 3.35 MHz and 63°,
and the model bench passes the loop it has fitted.

3. Seeded-noise check
=====================

``make isf-check`` runs ``signoff sim signoff/sspll.toml isfcheck --corner
tt_27c_1v80 --samples 0`` (``benches/isfcheck.py``). It holds the ISF to a
transient in which a known white current drives RING. The ring and its clock
buffer into 100 fF run at the N = 20 lock state at tt, band 7 and VCTRL
0.95 V, the state of the model bench's parameters of 2026-12-21.

1. ``measure``'s short runs give the period, and its kick runs the ISF.
2. The same deck runs once with a PWL current source into RING held at zero
   and once for each of nine seeds, each 300 periods of noise after the
   first 6 periods. The source's samples come from numpy with a fixed seed,
   because ``trnoise`` cannot be seeded. They are 1/50 period (four time
   steps) apart and have the variance S/Δt, so that the linear
   interpolation between them has the two-sided density S = 1.6·10⁻²² A²/Hz
   at low frequency, about 2 ps of spread after 300 periods.
3. The rising edges of each seeded run are read against those of the
   noiseless run, which must agree within 1 fs before the noise starts.
4. The variance across the seeds of the displacement gathered over a lag of
   3 to 15 periods is fitted with a straight line in the lag. Its slope is
   the measured rate d(σ²)/dt, and the jackknife over the seeds gives its
   error. The intercept takes the reading error and the ring's recovery
   from each disturbance.
5. The prediction is S times the cycle mean of h². The PWL's interpolation
   is a triangle filter, so h is first smoothed by it, which lowers the
   prediction by 0.3%. This is the estimate's convention: a one-sided
   density 2S on RING gives a one-sided timing-rate density 2S times the
   mean of h², and its random walk gathers half of that in variance a
   second. A test holds the two to each other.

The check passes when the measured rate is within 30% of the prediction,
and the bench exits with an error otherwise. Nine seeds leave the measured
rate about 10% uncertain. The table below gives its run (design run of
2026-12-21, run folder ``isfcheck-tt-1``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Ring frequency
     - 1.0122 GHz
   * - ISF, rms
     - 286.6 s/C
   * - Measured rate
     - 0.01153 ± 0.00118 ps²/ns
   * - Predicted rate
     - 0.01292 ps²/ns (0.01296 for white noise)
   * - Ratio
     - 0.893
   * - Spread at the last edge, measured and predicted
     - 1.947 and 1.958 ps
   * - CPU
     - 2135 s

The variance over a lag grew linearly from 1 to 60 periods, at 0.0117 to
0.0130 ps²/ns. The check tests the ISF alone. The largest term of the
estimate, the bias path, rests on the kit's flicker models, which no
transient here can test.

The ISF of the second cut's bench (20 kicks of 6 fC two periods apart, from
3 ns in, with every edge fitted at once by a period, a drift polynomial, a
duty term and one step a kick) read low. At tt, band 7, 0.9 V it gave
247 s/C rms against 290 s/C now, so the ring's thermal term was 0.68 ps
against 0.80 ps (section 4). The likely cause, not isolated, is the fitted
drift and duty terms, which shared each kick's step over a run in which the
bias lines still settled. The kicks are now spaced, start after the bias
lines and are each read against a run without them.

4. Results
==========

The model bench (``benches/model.py``) runs this estimate at each corner at
the state of lowest bandwidth, with the loop gain that the model fits at
that corner, the band and trim of the cold start and VCTRL at the window's
end. The table below gives its figures for the ring's third cut, with the
ISF read as in section 1, from the CI run of commit 28a7468 (2026-12-21,
``TRIM_GAIN`` = 51, the model's sampled loop gain and its filter from the
whole top). Figures are in ps rms.

.. list-table::
   :header-rows: 1

   * - Corner
     - State
     - Ring thermal
     - Ring flicker
     - Bias path
     - Pump
     - Resistor
     - Reference
     - Total
   * - tt_27c_1v80
     - N = 20, band 7, 24 units, 0.7 VDD
     - 0.91
     - 0.64
     - 2.88
     - 0.52
     - 0.71
     - 0.19
     - 3.21
   * - ss_125c_1v71
     - N = 22, band 1, 30 units, 0.7 VDD
     - 1.20
     - 0.52
     - 2.38
     - 0.51
     - 0.65
     - 0.20
     - 2.84
   * - ff_n40c_1v89
     - N = 18, band 15, 21 units, 0.7 VDD
     - 0.62
     - 0.51
     - 2.43
     - 0.41
     - 0.55
     - 0.20
     - 2.66

The budget of the SSPLL architecture, section 7, is 3.0 ps thermal, 5.5 ps
flicker, 1.0 ps detector and pump, 1.5 ps resistor and bias and 0.3 ps
reference, 6.5 ps in all. Every term but the bias path is within it. The
bias path's 2.4 to 2.9 ps, together with the resistor's 0.55 to 0.71 ps, is
over its 1.5 ps line, while the total meets the specification's 9 ps and
the 7 ps stretch at every corner. The ring's notes give the bias path's
attempts.

At the tt state of the model's earlier design run (N = 22, band 5, 19
units, 0.7 VDD), the reading of section 1 changes little. ``measure`` was run directly on the
netlist and corner of the model bench's design run of 2026-12-21 at tt,
whose row read 3.23 ps, and the estimate taken with that run's loop. The ISF
came out at 270 s/C rms against 278 s/C, the ring's thermal term at 0.93
against 0.97 ps, its flicker term at 0.63 against 0.68 ps and the total at
3.21 ps. A one-off run of 40 kicks seven periods apart at that state gave
the same terms within 0.01 ps. That measurement took 89 CPU-s against the
design run's 32 CPU-s on a machine shared with other runs; at the design
run's rate for the same short runs it would have taken about 62 CPU-s.

The noise bench (``signoff sim signoff/sspll.toml noise --corner C``, the
nominal loop, N = 20 and the band nearest 1 GHz at 0.5·VDD) gave the table
below on ring 9d22680a0114, before the change at tt and after it at every
corner (design runs of 2026-12-21, run folders ``noise-before-tt`` and
``noise-after-C``). Each source's share of the total variance is given in
parentheses. Figures are in ps rms.

.. list-table::
   :header-rows: 1

   * - Run
     - Band
     - Ring thermal
     - Ring flicker
     - Bias path
     - Pump
     - Resistor
     - Reference
     - Total
     - CPU s
   * - noise-before-tt
     - 7
     - 0.682 (6.7%)
     - 0.517 (3.9%)
     - 2.403 (83.3%)
     - 0.118 (0.2%)
     - 0.607 (5.3%)
     - 0.199 (0.6%)
     - 2.632
     - 48.9
   * - noise-after-tt
     - 7
     - 0.799 (9.0%)
     - 0.498 (3.5%)
     - 2.403 (81.5%)
     - 0.118 (0.2%)
     - 0.607 (5.2%)
     - 0.199 (0.6%)
     - 2.661
     - 92.6
   * - noise-after-ss
     - 2
     - 1.126 (16.5%)
     - 0.466 (2.8%)
     - 2.363 (72.8%)
     - 0.129 (0.2%)
     - 0.741 (7.2%)
     - 0.199 (0.5%)
     - 2.770
     - 65.9
   * - noise-after-ff
     - 13
     - 0.600 (5.7%)
     - 0.473 (3.6%)
     - 2.323 (85.9%)
     - 0.112 (0.2%)
     - 0.500 (4.0%)
     - 0.199 (0.6%)
     - 2.506
     - 79.2

The CPU figures are those of a machine shared with other runs and leave out
the band sweep. Time points are a steadier measure. The ring deck now takes
about 28,000 against 10,000 and the whole measurement about 36,000 against
18,000, so the jitter estimate costs about twice its earlier CPU.

The same bench on the ring's second cut, with the nominal loop
``LoopGain(0.45e-6, 250e6, 18.7e3, 24e-12, 0.7e-12)``, N = 20 and the band
nearest 1 GHz at 0.5·VDD, gave the first table below, and on the first
cut's blocks the second. Each row names its run folder under
``build/jitter`` and the first twelve hex digits of the SHA-1 of the ring
subcircuit it used. On both, the bias path put the total over 9 ps. The
frequency's gain from VBN was 4.9 to 8.2 GHz/V against 0.3 GHz/V or less
from VBP, so the noise of the VBN line (its diode and the mirror that feeds
it) set the term, which the third cut's resistor-set fixed current brought
down to the figures above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Run, ring
     - Band
     - Ring thermal
     - Ring flicker
     - Bias path
     - Pump
     - Resistor
     - Reference
     - Total
     - CPU s
   * - tt_27c_1v80
     - final_tt_27c_1v80, c0ee571b90ca
     - 7
     - 2.28
     - 3.95
     - 11.20
     - 0.14
     - 0.65
     - 0.20
     - 12.12
     - 86.8
   * - ss_125c_1v71
     - final_ss_125c_1v71, c0ee571b90ca
     - 3
     - 3.24
     - 3.58
     - 8.65
     - 0.16
     - 0.79
     - 0.20
     - 9.94
     - 88.1
   * - ff_n40c_1v89
     - final_ff_n40c_1v89, c0ee571b90ca
     - 14
     - 1.85
     - 4.07
     - 12.68
     - 0.14
     - 0.53
     - 0.20
     - 13.46
     - 96.6

.. list-table::
   :header-rows: 1

   * - Corner
     - Run, ring
     - Band
     - Ring thermal
     - Ring flicker
     - Bias path
     - Pump
     - Resistor
     - Reference
     - Total
     - CPU s
   * - tt_27c_1v80
     - head_tt_27c_1v80, 5d25fec66a24
     - 7
     - 2.44
     - 4.35
     - 14.98
     - 0.37
     - 0.65
     - 0.20
     - 15.81
     - 98.4
   * - ss_125c_1v71
     - head_ss_125c_1v71, 5d25fec66a24
     - 2
     - 2.89
     - 3.13
     - 10.50
     - 0.34
     - 0.79
     - 0.20
     - 11.36
     - 110.4
   * - ff_n40c_1v89
     - head_ff_n40c_1v89, 5d25fec66a24
     - 14
     - 2.14
     - 5.30
     - 17.24
     - 0.47
     - 0.53
     - 0.20
     - 18.17
     - 114.7

The eight frozen instants sample the cycle coarsely. Two runs on the same
ring at ss_125c_1v71, differing only in the length of the short runs and
so in the cycle the instants were taken from, gave 1.8 and 3.2 ps thermal
and 1.0 and 3.6 ps flicker, so those two terms are good to about a factor
of 2. The bias term rests on the measured gains, whose K_vco check closed
within 0.2% at every corner.

5. What the estimate leaves out
===============================

The following are not in the figure:

* the clock buffer's own noise (0.5 ps in the budget of the SSPLL
  architecture, section 7),
* the sampler's kT/C and follower noise, sampled once a reference cycle,
* the divider, which is outside the locked path,
* the ring's white noise folded by the bias lines at harmonics of the ring
  frequency, which the bias term takes at low frequency only,
* the supply.

6. Library
==========

``sspll/jitter.py`` holds the relations of "Jitter-Power Trade-Offs in PLLs"
(B. Razavi, IEEE Transactions on Circuits and Systems I, 2021) that the
table below lists.

.. list-table::
   :header-rows: 1

   * - Function
     - Relation
     - Section
   * - ``ideal_snr_db``
     - SNR of an ideal M-bit converter, eq. (29)
     - VIII-A
   * - ``jitter_snr_db``
     - SNR set by sampling jitter, P_j
     - VIII-A
   * - ``snr_penalty_db``
     - penalty m of eq. (28)
     - VIII-A
   * - ``jitter_for_penalty_s``
     - jitter for a penalty, eqs. (30) and (31)
     - VIII-A
   * - ``jitter_at_quantisation_s``
     - jitter at which P_j equals P_q
     - VIII-A
   * - ``vco_jitter_s``
     - VCO plateau and tail, eq. (3)
     - IV
   * - ``vco_power_w``
     - VCO power for a jitter, eq. (9)
     - IV
   * - ``optimum_bandwidth_hz``
     - bandwidth between reference and VCO, eq. (13)
     - V-A
   * - ``reference_bandwidth_hz``
     - bandwidth for half the jitter from the reference, eq. (16)
     - V-A
   * - ``reference_jitter_s``
     - reference jitter through the loop, eq. (17)
     - V-B
   * - ``vco_power_with_reference_w``
     - VCO power with the reference and pump, eqs. (24) and (26)
     - V-C, VI
   * - ``pump_phase_noise``
     - pump noise referred to the detector input, eq. (25)
     - VI
   * - ``transconductor_phase_noise``
     - eq. (25) for a pulsed transconductor with gain K_d
     - VI
   * - ``pump_current_for_noise_a``
     - pump current for a noise level, eq. (27)
     - VI

Its tests hold two pairs of known answers, each with its own condition, to
1%. With the input at the clock rate, jitter noise equals quantisation
noise at 3.17 fs for 12 bits at 10 GHz and at 9.06 fs for 7 bits at 112 GHz.
With the input at half the clock rate, a 1 dB penalty is reached at 3.23 fs
and at 9.22 fs. This converter loses 0.78 dB at 9 ps and 100 MHz.
