=========================
Sampler layout, first cut
=========================

1. Design
=========

The sampler is the project's first drawn block. Every device is a cell from
the kit's generators, placed and wired by a short Magic script for this cell
alone, and ``make gds`` writes the GDS from it. The hold side lies left of
the axis and the reference side mirrors it on the right, so HOLD and REFH
see the same wiring. From the top, each side holds the input pair, the
switch with its dummy, the native follower and the follower's sink. The bias
mirror sits below the sinks on the axis, the reference capacitor lies right
of the reference column with NB's decoupling capacitor under it, and metal3
trunks for VSS and VDD run along both edges, joined by metal2 rails at the
bottom.

The switch and its dummy are one diffusion of three fingers, 2 um wide each.
The outer two fingers are the switch (SMP) and the middle one is the dummy
(SMPB), between the two HOLD columns, so the dummy is exactly half the switch
and shares its drain. The pair sits 0.5 um above the switch's ring, and HOLD
is two via1 on the HOLD columns and one short metal2 riser to the pair's
gate contact. The follower's sources and the sink's drains leave their
devices in metal1 and meet in one bar between the two rows, and the switch's
outer columns drop onto the follower's nearest source column. No bar crosses
a gate of RING or FOUT.

Each device has its own guard ring. The NMOS rings are p-taps tied to the
VSS trunk, XPM's ring is an n-tap on VDD, and each pair device sits in its
own n-well whose n-tap ring carries the source and TAIL. The native
followers keep the thick-oxide and native markers that the generator draws
around each of them, and no marker edge crosses a device.

The devices are placed as listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Devices
     - Drawn as
     - Placement
   * - XM1, XM2
     - pfet_01v8_lvt 2/0.35, one finger
     - top row, gate contacted at the bottom, drain up to DP or DN
   * - XS, XSD and XSR, XSDR
     - nfet_01v8_lvt 2/0.15, three fingers in one diffusion
     - under the pair, drawn upside down so that SMP is on top and SMPB below
   * - XF, XFR
     - nfet_03v3_nvt 2/0.5, five fingers and one
     - under the switches, gates contacted on top
   * - XNF, XNR
     - nfet_01v8 0.5/0.25, twenty fingers and four
     - under the followers, gates joined by a poly bar at the bottom
   * - XNB, XPM
     - nfet_01v8 1/0.5, one finger, and pfet_01v8 4/1, two fingers
     - bottom row, NB on a metal2 riser on the axis
   * - XCR
     - cap_mim_m3_1 8 x 8
     - right of the reference column, bottom plate on the VSS trunk
   * - XCB
     - cap_mim_m3_1 4 x 4
     - under XCR, bottom plate on the VSS trunk, top plate reached in
       metal4 from a via stack on the NB riser

The switches and the mirror are drawn as fingers of the schematic's width,
which LVS merges back into one device, and the sinks' fingers are the
schematic's multipliers.

.. figure:: ../figures/sampler_layout.png

   Drawn layers of the sampler, rendered by ``make layout-plot`` from the GDS
   that ``make gds`` wrote on 2026-12-21 at 06:02 UTC.

2. Bias decoupling
==================

The twenty sinks' gates (NB) see the follower's output swing through their
gate-drain capacitance, and NB's only other load is the 10 uA diode XNB. The
sink current then moves during the aperture and slows the hold node. XCB, a
MIM capacitor from NB to VSS, holds NB still.

Its size was chosen from the sampler bench on the schematic at ss_125c_1v71,
run with ``signoff sim signoff/sampler.toml sampler --corner ss_125c_1v71
--schematic --samples 0 --out build/decap/DIR`` on 2026-12-21 between 05:34
and 05:36 UTC, one size after another. The capacitance is the kit's typical
value. The results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - XCB
     - Capacitance
     - tau, schematic
     - Gain
   * - none
     - 0
     - 34.79 ps
     - 0
   * - 2 x 2
     - 9.5 fF
     - 33.63 ps
     - 1.17 ps
   * - 3 x 3
     - 20 fF
     - 33.08 ps
     - 1.71 ps
   * - 4 x 4
     - 35 fF
     - 32.80 ps
     - 1.99 ps
   * - 6 x 6
     - 77 fF
     - 32.58 ps
     - 2.22 ps
   * - 8 x 8
     - 134 fF
     - 32.52 ps
     - 2.27 ps
   * - 10 x 10
     - 208 fF
     - 32.51 ps
     - 2.28 ps

