=====================================
Reference spur bench
=====================================

1. Design
=========

The loop has two sources of a spur at f_ref = 50 MHz from the 1.0 GHz
carrier. VCTRL carries a ripple at f_ref and its harmonics, which the ring's
gain turns into frequency modulation. Each reference edge also moves the
ring's phase directly, because the sampler's aperture draws charge from RING
and the pump pulse's replica stages switch inside the ring. The loop removes
the mean of that phase kick but not its shape within the cycle.

The spur bench (``benches/spur.py``, bench ``spur``) measures both at the
slow corner. It converts each to a sideband relative to the carrier and
adds the two in amplitude, which is their worst phase. The result is
printed as ``ref_spur_dbc`` and judged by the rows ``ref_spur`` and
``ref_spur_mismatch`` (at most -35 dBc at ss_125c_1v71, the latter in each of
three mismatch samples).

2. Conversions
==============

2.1 Ripple
----------

A ripple of amplitude A at f_ref on VCTRL moves the ring's frequency by
K_vco A cos(2 pi f_ref t). The phase deviation is then
beta sin(2 pi f_ref t) with

.. math::

   \beta = \frac{K_{vco} A}{f_{ref}}

and for beta much less than one each first sideband is beta / 2 of the
carrier:

.. math::

   \mathrm{spur}_{ripple} = 20 \log_{10} \frac{K_{vco} A}{2 f_{ref}}

A harmonic n f_ref of amplitude A_n gives 20 log10(K_vco A_n / (2 n f_ref))
at n f_ref. With K_vco = 400 MHz/V a ripple of 3 mV gives -38.4 dBc.

2.2 Phase kick
--------------

A kick phi added to the ring's phase once a reference cycle is removed by
the loop on average. The loop's frequency holds the ring at N f_ref, so the
phase falls back by phi over the cycle and jumps by phi at the next kick.
The phase error is a sawtooth of peak-to-peak phi,

.. math::

   \varphi(t) = \frac{\phi}{\pi} \sum_{n \ge 1} \frac{(-1)^{n+1}}{n} \sin(2 \pi n f_{ref} t)

whose fundamental has the amplitude phi / pi. Its sideband is half of that:

.. math::

   \mathrm{spur}_{kick} = 20 \log_{10} \frac{\phi}{2 \pi} = 20 \log_{10} (\Delta t \, f_{vco})

where Δt is the edge shift that the kick causes. An edge moved by 10 ps at
1 GHz (62.8 mrad) gives -40 dBc. A positive kick is an earlier edge. The
sign does not change the spur.

2.3 Sum, residual charge and floor
----------------------------------

The two sidebands are added in amplitude:

.. math::

   \mathrm{ref\_spur} = 20 \log_{10} \left( \frac{K_{vco} (A + A_q + A_f)}{2 f_{ref}} + \frac{\phi}{2 \pi} \right)

A_q bounds what a residual net charge q a cycle, left by the search for the
lock point, adds at f_ref. VCTRL's own capacitor C2 sits in parallel with an
RC network whose admittance has no negative imaginary part, so
:math:`|Z(f_{ref})| \le 1 / (2 \pi f_{ref} C_2)`, and the fundamental of a
charge train q f_ref is at most

.. math::

   A_q = \frac{q}{\pi C_2}

with C2 = 0.70 pF (nominal). A_f is the largest bin between the harmonics
of f_ref in the same record (section 3.3). It holds what in the record is not
periodic at f_ref, and it is added because such content leaks into the bin
of f_ref as well.

3. Bench
========

3.1 Runs
--------

