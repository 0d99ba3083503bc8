==================================================
Helper loop, bank drivers and control-voltage side
==================================================

1. Design
=========

This note covers the second cut of the frequency-locked helper (``pfd``,
``dzpump``), the band switch drivers (``bankdrv``) and the window monitor
with its presets (``vcmon``). The port lists are those of SSPLL
architecture, section 3, with ``vcmon``'s VC1 port as in the first cut.

The helper loop compares REFD with DIV in two kit flip-flops. UP_ONLY and
DN_ONLY open a pulse to the pump only when the lead exceeds one replica ring
stage, which the loop holds at T_vco/6. The replica stage is driven by the
flip-flop output (UP or DN), which stays high until the reset, so that the
stage's output always makes a full swing. Its squared output is ANDed with
UP_ONLY delayed by two ``buf_1``, which stand for the replica's driver and
squaring inverter. The count is set with the kit cells as drawn (extracted
from the kit's layouts with their junctions and wiring), which slow a
``buf_1`` by more than the replica side's ``buf_4`` and ``inv_2``.

The gate's output sets a latch of three ``nand2_1`` and a ``buf_1``, which
clears once the direct side's first buffer has fallen and the latch's own
output, delayed by the buffer, has risen. UPZ and DNZ, buffered by a
``buf_4`` to the pump and the logic, are therefore whole pulses or none,
at least the latch's set and clear time wide (about 300 ps at tt, 240 ps at
ff and 420 ps at ss, section 3.4). A lead just past the zone's edge thus
gives either nothing or a pulse that the pump passes, and no runt that the
logic's synchroniser could count while the pump gives no charge
(section 5.12).

The pump has 5 output units of 10 uA from IB_FLL, with the switches at the
mirror sources. Its size is set by the charge of the smallest whole pulse.
That charge flows through the filter's resistor and moves the ring's edge,
and the integrating capacitor keeps T_ref / (R C1), about 4%, of that move
as a drift of the edge in every later reference cycle. Five units give 11
to 33 fC for the smallest pulse at the corners and crossings (section 3.4),
so that a pulse from the zone's edge moves the edge back inside the zone
rather than across it, and each such pulse takes a part of the drift away
until the edge stays inside the zone. The up switch is 0.35 um long,
because a 0.15 um PMOS with its gate at VDD leaks about 40 nA/um at 125 C
and that leakage flows on into VCTRL.

Each bank driver slews its gate through 12.5 nA mirror legs into 0.8 pF in
slow mode. Two level detectors on the gate, both built on NMOS thresholds
like the bank switch's own, engage the fast devices once the gate has passed
one threshold above the switch's (rising) or just below it (falling). A gate
at rest is therefore always held by the fast devices, and the legs act only
while a unit moves. Every PMOS that is off while a leg slews is 0.5 um long.

The preset ladder of ``vcmon`` rests at 0 V while idle, which
reverse-biases every preset PMOS by the whole of VDD less VC1 or VCTRL. Each
preset NMOS is a series pair whose middle node is pulled to VDD while idle,
so that the device on the filter side sees a negative gate-source voltage of
the whole of VC1 or VCTRL.

The window comparators sense VC1, the integrating node, which equals VCTRL
in steady state and carries none of the pump ripple. Nothing of them hangs
on VCTRL, so the RC isolation of the earlier cuts and its bypass gates are
gone. The VCTRL preset gates drive C2 alone and are an eighth of their
former width, which leaves 16 fF of junction on VCTRL. The high comparator
keeps its LVT input pair, and the low one has a native pair of the same
size, because an LVT pair at 0.3 VDD does not resolve at ss, -40 C and
1.71 V (section 5.9). Each compares VC1 with its tap of the threshold
ladder (0.3 or 0.7 VDD), which 2 pF holds through the kick.

2. Benches
==========

The benches below were run with ``signoff sim CONFIG BENCH --corner NAME
--samples 0`` on 2026-12-20, with CONFIG a configuration that includes
``signoff/sspll.toml`` and adds the bench entries of section 6 and two
corners of passives against transistors (``ss_125c_1v71_rlo``: ss, 1.71 V,
125 C, res and cap low; ``ff_125c_1v71_rhi``: ff, 1.71 V, 125 C, res and cap
high). The crossings are ``ss_125c_1v71 --at temp=-40`` and
``ff_n40c_1v89 --at temp=125 --at vdd=1.71``, and ff at 125 C and 1.89 V is
``ff_n40c_1v89 --at temp=125``. Every block is a schematic with estimated
wire loads. The leakage, pfd and dead-zone runs of sections 3.1, 3.3 and
3.4 and the release runs of section 3.7 are later ones (2026-12-24), on the
present pfd and dzpump with the kit cells extracted from the kit's layouts;
the other sections keep the runs of 2026-12-20. The ring, sampler, pump and
bias were being changed at the same time by their own work, so figures that
depend on the ring (zone, stage) belong to the ring netlist of the run's
time.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Bench
     - What it runs
     - Prints
   * - ``leakage``
     - bias, the armed idle dzpump and an idle vcmon with VCTRL and VC1
       held at 0.3, 0.5 and 0.7 VDD, one ``op`` each
     - ``leak_vctrl_na`` (net, signed, positive into the filter) at each
       level, and each part
   * - ``pfd``
     - bias and dzpump with its inputs held, output swept over 0.3 to 0.7
       VDD
     - ``i_up_ua``, ``i_dn_ua``, mismatch, ``i_fll_ua`` (weaker direction
       at its worst point) and ``fll_rule_ratio``
   * - ``deadzone``
     - ``benches/fits/deadzone.py``: ring, bias, pfd, dzpump, filter, the
       band nearest 1.0 GHz at 0.5 VDD, REFD-to-DIV skews through kit
       buffers, 40 to 300 ps in 10 ps steps of 4 ns each, then whole
       reference periods at 350 and 550 ps
     - zone edges, T_vco/6, replica delay, pump charge line, least charge
       of a whole pulse, leakage
   * - ``bankdrv``
     - bias and bankdrv into the ring's own bank gates, ring held stopped,
       400 us with fast and slow moves
     - ``fast_settle_ns``, slow ramp and slew, rest error, idle neighbours
   * - ``vcmon``
     - presets, threshold ramps at 50 mV/us into VC1, the kick onto a held
       VCTRL, leakage, and AC runs of filter and idle vcmon against the
       filter alone (1 to 4 MHz, 0.3, 0.5 and 0.7 VDD, clock low and high)
     - settling, trip points, trip delay, kick, leakage, ``zload_pct`` and
       ``zload_deg``
   * - ``settle``
     - ``benches/settle.sp``, the presets of ``vcmon.sp`` alone, 1 us, 4 CPU-s
     - settling of VC1 and VCTRL to 1 mV, preset levels