The 4 x 4 capacitor gives 87% of the gain of the largest, which is why it was
chosen. At ss_125c_1v71 the diode's gm is 74 uS, so NB settles with a time
constant of about 0.9 ns against the 66 fF on NB (XCB, the gates and the
extracted wiring). In a copy of the ss bench deck on the schematic, with VDD
ramped from zero in 1 ns, NB came within 1% of its final value after
126 ns with 4 x 4 and with 8 x 8 and after 138 ns without XCB, because the
bias generator's own start-up sets that time. Both figures lie well within
the 32 reference cycles (640 ns) of the bias step.

3. Area and extraction
======================

XCB lies inside the former outline, so the cell still covers 871.5 um2
(signoff's sampler.area_um2). Magic extracts 63.1 fF of wiring capacitance in
all (sampler.wiring_fF), against 59.8 fF without XCB. The extraction is
capacitance only.

The wiring capacitance on the nets that set the tracking time is given below,
from the netlist that the pex check of ``signoff run signoff/sampler.toml
--only drc,lvs,pex`` wrote on 2026-12-21 at 05:58 UTC. The device
capacitances, XCB's included, are in the device models and are not counted
here.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Net
     - Wiring
     - Largest parts (fF)
   * - RING
     - 2.04 fF
     - VSS 0.97, FOUT 0.68, VDD 0.36
   * - HOLD
     - 1.60 fF
     - FOUT 0.65, TAIL 0.32, VSS 0.25, SMP 0.19, SMPB 0.11, DP 0.06
   * - REFH
     - 1.60 fF
     - REFF 0.65, TAIL 0.32, VSS 0.25, SMP 0.19, SMPB 0.11, DN 0.06
   * - FOUT
     - 7.61 fF
     - VSS 4.25, VDD 0.93, NB 0.78, RING 0.68, HOLD 0.65
   * - REFF
     - 11.27 fF
     - VSS 9.38, REFH 0.65, NB 0.40, VDD 0.39, besides the 134 fF of XCR
   * - SMP
     - 1.86 fF
     - VSS 1.10, HOLD 0.19, REFH 0.19
   * - NB
     - 12.64 fF
     - VSS 9.80, VDD 1.03, FOUT 0.78, IB_SSPD 0.60, REFF 0.40

HOLD and REFH carry the same capacitance part for part, which is the check
that the two sides are mirrored. Only REFF and NB changed with XCB. The
metal4 to the top plate adds 3.4 fF on NB and 0.28 fF between NB and REFF.

4. Tracking on the extracted netlist
====================================

The sampler bench was run on the extracted netlist at the three corners with
``signoff sim signoff/sampler.toml sampler --corner CORNER --samples 0 --out
build/decap/ext_CORNER`` on 2026-12-21 (tt and ss at 05:58 UTC, side by
side, ff at 05:59 UTC). The schematic's figures come from the same bench with
``--schematic`` (ss at 05:35 UTC, tt and ff at 06:02 UTC). The bench prints
one time constant for the rising step and one for the falling step, and the
table gives the larger. The results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14 14 12

   * - Corner
     - tau, extracted
     - tau, schematic
     - HOLD
     - RING input
     - CPU
   * - tt_27c_1v80
     - 28.96 ps
     - 24.62 ps
     - 9.64 fF
     - 6.37 fF
     - 18.5 s
   * - ss_125c_1v71
     - 38.05 ps
     - 32.80 ps
     - 10.00 fF
     - 6.47 fF
     - 16.4 s
   * - ff_n40c_1v89
     - 25.03 ps
     - 20.78 ps
     - 9.26 fF
     - 6.40 fF
     - 19.1 s

The limit of 40 ps holds at every corner, with 1.95 ps to spare at
ss_125c_1v71. The time constant is most sensitive to RING, which the bench
drives through 2.7 kOhm. Before XCB, zeroing single capacitors in a copy of
the ss deck gave about 2.2 ps for each fF from RING to VSS, 1.6 ps/fF on
HOLD, 1 ps/fF from FOUT to NB and 0.35 ps/fF from FOUT to VSS.

The same bench ran on the extracted netlist at the crossings on 2026-12-21
(09:08 UTC), from a copy of the configuration in ``build/lead`` that adds
the two corners of passives against transistors. The results are listed
below, and every one meets 40 ps.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Crossing (``--corner`` and ``--at``)
     - tau
     - HOLD
     - RING input
   * - ss, −40 °C, 1.71 V, high R and C (``ss_125c_1v71 --at temp=-40``)
     - 29.07 ps
     - 10.13 fF
     - 6.00 fF
   * - ff, 125 °C, 1.71 V, low R and C (``ff_n40c_1v89 --at temp=125 --at vdd=1.71``)
     - 31.71 ps
     - 9.50 fF
     - 7.05 fF
   * - ff, −40 °C, 1.89 V, high R and C (``ff_n40c_1v89_rchigh``)
     - 25.08 ps
     - 9.25 fF
     - 6.33 fF
   * - ss, 125 °C, 1.71 V, low R and C (``ss_125c_1v71_rclow``)
     - 35.52 ps
     - 10.20 fF
     - 6.70 fF

Magic's netlist gives the shorted dummy the whole junction of HOLD a second
time. The dummy appears with as = 1.32 um2 and ps = 9.32 um, where its own
columns give 0.33 um2 and 2.33 um, which adds about 1.3 fF to HOLD. With that
one line corrected by hand in a copy of the ss deck, HOLD reads 8.72 fF. That
copy was run before XCB was added, when it gave tau 37.92 ps against
39.87 ps. The signed-off figure is the uncorrected one.

5. Verification
===============

The checks below were run on the final layout on 2026-12-21, each after
``make gds``, the whole run last at 06:07 UTC.

.. list-table::
   :header-rows: 1
   :widths: 44 56

   * - Command
     - Result
   * - ``signoff run signoff/sampler.toml --only drc,lvs,pex``
     - DRC clean in the kit's KLayout deck and Magic's full rules, 14
       devices and 10 ports match, 63.1 fF of wiring
   * - ``signoff run signoff/sampler.toml``
     - PASS, with lef, rebuilt and goals not applicable, spec at 38.05 ps,
       the planted fault caught by LVS and a clean copy passing
   * - ``bash .ci/run`` on a clean clone of commit 83c0cd9
     - SIGNOFF PASS for the sampler: DRC, LVS, 63.09 fF of wiring,
       ``sampler_tau`` of 28.96, 38.05 and 25.03 ps at tt, ss and ff with
       17 to 19 CPU-s a corner, and the planted fault caught by LVS

The planted fault moves the hold-side switch's output wire one column over,
onto a drain column of XF on VDD that has no metal1 contact at that end. The
switch is then cut off from FOUT, and LVS reports the split net.

6. Failures met
===============

The design failures met on the way are listed below with their causes and
fixes.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - LVS found 15 sink devices where 3 were expected, half the gates of
       XNF floating
     - fingers of 0.25 um are contacted on alternate sides even when one
       side is asked for
     - a poly bar joins every finger on the contacted side, and the script
       draws the gate contacts
   * - via.5a, m2.5, via2.5 and m3.4 errors at every via
     - Magic's via sizes include only the minimum surround
     - via pads 0.085 um longer on one axis, via2 and via3 pads 0.5 um
       square
   * - capm.2b_a and capm.11 near XCR, m3.3cd beside the VSS trunk
     - REFF's via stack was 0.7 um from the bottom plate, and the trunk ran
       0.37 um from the plate's wide metal3
     - the via stack moved 1.5 um clear, and the trunk overlaps the bottom
       plate
   * - DRC and LVS passed on a GDS that the script had not written
     - a generator overwrote the script's variable holding the output path,
       and the GDS went elsewhere
     - the path has a name of its own, and ``make gds`` removes the GDS first
       and fails if none is written
   * - RING lacked the follower's gates in LVS
     - the RING label lay past the end of the gate bar
     - the label sits on the bar
   * - tau of 46.8 ps at ss_125c_1v71 on the first floorplan
     - dummies in rows of their own, 7 um of metal2 on HOLD, metal2 bars
       across the follower's and sink's gates, full metal1 on every column
     - switch and dummy in one diffusion right under the pair, outputs in
       metal1 bars between the rows (40.6 ps), then metal1 only where a
       column needs it (39.87 ps)
   * - tau of 39.87 ps at ss_125c_1v71, 0.13 ps under the limit
     - FOUT's swing reached NB through the sinks' gate-drain capacitance,
       and only the diode XNB held NB, so the sink current moved during the
       aperture
     - XCB, 4 x 4 um of MIM from NB to VSS (38.05 ps)

7. In the loop
==============

The sampler has its ``layout`` key in ``signoff/sspll.toml``, so every bench
of the loop's configuration simulates the netlist that signoff extracts from
the GDS, and the runs print the blocks that stay schematic without the
sampler among them. The loop bench was run on the extracted sampler at the
three corners with ``signoff sim signoff/sspll.toml loop --corner CORNER
--samples 0`` on 2026-12-21 (06:09 to 06:57 UTC), on the tree of commit
83c0cd9, and the CI run of that commit (``bash .ci/run`` on a clean clone,
2026-12-21) gave the same figures. They are listed below, with those of the
CI run of commit f79050c on the schematic sampler in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt_27c_1v80
     - ss_125c_1v71
     - ff_n40c_1v89
   * - Model bandwidth, six states (MHz)
     - 2.79 to 3.08 (2.88 to 3.19)
     - 3.26 to 3.61 (3.44 to 3.93)
     - 2.38 to 2.56 (2.66 to 2.87)
   * - Phase margin (deg)
     - 59.4 to 59.9
     - 56.8 to 58.0
     - 59.1 to 59.3
   * - Start error, settling run (ps)
     - 137.78
     - 137.26
     - 140.18
   * - Lock frequency, settling run (ppm)
     - 28.29 (36.1)
     - 30.57 (15.8)
     - 51.87 (29.0)
   * - Lock wander, settling run (ps)
     - 5.39 (7.18)
     - 4.57 (2.81)
     - 9.40 (8.01)
   * - Model agreement (%)
     - 19.74 (17.0)
     - 30.18 (31.4)
     - 13.06 (58.8)
   * - Power, ten transistor cycles (mW)
     - 7.32
     - 5.78
     - 9.51
   * - Correction slope, ten cycles (uV/ps)
     - +12.96
     - +5.26
     - +5.93

Every lock row holds at every corner, the division counts are all 20 and no
helper pulse fires. On the extracted sampler, whose hold tracks 4 to 5 ps
more slowly (section 4), the model's lowest bandwidth is 3% lower at tt, 5%
lower at ss and 11% lower at ff. The trim rule's constant was derived
again from these runs' fits with ``tools/derive_trim_gain.py``:
TRIM_GAIN = 42 keeps every state of N = 18, 20 and 22 at both window ends
between 2.38 and 3.74 MHz with at least 56.3° of margin, and 46 would centre
the range (2.60 to 4.09 MHz, 55.0°). The constant stays at 42, and the filter
is unchanged, because every row met before is still met. At ff the settling
run's wander of 9.40 ps is 0.6 ps inside its row. The settling run there
ends 33 cycles after its start, while the edge still swings through the
loop's last overshoot (−7.6 ps at cycle 19, +4.1 ps at cycle 32).

8. Open points
==============

The double-counted junction of the shorted dummy costs about 2 ps at
ss_125c_1v71 and comes from the extraction, not from the drawn layout. Wire
resistance is not extracted, and the density rules and antennas are not
checked for this cell.