Each corner and sample takes three ngspice runs, listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 44 42

   * - Run
     - Circuit
     - Result
   * - Ring
     - the ring bench's deck (ring with sampler, refbuf, clkbuf and the
       divider's input stage), bands 0 and 15 at 0.5 VDD
     - the lock band, nearest 1.0 GHz, interpolated geometrically between
       the two, because the bank's units grow by a fixed ratio
   * - Kick
     - the whole ring in the lock band with refbuf, pulser, sampler, pump,
       bias, clkbuf and the copy of the divider's input stage on RING;
       VCTRL from a source
     - the lock VCTRL, interpolated between 0.5 VDD - 0.1 V and
       0.5 VDD + 0.1 V; K_vco from the periods at VCTRL - 20 mV and
       VCTRL + 20 mV; the ring's 10 to 90% edge time; the delay from the
       reference source to the sampling instant; the phase kick
   * - Detector
     - refbuf (50 MHz source through 50 Ohm, 100 ps edges), pulser,
       sampler, pump (enabled, 26 units), filter, vcmon (clocked by REFS,
       presets off), dzpump (enabled, UPZ and DNZ low), bias and the whole
       ring held still for its bias and its pump-pulse replica; RING driven
       by one ``ring_stage`` (k = 6) on the ring's VBP and VBN, loaded by a
       bank in the lock band, the fixed load, six copies of the next
       stage's gate, the clock buffer with 100 fF, the divider's input
       stage and the sampler
     - the lock offset, the pump's charge in each cycle and VCTRL's record

The kick is measured on the same ring in two transients from the same start,
first without a reference edge and then with one placed so that the
aperture closes 80 ps after a rising RING edge, near the lock offset. The
kick is the mean shift of the rising edges three to six after the aperture,
and the edges before it must agree within 0.2 ps. The reference edge also
starts the pump pulse's replica stages inside the ring, so the kick holds
all that a reference cycle does to the ring's phase.

3.2 Lock point
--------------

The stage's input is driven at the ring's period (1 ns) with linear edges of
the ring's own 10 to 90% time. Its delay is a control voltage behind a
0.4 ns RC, so that the drive's phase can be moved during the run without a
step.

The sampler's hold keeps a share a of its previous sample, so the pump's
charge in cycle k is

.. math::

   Q_k = (1 - a)\,S(e_k) + a\,Q_{k-1}

where S(e) is the settled charge at offset e. The bench takes a = 0.5. The
record of the nominal run with the earlier search (``--out
build/spurfix/base``, section 4.1) bears this out. At a fixed offset of
-133 ps the charge went from -0.21 to -0.74 fC, where this model predicts
-0.65 fC and a memory of the previous offset's settled charge alone
predicts -1.5 fC.

The search starts from the kick run, whose one sample is taken from the same
operating point as the detector run's first. The pump's charge at that
sample sets the first aim by a Newton step with a slope of 0.05 fC/ps, at
most 150 ps. Before the first reference edge the detector run stops,
measures the stage's delay and moves the drive so that the first sample
falls on that aim. After each of the next two pump pulses it reads the
pump's charge of that cycle, takes out the previous cycle's share and moves
the drive by a Newton step on the settled charge, at most 150 ps. The drive
is held from the third cycle.

The state of the hold at the operating point is not known, so the first
cycle's charge is used as it stands. The kick run's sample starts from the
same state, so the difference of the two charges is free of it, and their
secant divided by (1 - a) gives the slope when the two offsets are more than
20 ps apart. Otherwise the slope is 0.05 fC/ps. A secant is taken between
settled points only, and every slope is held between 0.025 and 0.1 fC/ps.
The earlier search took the secant through the first cycle's charge and the
second cycle's settled charge, at least 0.025 fC/ps. In the nominal run it
took 0.025 fC/ps, stepped twice as far as needed, and left 0.74 fC a cycle in
the record at -133 ps, against 0.28 fC at -110 ps with this search.

The lock point is accepted when the pump's charge in each recorded cycle is
under 2 fC, which moves VCTRL by 80 uV a cycle on the filter. The largest
charge of the two recorded cycles enters A_q (section 2.3). The search
cannot find a lock point that does not exist. When the charge keeps one
sign over the whole ring period, the search ends near the curve's smallest
charge and the bench fails on the 2 fC limit (section 4.2).

3.3 Spectrum
------------