3. Results
==========

3.1 Leakage onto VCTRL
----------------------

The table below gives the idle leakage in nA, positive into the filter,
from the ``leakage`` bench (``signoff sim signoff/sspll.toml leakage
--corner NAME --samples 0`` on 2026-12-24, five-unit pump, kit cells
extracted). The limit of SSPLL architecture, section 3, is 30 nA at 125 C.
The passives-against-transistors corners are ``ss_125c_1v71_rlo`` (ss,
125 C, 1.71 V, res and cap low), ``ff_125c_1v71_rhi`` (ff, 125 C, 1.71 V,
res and cap high) and ``ff_n40c_1v89_rchigh`` (ff, -40 C, 1.89 V, res and
cap high), in a configuration that includes ``signoff/sspll.toml`` and adds
them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Net, 0.3 VDD
     - Net, 0.5 VDD
     - Net, 0.7 VDD
     - dzpump, 0.3 / 0.7 VDD
     - vcmon on VCTRL, 0.3 / 0.7 VDD
     - vcmon on VC1, 0.3 / 0.7 VDD
     - CPU s
   * - tt_27c_1v80
     - 0.04
     - 0.00
     - -0.04
     - 0.00 / -0.00
     - 0.00 / -0.00
     - 0.03 / -0.03
     - 1.2
   * - ss_125c_1v71
     - 1.03
     - 0.99
     - 0.96
     - 0.07 / 0.06
     - -0.00 / -0.01
     - 0.96 / 0.90
     - 1.3
   * - ff_n40c_1v89
     - 0.04
     - 0.00
     - -0.04
     - 0.00 / -0.00
     - 0.00 / -0.00
     - 0.03 / -0.03
     - 2.0
   * - ff_n40c_1v89 at 125 C, 1.71 V
     - 0.95
     - 0.90
     - 0.03
     - -0.01 / -0.03
     - -0.00 / -0.02
     - 0.96 / 0.08
     - 1.4
   * - ss_125c_1v71 at -40 C
     - 0.04
     - 0.00
     - -0.04
     - 0.00 / -0.00
     - 0.00 / -0.00
     - 0.03 / -0.03
     - 1.2
   * - ff_n40c_1v89 at 125 C, 1.89 V
     - 0.95
     - 0.90
     - 0.52
     - -0.01 / -0.03
     - -0.00 / -0.01
     - 0.97 / 0.56
     - 1.6
   * - ss_125c_1v71_rlo
     - 1.03
     - 0.99
     - 0.95
     - 0.07 / 0.06
     - -0.00 / -0.01
     - 0.96 / 0.90
     - 1.6
   * - ff_125c_1v71_rhi
     - 0.95
     - 0.91
     - 0.04
     - -0.01 / -0.02
     - -0.00 / -0.02
     - 0.96 / 0.09
     - 1.2
   * - ff_n40c_1v89_rchigh
     - 0.04
     - 0.00
     - -0.04
     - 0.00 / -0.00
     - 0.00 / -0.00
     - 0.03 / -0.03
     - 2.4

3.2 Preset settling
-------------------

The table below gives the time from the preset edge until both VC1 and
VCTRL stay within 1 mV of their final value, from the ``settle`` bench on
2026-12-21 with the netlist of section 1 (the two corners of passives
against transistors through a configuration that adds them, as in
section 2). Four reference cycles are 80 ns, and every preset meets them.
With the RC isolation the same presets took up to 106.6 ns (90.1 and
106.6 ns at ss, -40 C).

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.3 to 0.7 VDD, ns
     - 0.7 to 0.3 VDD, ns
     - to 0.5 VDD, ns
     - Levels, share of VDD
   * - tt_27c_1v80
     - 27.6
     - 27.6
     - 30.6
     - 0.301, 0.502, 0.703
   * - ss_125c_1v71
     - 36.4
     - 37.6
     - 40.6
     - 0.301, 0.502, 0.703
   * - ff_n40c_1v89
     - 20.6
     - 19.8
     - 21.6
     - 0.301, 0.502, 0.703
   * - ff_n40c_1v89 at 125 C
     - 20.6
     - 21.6
     - 21.6
     - 0.301, 0.502, 0.703
   * - ff_n40c_1v89 at 125 C, 1.71 V
     - 21.6
     - 22.6
     - 22.6
     - 0.300, 0.500, 0.700
   * - ss_125c_1v71 at -40 C
     - 50.1
     - 37.6
     - 69.8
     - 0.301, 0.501, 0.702
   * - ss_125c_1v71_rlo
     - 23.6
     - 24.6
     - 26.6
     - 0.298, 0.496, 0.694
   * - ff_125c_1v71_rhi
     - 33.3
     - 35.6
     - 36.6
     - 0.303, 0.505, 0.707

3.3 Helper pump current
-----------------------