VCTRL is recorded over the third and fourth reference cycles, two periods
(40 ns) from 1 ns before the sampling instant. The drift is the line through
the record's two ends, which no waveform periodic in the record moves. The
rest is resampled at 2048 points a period and transformed with a
rectangular window. The record is coherent, so the bins are 25 MHz wide,
f_ref is bin 2 and its second and third harmonics are bins 4 and 6. The odd
bins hold nothing periodic at f_ref, and their largest is printed as the
floor (``ripple_floor_mv``).

3.4 Simulation
--------------

Every transient uses ``method=trap`` with a fixed largest step of 20 ps, 50
steps a ring period. Undamped trapezoidal steps rang in the capacitive
currents on VCTRL (tens of uA into vcmon and dzpump from step to step). In
the bench's detector deck, run by hand with ngspice at ss_125c_1v71 on
2026-12-21 with the search of that time, this left 0.1 to 0.3 mV in every
12.5 MHz bin of an 80 ns record. With ``xmu = 0.45`` the same deck gave
0.003 to 0.04 mV between the harmonics, and the tone at f_ref read 0.102 mV
in both an 80 ns and a 40 ns record, so the detector run uses that value.
The kick run keeps ``xmu = 0.5``, because the damping moved the ring's
frequency by 0.7% (lock VCTRL 0.867 V against 0.833 V in two runs of the
bench at ss_125c_1v71 on 2026-12-21, ``--out build/spur/ss1`` and
``build/spur/ss2``).

Both runs add 1 TOhm from every node to ground (``rshunt``) and find their
operating point by dynamic gmin stepping. Source stepping alone failed on
vcmon's threshold ladder for some drive delays, where ngspice's fallback
left VCTRL at 0.33 V, and in a mismatch sample it failed from the state an
earlier transient had left, where the fallback ran for minutes. The bench
fails when VCTRL starts more than 1 mV from the lock VCTRL.

4. Results
==========

4.1 Slow corner
---------------

The figures with vcmon come from the nominal run of ``signoff sim
signoff/sspll.toml spur --corner ss_125c_1v71 --samples 3 -j 2 --out
build/spurfix/m1``, and those without vcmon from ``signoff sim
signoff/sspll.toml spurnovcmon --corner ss_125c_1v71 --samples 0 --out
build/spurfix/novcmon``, both on 2026-12-21 between 06:54 and 06:58 UTC
with the search of section 3.2. Both ran on the sampler's drawn layout,
extracted by signoff (capacitances). Every other block was its schematic
with estimated wire loads, and the runs printed "Schematic of ring, refbuf,
pulser, pump, filter and 4 more" (3 more without vcmon), a list that does
not hold the sampler. The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22

   * - Figure
     - With vcmon
     - Without vcmon
   * - Reference spur (dBc)
     - -54.78
     - -54.72
   * - Ripple share (dBc)
     - -63.55
     - -63.39
   * - Kick share (dBc)
     - -58.71
     - -58.71
   * - Tone at f_ref (mV)
     - 0.1160
     - 0.0696
   * - Residual bound A_q (mV)
     - 0.1252
     - 0.1410
   * - Floor A_f (mV)
     - 0.0703
     - 0.1066
   * - Ripple used (mV)
     - 0.3115
     - 0.3171
   * - K_vco (MHz/V)
     - 213.4
     - 213.4
   * - Edge shift (ps)
     - -1.160
     - -1.160
   * - Kick (mrad)
     - 7.285
     - 7.285
   * - Lock band
     - 2
     - 2
   * - Lock VCTRL (V)
     - 0.8739
     - 0.8739
   * - Lock offset (ps)
     - -110.48
     - -110.49
   * - Largest recorded charge (fC)
     - 0.2753
     - 0.3100
   * - Kick run's offset (ps)
     - -75.53
     - -75.53
   * - Ring edge, 10 to 90% (ps)
     - 331.9
     - 331.9
   * - CPU (s)
     - 133.3
     - 96.0