The table below gives the pump's DC currents from the ``pfd`` bench
(``signoff sim signoff/sspll.toml pfd --corner NAME --samples 0`` on
2026-12-24, five output units, kit cells extracted). The rule of SSPLL
architecture, section 5, needs I_FLL of at least
3 x 1 uA x 20 ns / (409 - 232) ps = 339 uA with the estimate of 1 uA for
the SSPD pump's largest average current. The bench takes that estimate as
``.param sspd_max_ua``, so the ratio can be redone with the measured value
(0.49 to 0.60 uA, which would double the ratios below). The pump is sized
instead by the charge of its smallest pulse (section 1), so the rule is not
met (section 7). The passives-against-transistors corners are those of
section 3.1.

.. list-table::
   :header-rows: 1

   * - Corner
     - IB_FLL, uA
     - Up, uA
     - Down, uA
     - Mismatch, %
     - Window, %
     - I_FLL, uA
     - Rule ratio
     - CPU s
   * - tt_27c_1v80
     - 10.32
     - 52.0
     - 50.0
     - 3.87
     - 5.8
     - 47.1
     - 0.14
     - 0.6
   * - ss_125c_1v71
     - 10.34
     - 53.1
     - 50.0
     - 5.91
     - 4.8
     - 47.6
     - 0.14
     - 0.6
   * - ff_n40c_1v89
     - 10.80
     - 53.3
     - 52.5
     - 1.61
     - 6.9
     - 48.9
     - 0.14
     - 0.5
   * - ff_n40c_1v89 at 125 C, 1.71 V
     - 14.71
     - 74.9
     - 71.4
     - 4.79
     - 4.9
     - 67.9
     - 0.20
     - 0.7
   * - ss_125c_1v71 at -40 C
     - 7.32
     - 36.0
     - 33.9
     - 5.79
     - 6.7
     - 31.6
     - 0.09
     - 0.8
   * - ff_n40c_1v89 at 125 C, 1.89 V
     - 15.12
     - 77.7
     - 75.5
     - 2.84
     - 5.0
     - 71.7
     - 0.21
     - 0.7
   * - ss_125c_1v71_rlo
     - 15.34
     - 78.6
     - 72.6
     - 7.99
     - 4.4
     - 69.4
     - 0.20
     - 0.8
   * - ff_125c_1v71_rhi
     - 9.96
     - 50.7
     - 49.4
     - 2.66
     - 5.3
     - 46.8
     - 0.14
     - 0.6
   * - ff_n40c_1v89_rchigh
     - 7.45
     - 36.5
     - 36.7
     - -0.62
     - 7.8
     - 33.8
     - 0.10
     - 0.8

3.4 Dead zone
-------------

The table below gives the zone edges in REFD-to-DIV skew, at which UPZ or
DNZ first carries a pulse wider than 20 ps (area over VDD), against one
stage of the running ring (T_vco/6) and the replica's own delay, from the
``deadzone`` bench (``signoff sim signoff/sspll.toml deadzone`` with
``--samples 0`` on 2026-12-24, kit cells extracted, latched pfd and
five-unit pump). The sweep's 10 ps grid sets the edges to within 10 ps,
because a latched pulse starts whole. The passives-against-transistors
corners are those of section 3.1.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - Ring, GHz
     - T/6, ps
     - Replica, ps
     - Up edge, ps
     - Down edge, ps
     - Ratios
     - CPU s
   * - tt_27c_1v80
     - 7
     - 1.006
     - 165.7
     - 158.5
     - 161.2
     - 161.2
     - 0.97, 0.97
     - 58.7
   * - ss_125c_1v71
     - 3
     - 0.945
     - 176.4
     - 191.8
     - 177.0
     - 180.7
     - 1.00, 1.02
     - 58.5
   * - ff_n40c_1v89
     - 13
     - 1.024
     - 162.7
     - 145.8
     - 151.1
     - 160.9
     - 0.93, 0.99
     - 65.7
   * - ff_n40c_1v89 at 125 C, 1.71 V
     - 12
     - 1.003
     - 166.2
     - 175.1
     - 180.6
     - 180.7
     - 1.09, 1.09
     - 59.6
   * - ss_125c_1v71 at -40 C
     - 1
     - 0.994
     - 167.6
     - 152.0
     - 192.8
     - 201.0
     - 1.15, 1.20
     - 64.6
   * - ff_n40c_1v89 at 125 C, 1.89 V
     - 13
     - 1.026
     - 162.5
     - 173.4
     - 160.9
     - 160.9
     - 0.99, 0.99
     - 65.5
   * - ss_125c_1v71_rlo
     - 8
     - 0.979
     - 170.2
     - 174.1
     - 170.8
     - 180.7
     - 1.00, 1.06
     - 81.6
   * - ff_125c_1v71_rhi
     - 6
     - 1.001
     - 166.5
     - 191.8
     - 190.7
     - 190.8
     - 1.15, 1.15
     - 60.9
   * - ff_n40c_1v89_rchigh
     - 7
     - 1.005
     - 165.9
     - 159.4
     - 170.9
     - 171.0
     - 1.03, 1.03
     - 92.9

The same runs give the helper pump's charge per cycle as a line against the
lead beyond the zone's opening (the edge less the 20 ps threshold, as the
model counts it), that is its current and its charge at the opening, both
signed into VCTRL, the least charge of a whole pulse in the sweep (one that
reaches 20 ps and swings to 90% of VDD), and the net leakage onto VCTRL at
0.5 VDD. The model takes all three charges. The whole pulses near the edge
were 300 to 310 ps wide at tt, 230 to 250 ps at ff, 290 to 300 ps at ff,
125 C, 1.71 V and 410 to 440 ps at ss and at ss, -40 C (areas over VDD);
one sweep point at ss and one at ss, -40 C lay in the latch's
decision window and gave a partial bump with no charge (29 ps of area and
a 0.41 V peak, 83 ps and 0.88 V).

.. list-table::
   :header-rows: 1

   * - Corner
     - Up, uA
     - Up at opening, fC
     - Up least, fC
     - Down, uA
     - Down at opening, fC
     - Down least, fC
     - Leakage, nA
   * - tt_27c_1v80
     - 54.9
     - 17.2
     - 23.0
     - 49.8
     - -12.6
     - -19.0
     - 0.00
   * - ss_125c_1v71
     - 50.3
     - 22.8
     - 27.6
     - 45.4
     - -18.5
     - -23.9
     - 1.00
   * - ff_n40c_1v89
     - 56.7
     - 13.5
     - 20.1
     - 53.5
     - -10.0
     - -16.5
     - 0.00
   * - ff_n40c_1v89 at 125 C, 1.71 V
     - 76.5
     - 20.4
     - 28.2
     - 73.6
     - -15.6
     - -24.6
     - 0.90
   * - ss_125c_1v71 at -40 C
     - 28.4
     - 19.0
     - 19.5
     - 24.8
     - -15.3
     - -16.7
     - 0.00
   * - ff_n40c_1v89 at 125 C, 1.89 V
     - 79.4
     - 20.1
     - 27.6
     - 73.6
     - -15.1
     - -22.3
     - 0.90
   * - ss_125c_1v71_rlo
     - 72.8
     - 27.8
     - 31.0
     - 64.2
     - -24.9
     - -32.5
     - 0.99
   * - ff_125c_1v71_rhi
     - 53.8
     - 17.4
     - 22.3
     - 49.4
     - -12.5
     - -16.5
     - 0.91
   * - ff_n40c_1v89_rchigh
     - 33.6
     - 14.6
     - 16.2
     - 29.6
     - -10.4
     - -10.7
     - 0.00

The model, gain and loop benches measure the same zone at the lock band and
VCTRL, and print how far the lock point's REFD-to-DIV skew lies inside the
nearer edge (``zone_margin_ps``, rows ``zone_margin``,
``zone_margin_slow_cold`` and ``zone_margin_fast_hot``, at least the 70 ps
of SSPLL architecture, section 5). The figures are in "Loop model and bench",
section 3.15.

3.5 Bank drivers
----------------

The table below gives the bank drivers' figures from the ``bankdrv``
bench. Fast settling is from the T edge to 95% of the swing with the pumps
off. The slow ramps are the shortest and longest 10-90% times of the 15
gates, and the slew is 0.8 VDD over the longest. The rest error is the
largest distance of a gate at rest from its rail in slow mode, and the idle
figure the largest excursion of a neighbour while one unit moves. At ff and
125 C the rising detector trips near 1.04 V, so the rising ramp turns fast
at about 55% of the swing there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast, ns
     - Slow 10-90%, us
     - Slew, mV/us
     - Rest error, mV
     - Idle, mV
     - Static, uA
     - CPU s
   * - tt_27c_1v80
     - 7.1
     - 68.4 / 71.2
     - 20.2
     - 0.003
     - 0.003
     - 32.3
     - 214
   * - ss_125c_1v71
     - 10.7
     - 66.9 / 77.2
     - 17.7
     - 0.001
     - 0.000
     - 25.4
     - 246
   * - ff_n40c_1v89
     - 5.3
     - 60.3 / 64.2
     - 23.5
     - 0.001
     - 0.001
     - 45.4
     - 277
   * - ff_n40c_1v89 at 125 C
     - 6.6
     - 31.8 / 49.9
     - 30.3
     - 0.001
     - 0.001
     - 49.7
     - 262
   * - ff_n40c_1v89 at 125 C, 1.71 V
     - 7.4
     - 32.7 / 46.1
     - 29.7
     - 0.001
     - 0.001
     - 39.3
     - 233
   * - ss_125c_1v71 at -40 C
     - 10.5
     - 91.5 / 141.5
     - 9.7
     - 0.009
     - 0.001
     - 23.1
     - 245
   * - ss_125c_1v71_rlo
     - 8.6
     - 36.5 / 41.7
     - 32.8
     - 0.001
     - 0.001
     - 30.8
     - 192
   * - ff_125c_1v71_rhi
     - 9.5
     - 59.9 / 84.9
     - 16.1
     - 0.002
     - 0.001
     - 34.1
     - 187

3.6 Window comparators
----------------------

The table below gives the ``vcmon`` bench's figures from
``signoff sim signoff/sspll.toml vcmon --corner NAME --samples 0`` on
2026-12-21 with the netlist of section 1, one run a row (the two corners of
passives against transistors through a configuration that adds them). The
trip point is VC1 at the mean of the rising and falling ramp's trips, given
with its error against 0.7 or 0.3 VDD in mV. The delay is the mean time
from VC1 crossing the threshold to VHI or VLO at mid-swing, the larger of
the two comparators, taken from the trips' lag on the 50 mV/us ramps. Half
a reference cycle (10 ns) of it is, on average, the wait for the next
decision. The load is the largest change of magnitude (%) and phase (deg)
of the impedance at VCTRL, filter and idle vcmon against the filter alone,
from 1 to 4 MHz at 0.3, 0.5 and 0.7 VDD with the clock low and high. The
kick is the one-cycle charge swing into a source holding VCTRL at 0.5 VDD,
the leakage the larger idle current onto VCTRL or VC1 at 0.3 and 0.7 VDD,
and the settling the slowest of the bench's three presets to 1 mV. Each
run printed exactly four ramp edges.