The ripple is near its floor with and without vcmon, so the comparators'
kick through their 1 MHz RC is not seen above the record's own unsettled
content. The sampler's kick makes up most of the spur. The CI run of commit
83c0cd9 (``bash .ci/run`` on a clean clone, 2026-12-21) repeated -54.78 dBc
with 146.7 CPU-s, and its three mismatch samples ended as section 4.2 lists. The same bench with
the earlier search (``--out build/spurfix/base``, 06:26 to 06:31 UTC) gave
-52.24 dBc at -133.02 ps with 0.74 fC left in the record.

4.2 Mismatch
------------

No mismatch sample of the same run gave a value, so the row
``ref_spur_mismatch`` is not measured. The searches ended as listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Sample 1
     - Sample 2
     - Sample 3
   * - Kick run's charge, -71 to -74 ps (fC)
     - +6.54
     - -49.98
     - +12.07
   * - Offset where the search ended (ps)
     - -290.2
     - +361.3
     - -371.8
   * - Largest recorded charge (fC)
     - 2.36
     - 32.54
     - 5.78
   * - Reference spur (dBc)
     - no value
     - no value
     - no value

The failures are not the search's. Each sample's detector deck, with its
own instances and so its own mismatch, was run by hand with ngspice at
ss_125c_1v71 on 2026-12-21 between 06:48 and 06:52 UTC, the drive's delay
stepped by 91 ps a cycle so that eleven cycles cover one ring period (decks
in ``build/spurfix/sweep``). The pump's charge kept one sign over the whole
period in every sample, so none of them has a lock point. The table below
gives each sample's range, with the level of DUMP against VCTRL at the
operating point of the base run's detector run. The nominal range is that
of the detector bench's curve at the same corner on the schematic sampler
(run ``fin4_refd_ss`` of Sub-sampling detector, third cut, section 3).

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Figure
     - Nominal
     - Sample 1
     - Sample 2
     - Sample 3
   * - Smallest charge over the period (fC)
     - -3.7
     - +3.05
     - -44.21
     - +6.14
   * - Largest charge over the period (fC)
     - +5.9
     - +8.75
     - -28.63
     - +16.64
   * - DUMP minus VCTRL (mV)
     - +5
     - +38
     - -710
     - +121

Each sample's charge sits on an offset of its own (about +6, -36 and
+11 fC at the middle of its range) that is larger than half the detector's
range. In sample 2 it is about 40 uA over the 0.88 ns pump pulse. DUMP is
pulled away from VCTRL in the same direction in every sample, which points
to the pump's output units, whose difference the DUMP follower carries
outside the pulse. A loop built from these samples would
find no lock point of the sampling detector at any phase. This is a
finding on the pump under mismatch, not on the bench, and it bears on the
loop's dead zone as well.

With the sampler's schematic (``--out build/spur/mismatch``, 06:06 to
06:11 UTC, earlier search) samples 1 and 2 locked at -2.67 and +151.83 ps
and gave -49.23 and -49.12 dBc, and sample 3 failed. The kick run's charges
of those samples were -1.80, -10.06 and +7.84 fC. The extracted sampler has
more devices, and the same sample numbers gave other charges, so the two
sets of samples are not the same draws.

5. Limits of the bench
======================

The first cycle follows the operating point, so its charge holds more than
the memory of a settled cycle (6.16 fC in sample 1, where the sweep gave
about 3.1 fC near that offset), and it is used as it stands. The lock point
is reached to within a few tenths of a femtocoulomb at the nominal point,
and the charge that remains enters the spur through A_q.

The kick is taken at the kick run's offset (-75.5 ps), 35 ps from the lock
offset (-110.5 ps). The kick run precedes the detector run because its
sample sets the search's first aim, so a kick at the lock offset needs a
third run of the whole ring, from its own operating point, after the
detector run. That run was not added, and the kick's change over those
35 ps is not measured.

The bench's CPU time was 133 s with vcmon and 96 s without at ss_125c_1v71
on the extracted sampler, with other simulations on the machine. The earlier
search took 153 s with vcmon in the base run, over the same 86.5 ns of the
detector run. One more search cycle would add 20 ns to that transient.