.. list-table::
   :header-rows: 1

   * - Corner
     - VHI trip, V (mV)
     - VLO trip, V (mV)
     - Delay, ns
     - Load, % / deg
     - Kick swing, fC
     - Leakage, nA
     - Settling, ns
     - CPU s
   * - tt_27c_1v80
     - 1.2602 (+0.24)
     - 0.5404 (+0.41)
     - 15.1
     - -0.32 / +0.43
     - 0.088
     - 0.03
     - 31.1
     - 126.5
   * - ss_125c_1v71
     - 1.1973 (+0.29)
     - 0.5134 (+0.42)
     - 12.1
     - -0.35 / -0.36
     - 0.063
     - 0.96
     - 41.3
     - 139.4
   * - ff_n40c_1v89
     - 1.3232 (+0.18)
     - 0.5669 (-0.11)
     - 17.9
     - -0.55 / +0.61
     - 0.125
     - 0.03
     - 21.0
     - 149.8
   * - ff_n40c_1v89 at 125 C
     - 1.3232 (+0.15)
     - 0.5669 (-0.15)
     - 17.9
     - -0.50 / +0.59
     - 0.131
     - 0.97
     - 22.3
     - 101.4
   * - ff_n40c_1v89 at 125 C, 1.71 V
     - 1.1967 (-0.31)
     - 0.5129 (-0.13)
     - 8.0
     - -0.50 / +0.60
     - 0.117
     - 0.96
     - 22.9
     - 123.7
   * - ss_125c_1v71 at -40 C
     - 1.1973 (+0.31)
     - 0.5134 (+0.43)
     - 12.3
     - -0.29 / -0.31
     - 0.059
     - 0.03
     - 69.7
     - 133.8
   * - ss_125c_1v71_rlo
     - 1.1967 (-0.28)
     - 0.5129 (-0.11)
     - 8.1
     - -0.59 / +0.68
     - 0.106
     - 0.96
     - 26.3
     - 136.0
   * - ff_125c_1v71_rhi
     - 1.1973 (+0.27)
     - 0.5134 (+0.40)
     - 12.1
     - -0.31 / -0.32
     - 0.070
     - 0.96
     - 35.6
     - 123.9

The second cut's vcmon, run in the same bench through a temporary
configuration that renames it, gave trip delays of 190 to 290 ns, kick
swings of 0.15 to 0.36 fC and loads of -29.7 to -32.0%. It gave 6 to 14
ramp edges at the other corners and no VLO trip at ss, -40 C (section 5.9).
The mean kick is under 0.02 fC a cycle in every run, and VC1 swings by
0.26 to 0.46 mV peak to peak in a cycle (``kick_vc1_uv``). The reference
spur at ss_125c_1v71 (``spur`` and ``spurnovcmon`` benches, 2026-12-21) is
-54.90 dBc with this vcmon and -54.99 dBc without it.

The impedance at VCTRL at 2 MHz, 0.5 VDD and clock low is given below in
kOhm and degrees, from the same runs and from the second cut's runs above.
The last column is that cut's largest change from 1 to 4 MHz. The largest
remaining change, +0.68 deg near 1 MHz, comes from the 0.71 pF of preset
junctions on VC1 (3% of C1).

.. list-table::
   :header-rows: 1

   * - Corner
     - Filter alone
     - Second cut
     - This cut
     - Second cut's load, % / deg
   * - tt_27c_1v80
     - 18.19, -19.1
     - 12.85, -22.4
     - 18.17, -19.0
     - -30.6 / -5.65
   * - ss_125c_1v71
     - 21.38, -19.6
     - 14.76, -21.6
     - 21.35, -19.7
     - -31.4 / -5.36
   * - ff_n40c_1v89
     - 15.50, -20.2
     - 11.23, -24.7
     - 15.48, -20.0
     - -30.2 / -5.51
   * - ff_n40c_1v89 at 125 C, 1.71 V
     - 16.78, -19.7
     - 11.88, -24.7
     - 16.75, -19.5
     - -32.0 / -6.25
   * - ss_125c_1v71 at -40 C
     - 19.74, -19.3
     - 13.97, -21.2
     - 19.72, -19.4
     - -29.7 / -4.80

Every element on VCTRL in the top is listed below with its capacitance and
conductance, from an AC run at 2 MHz of each block alone with its VCTRL
port held at 0.9 V (0.5 VDD, near the lock point of 0.874 V that the spur
bench found at ss) and at 0.54 and 1.26 V. This was a design run at
tt_27c_1v80 on 2026-12-21, one AC deck a block in a command bench of a
temporary configuration, which is not in the repository.
The pump ran on the bias and extracted sampler of the pump bench's leakage
deck with 63 units and its output steered to DUMP, and the ring with its
output parked on 100 Ohm. The conductance is under 0.01 uS where none is
given. In the same run the second cut's vcmon put 951 fF and 19.9 uS on
VCTRL, and this vcmon puts 713 fF (712 to 731 fF) on VC1.

.. list-table::
   :header-rows: 1

   * - Element
     - At 0.5 VDD
     - 0.3 to 0.7 VDD
   * - Filter R (XR1 to XR4), to VC1
     - 18.67 kOhm (53.6 uS)
     - same
   * - Filter C2 (XC2)
     - 700 fF
     - same
   * - SSPD pump output, idle
     - 9.3 fF
     - 9.3 to 14.8 fF
   * - dzpump output, armed and idle
     - 116 fF
     - 116 to 190 fF, 0.58 uS at 0.7 VDD
   * - Ring V-to-I gate (XVI)
     - 3.4 fF
     - 3.4 to 3.5 fF
   * - vcmon preset gates on VCTRL, junctions
     - 15.9 fF
     - 15.9 to 16.2 fF
   * - vcmon bypass gates
     - none
     - 

These runs were of the 56-unit helper pump. The five-unit pump has about
a tenth of its output devices' junctions on VCTRL, and the AC run was not
repeated with it.

3.7 Release and FLL states
--------------------------

The ``helper`` bench (``benches/helper.py``) runs the logic's release and
FLL states on the whole top with every block on transistors, the kit cells
extracted and the SSPD pump off, at N = 20 on the band nearest 1.0 GHz.
VCTRL and VC1 start at the whole top's own 1.0 GHz voltage from the loop
bench's two set-up runs. The divider is released by the first REFD and the
helper armed a cycle later, and REF is placed so that the first DIV lands a
chosen skew from REFD (set from one short calibration release). A pulse is
an UPZ or DNZ area over VDD of at least 20 ps in a cycle, as for the zone
edges. In CI the bench runs 40 helper cycles a start at tt, and the row
``fll_handover`` takes the longest quiet run in them (at least the 32 after
which the logic hands over). The table below is from design runs of
2026-12-24 of 100 helper cycles a start (``signoff sim`` with a
configuration that adds one bench a start with ``--cycles 100``, 3100 to
3640 CPU-s a start with the ring and set-up runs). It gives the cycles that
carried a pulse, the longest quiet run in the first 40, and the cycle at
which the 32nd quiet cycle in a row came, where the logic hands over
(within the FLL step's 200 cycles of SSPLL architecture, section 2).

.. list-table::
   :header-rows: 1

   * - Corner
     - First DIV, ps
     - Cycles with a pulse
     - Quiet run in 40
     - Handover cycle
   * - tt_27c_1v80
     - +451.0
     - 0-2, 48, 93
     - 37
     - 34
   * - tt_27c_1v80
     - -450.5
     - 0-2, 14, 19, 26, 35, 47, 64, 87
     - 11
     - none
   * - ss_125c_1v71
     - +449.6
     - 0-2
     - 37
     - 34
   * - ff_n40c_1v89
     - -450.0
     - 0-3, 14, 18, 24, 33, 48
     - 10
     - 80
   * - ff_n40c_1v89
     - +350.3
     - 0-2, 20, 27, 38
     - 17
     - 70
   * - ff_n40c_1v89 at 125 C, 1.71 V
     - -450.5
     - 0-2, 18, 23, 31, 46
     - 15
     - 78
   * - ff_n40c_1v89 at 125 C, 1.71 V
     - +448.1
     - 0-2, 27, 36, 54, 55
     - 24
     - 87
   * - ss_125c_1v71 at -40 C
     - +453.0
     - 0-2, 36, 49, 61, 74, 87
     - 33
     - 34

At ss the start at -450 ps was not placed: aimed at -450 and -350 ps, the
first DIV came +549.0 and +650.6 ps after REFD, one ring period off, and
the bench stopped. At ff the start at +450 ps was placed at +350 ps by the
bench's retry.

Every run corrects in three or four pulses, each less than the error (from
+451 ps at tt the edge went +365, +243 and +117 ps), with no pulse on the
other side. The charge of that correction leaves the ring off
frequency, and the edge drifts across the zone. At its far edge each
pulse moves the edge 35 to 110 ps back inside the zone and takes part of the
drift away, so the gaps between pulses grow (at ff, -450 ps: 10, 3, 5, 8
and 14 cycles) until a quiet run of 32 comes, 34 to 87 cycles after the
release. At tt from -450 ps the gaps grew from 4 to 22 cycles by cycle 100
without reaching 32: between pulses VCTRL stayed within 0.1 mV while the
edge kept drifting later, so the ring slowed at a fixed VCTRL, as the off
bank units' floating plates would (pending ``bank_plate_drift``); the
cause was not isolated. At ss,
-40 C the helper handed over at cycle 34, after which VCTRL fell back to
0.926 V after each pulse, so a pulse every 12 or 13 cycles followed; what
pulls VCTRL back there with the SSPD pump off was not found.

With the 56-unit pump at tt (design run of 2026-12-23), a start at
+450.9 ps fell into a four-cycle limit cycle with a pulse in each of its 14
cycles; with the ten-unit pump and no latch, runts at the far edge kept a
pulse in most cycles (quiet runs of 8 to 37 in 40 cycles, section 5.12).

4. Fit for the loop model
=========================

``benches/fits/deadzone.py`` provides the functions listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Function
     - Returns
   * - ``measure(work, band, share, vdd, target_ghz=1.0)``
     - ``Zone``: band, up and down zone edges (ps), T_vco/6 and replica
       delay (ps), ring frequency, up and down pump current (uA) and fixed
       charge a pulse (fC), largest wrong-side pulse, and the leakage parts
       (nA); band None picks the band nearest ``target_ghz``
   * - ``measure_leakage(work, share)``
     - leakage of dzpump and of vcmon onto VCTRL and VC1 at one level
   * - ``zone_edge``, ``charge_line``, ``cycle_figures``, ``crossings``
     - the edge and line fits on a run's waves, tested in
       ``tests/test_fits_deadzone.py``

``measure`` runs two ngspice processes: one deck with a ring period run,
then REFD-to-DIV cycles with the ring stopped (fourteen skews each way from
40 to 300 ps in 2.5 ns cycles, and two skews each way in 20 ns cycles, each
repeated so that the measured cycle carries the tails of the one before),
and the small leakage deck. The skew cycles hold the time step to 40 ps
(section 5.11). The bench with its band search took 100 to 124 CPU-s at the
points of section 3.4.

5. Changes and failures
=======================

5.1 Helper pump leaked about 95 nA when hot
-------------------------------------------

The first cut's dzpump leaked 92 to 95 nA into VCTRL and its vcmon -16 to
-47 nA (``leakage`` bench with the first-cut netlists, ff at 125 C and
1.89 V). A device run at the same corner gave 41 nA/um for a 0.15 um PMOS
at zero gate drive, 2.6 pA/um at 0.35 um and 89 pA/um for a 0.15 um NMOS.
The up switch became 0.35 um long. With the first cut's idle ladder at 0 V,
every preset NMOS sat at zero gate drive.

5.2 Pump current below the rule at ss, -40 C
--------------------------------------------

With 40 units (400 uA nominal) the ``pfd`` bench gave 253 uA at ss, -40 C,
because IB_FLL falls to 7.3 uA there. The pump then had 56 units, which
section 5.12 cut to ten.

5.3 Short up pulses swallowed by the pump
-----------------------------------------

With ``and2_2`` and ``clkinv_8`` driving 0.3 pF of up switch gates, a
170 ps UPZ pulse gave no charge (``deadzone`` at tt). The switch gate only
reached 0.56 V. The drive became ``nand2_2``, ``clkinv_4`` and
``clkinv_16``, and the up switch 60 um wide. Section 5.12 cut both to a
tenth.

5.4 Dead zone 1.3 to 1.5 stages
-------------------------------

With the ring's second-cut replica stage the first cut's pfd measured
223 ps against a 152 ps stage at tt (1.47). Three attempts followed, each
run with ``deadzone`` at tt.

#. A squaring inverter that trips near 2/3 VDD and one buffer on the direct
   side: 1.28 (up) and 1.36 (down); with a latch holding the trip, 1.25 and
   1.36; with a stronger skew, 1.36. The replica's output did not reach the
   squaring inverter's threshold for pulses near the edge, because UP_ONLY
   ended before the stage had switched.
#. The replica driven by UP instead of UP_ONLY: with one buffer on the
   direct side the zone read 2.2 stages, with four 0.72 and with three 0.98
   at tt (band 10, 0.97 GHz).
#. Three buffers at ss_125c_1v71 and ff_n40c_1v89, with the ring of the
   same hour: 0.78 to 0.87 and 1.29 to 1.31 of T_vco/6. The direct side's
   gate delays do not follow the replica's slow edge at the slow bands of
   ff at -40 C.

The design of these attempts had three buffers, which section 5.11 cut to
two once the kit cells were simulated as drawn.

5.5 Slow ramp snapped at half swing
-----------------------------------

The first level detectors were ratioed inverters, and at ss_125c_1v71 the
ramp jumped from 50% to 75% of the swing at once (``bankdrv``). An inverter
cannot trip above VDD less a PMOS threshold. The detectors became NMOS
pairs, which trip one threshold above the bank switch's own (1.04 to 1.46 V
over the corners and crossings, with the switch at 0.8 to 2.6 kOhm per um
there).

5.6 Preset settling slow when cold
----------------------------------

The first ladder rested at VDD with 0.35 um PMOS switches. At
ss_125c_1v71 and -40 C the 0.3 to 0.7 VDD preset took 238 ns, because a
0.35 um PMOS is barely above threshold at 0.7 VDD there. The first cut
itself took 130 ns there (``settle`` with the first-cut netlist), a case
that its three corners did not cover. The ladder again rests at 0 V, the PMOS switches
are 0.15 um long and four times wider at the high tap, and the NMOS became
the clamped pair of section 1. The same preset then took 90 ns and the
mid-rail preset 107 ns at ss, -40 C. Without the RC branches on VCTRL they
take 50 and 70 ns (section 3.2).

5.7 Fit too slow
----------------

The first version of the fit took 248 CPU-seconds at tt, with 25 skews each
way in 3 ns cycles, charge cycles of 20 ns at a 50 ps step limit and the
leakage instances in the transient deck. The ring is now stopped through
RSTOP for the skew runs, the leakage runs in its own small deck, the sweep
has nine skews each way and the time step is limited to 1 ns.

5.8 Window comparators loaded the loop filter
---------------------------------------------

The second cut's comparators saw VCTRL through two branches of 80 kOhm and
2 pF, and its VCTRL preset gates were sized to charge them. That vcmon put
951 fF and 19.9 uS on VCTRL at 2 MHz (tt), and the impedance at VCTRL fell
by 29.7 to 32.0% and turned by up to 6.2 deg from 1 to 4 MHz at the three
corners and both crossings (section 3.6). The comparators now sense VC1,
the branches and their bypass gates are gone, and the VCTRL preset gates
are an eighth as wide. vcmon then adds 16 fF to VCTRL, and the impedance
moves by at most 0.59% and 0.68 deg.

5.9 Low comparator dead at ss, -40 C
------------------------------------

At ss, -40 C and 1.71 V the low comparator's LVT pair at 0.3 VDD is barely
on. Its latch nodes fell by only 50 mV in the 10 ns evaluation and VLO never
tripped on the +/-25 mV ramp, both with the second cut's vcmon and with the
first netlist of this change (``vcmon`` at ``ss_125c_1v71 --at temp=-40``).
The low pair became a native device of the same size, which trips within
0.5 mV there. The high pair stays LVT.

5.10 False decisions from trapezoidal steps
-------------------------------------------

With trapezoidal integration at 0.5 to 1 ns steps the latches rang, and
VHI and VLO showed 1 ns glitches and repeated edges on the ramps (15 at ss,
-40 C, where 4 are expected), which moved the trips by several mV. A run at
0.1 ns steps (tt) showed none. The ``vcmon`` bench uses Gear integration and
prints ``ramp_edges`` so that a repeat shows.

5.11 Zone halved and lock point on its edge with the cells as drawn
------------------------------------------------------------------

The kit cells had been simulated from the kit's schematic netlists, which
carry no junction areas or cell wiring. With the cells extracted from the
kit's layouts the ``deadzone`` bench at tt put the edges at 89 and 90 ps
(0.54 of T_vco/6), and the fits' lock point lay 70 ps towards the down
edge, 21 ps inside it (design runs of 2026-12-23, gain bench at tt on the
earlier pfd and pulser). The direct side's ``and2b_1`` and three ``buf_1``
slow by more than the replica side's ``buf_4`` and ``inv_2``, and each
extracted ``buf_1`` costs 68 to 96 ps over the corners and crossings.

The bench itself first read 44 ps at tt, because its 1 ns time step let the
extracted cells' internal nodes ring: a 125 ps UPZ pulse came at 62 ps of
skew and none at 81 ps. Steps of 100, 50, 40 and 20 ps put the tt edge at
106, 102, 88 and 89 ps, so the skew cycles are held to 40 ps, and the sweep
starts at 40 ps so that a narrow zone is measured and not refused.

The direct side was tried with none to three ``buf_1`` at the three corners
and both crossings (deadzone fit on the extracted cells, 2026-12-23). One
gave 1.24 to 1.50 of T_vco/6, two 0.76 to 1.00, and two ``inv_1`` or two
``inv_2`` in place of one ``buf_1`` read as one ``buf_1``. Two buffers are
kept. The lock point is centred by the pulser's REFD path ("Sub-sampling
detector, third cut", section 5.24), and the fits' margin is 95 to 153 ps
("Loop model and bench", section 3.15).

5.12 Helper limit cycle after a release outside the zone
--------------------------------------------------------

With 56 units (about 550 uA, 42 to 64 fC a pulse beyond the current's) a
helper pulse moved the ring's edge by about 2.6 times its width through
the filter's resistor, and its fixed charge alone by about 250 ps. From a
release with the first DIV outside the zone the helper threw the edge
across the whole zone at each pulse and held a limit cycle (section 3.7).
The loop bench's runs all start inside the zone, so none had shown it.
The pump became ten units, about 0.5 ps of edge a ps of pulse and 8 to
17 fC a pulse beyond the current's (deadzone bench, 2026-12-23), and the
first pulses then corrected less than the error.

The ten-unit pump still gave no charge for pulses near the zone's edge.
In the deadzone bench's sweep at tt its up charge was 0 for UPZ areas up to
101 ps and 14 fC at 126 ps, and its down charge 0 up to 71 ps and -5 fC at
97 ps. The zone gate's own output was a runt there (UPZ peaks of 0.3 to
1.6 V): the kit cells' 80 to 100 ps edges leave a short overlap a partial
swing, and the pump's three gates do not pass pulses under about 110 ps.
The logic's synchroniser could count such a pulse while the pump gave no
charge, so at the far edge the helper fired in most cycles without moving
the edge. Three switch drives were tried on the deadzone deck (lighter
gates; DNZ straight onto the down switch gates behind an enable foot; a
hand-sized inverter tripping near 0.6 V on the up side); the best passed
from 87 ps, and none was taken.

The fix is in the detector: a latch on the zone gate's output that clears
only after it has set, so that a pulse is whole or absent (section 1).
Three latches were tried on the deadzone deck at tt (design runs of
2026-12-24): set and cleared by ``nand2_2`` on the loaded UPZ node, which
left runts (the node was too slow to regenerate); cleared one or two
``buf_1`` after the direct side, which left a runt with one buffer and
27 to 46 fC a pulse with two; and the present one, whose clear waits for
its own delayed output. Two ``inv_2`` in parallel on UPZ without a latch
still gave no charge below 101 ps. With the latch the smallest pulse
carried 43 fC at ten units, so the pump became five units (11 to 33 fC,
section 3.4). The deadzone bench's sweep cycles grew from 2.5 to 4 ns,
because at ss, 125 C the latched pulse ends about 2.1 ns into the cycle,
and its grid from 20 to 10 ps, because a whole pulse gives the edge only
to the grid.

6. Bench entries
================

The entries below run the benches of this note. They are in
``signoff/sspll.toml``, with the cell lists that name the kit cells each
one simulates; only ``helper`` has a row.

.. code-block:: toml

   [[bench]]
   name    = "leakage"
   command = "python3 benches/deck.py leakage"
   cell    = ["bias", "dzpump", "vcmon"]

   [[bench]]
   name    = "pfd"
   command = "python3 benches/deck.py pfd"
   cell    = ["bias", "dzpump"]

   [[bench]]
   name    = "deadzone"
   command = "python3 benches/fits/deadzone.py"
   cell    = ["bias", "ring", "pfd", "dzpump", "filter", "vcmon"]

   [[bench]]
   name    = "helper"
   command = "python3 benches/helper.py"
   cell    = ["ring", "bankdrv", "refbuf", "pulser", "sampler", "pump", "filter",
              "divider", "pfd", "dzpump", "bias", "vcmon", "clkbuf"]

   [[bench]]
   name    = "bankdrv"
   command = "python3 benches/deck.py bankdrv"
   cell    = ["bias", "bankdrv", "ring"]

   [[bench]]
   name    = "vcmon"
   command = "python3 benches/deck.py vcmon"
   cell    = ["vcmon", "filter"]

   [[bench]]
   name    = "settle"
   command = "python3 benches/deck.py settle"
   cell    = ["vcmon", "filter"]

7. Open items
=============

The items below are not met or not run.

- The dead zone's down edge is 1.20 of T_vco/6 at ss, -40 C, at the +20%
  limit within the sweep's 10 ps grid (section 3.4); the corners, the
  other crossings and the passives against transistors lie within 0.93
  to 1.15.
- The slow-mode slew rule of the second review's case 2.1 is later work.
  The slow slew is printed but not set from the ring's peak df/dV_gate.
- The window comparators were not run with mismatch, so their input
  offset against the 25 mV at 3 sigma of SSPLL architecture, section 3 is
  not known, for the native low pair in particular.
- The bench with its band search takes 59 to 66 CPU-s, about the 60 of
  the fit's budget, with the skew cycles held to a 40 ps step.
- The helper does not hand over from every release within 40 cycles
  (row ``fll_handover``), and at tt from -450 ps not within 100, because the
  ring slows at a fixed VCTRL between pulses (section 3.7). At ss, -40 C
  VCTRL falls back after each pulse with the SSPD pump off, for a reason
  not found. The start at -450 ps at ss was not placed.
- The helper current meets 0.09 to 0.21 of the rule of SSPLL architecture,
  section 5 (section 3.3).
- The release runs are in CI at tt alone, 40 cycles a start, because each
  start takes about 1200 CPU-s; the other corners and crossings and the
  100-cycle runs are design runs (section 3.7).
- The helper bench's release runs were not run with the passives against
  transistors or at ff, 125 C, 1.89 V; the leakage, pfd and deadzone
  benches were (sections 3.1, 3.3 and 3.4).
