==================================
Design failures of the first cut
==================================

Each entry gives what failed, its cause and the fix. Runs are at
tt_27c_1v80 on schematics unless another corner is named.

1. Ring
=======

1.1 Ring slower than its bands needed and nearly deaf to VCTRL
--------------------------------------------------------------
The first ring ran at 0.9 GHz in its fastest band and moved by 80 MHz/V.
The kit's 1.8 V PMOS has a threshold of 0.92 V, so the PMOS starve
device sat at V_SG = 1.37 V and the switch devices, not the starve
devices, set the delay. The starve devices were widened to 48/0.3 um
(PMOS) and 16/0.3 um (NMOS), the switches to 12 um and 4 um (LVT NMOS),
and the bias was mirrored 4:1 from a diode, which made the frequency
follow the starve current.

1.2 Band span and unit size
---------------------------
With 4.8 fF units the seven largest units alone took the ring from
1.37 GHz to 0.53 GHz. A sweep of added load gave T = 0.0112 ns/fF x
(C + 19 fF) for one stage, and the bank was resized from it: 3.36 fF for
unit 0 growing by 6% a unit, and 18 fF of fixed MIM per node.

1.3 K_vco too low for the band overlap
--------------------------------------
With 15 kOhm of degeneration a band spanned 7.7%, only 1.7% more than a
band step. The degeneration was cut to 6.5 kOhm and the fixed current
resistor raised to 4.5 kOhm, giving 17% per band and 216 MHz/V at 1 GHz.

2. Pulser and detector
======================

2.1 Pump pulse swallowed by the replica stages
----------------------------------------------
The four replica stages timed the pump pulse from the hold phase, which
is low only for the 250 ps aperture. Four slow stages do not pass such a
short pulse, so PMP never ended reliably. The timing input now rises at
the sampling instant and falls after REFS falls, half a cycle later.

2.2 Pump pulse at the start of the aperture
-------------------------------------------
Gating the timing input with REFS let a 50 ps pump pulse through while
the hold phase was still high, that is with the previous cycle's held
value. It is gated with REFS delayed by six inverters instead.

2.3 Gated tail too slow for a 0.7 ns pulse
------------------------------------------
With the tail switched by PMP, the load diode of the side that had been
off needed about 1 ns to come up, longer than the pulse, and the charge
per cycle depended on the previous cycle. The pair now runs continuously
and only the output sources are pulsed.

2.4 Slow pull-in from a start outside the detector's linear range
-----------------------------------------------------------------
With an NMOS pair of 4/0.5 um at 10 uA a side, the detector was linear
over only +/-25 ps of ring phase and gave 2.4 fC a cycle in saturation.
From a 117 ps start the phase moved by about 5 ps a cycle, and the loop
settled only after about 1000 ns of the 1500 ns run. The pair became LVT
2/1 um, the tail 80 uA and the load diodes 20 units, and the same start
settled in about 450 ns (600 ns runs at tt).

2.5 Static lock offset against the sampling instant
---------------------------------------------------
Both loops settled with the ring's edge about 80 ps before the sampling
instant. Clamping the pump's output sources to their gates between pulses
was tried first, on the view that their charge set the offset. The offset
stayed at 83 ps and the pull-in slowed, so the clamps were not kept. The
offset is the hold node's lag behind the ring through the switch's
on-resistance, which the REFD replica does not copy (finding D2 of the
design review).

3. Benches
==========

3.1 Time step capped by the print step
--------------------------------------
``tran 5p`` caps ngspice's step at 5 ps, and a 240 ns detector run took
157 s. The benches use ``tran 20p`` (``tran 10p`` for the ring sweep),
which meets the 50 steps a cycle that frequency needs.

3.2 Ring sweep inside the whole top
-----------------------------------
A ring sweep through the whole top took about 22 s a point, because the
bank drivers, comparators and PFD are evaluated while idle. The ring
bench instantiates only the ring and the blocks on its nodes, and each
run lasts one settling nanosecond and two periods.

3.3 Ring sweep too short at the slow corner
-------------------------------------------
At ss_125c_1v71 the fastest band runs at 1.05 to 1.16 GHz, and a stop
time estimated from the typical corner ended before the fourth rising
edge. The estimate was lowered to 0.4 GHz in band 15, and the period is
taken between the second and third rising edges.

3.4 Lock frequency read from whole ring periods
-----------------------------------------------
The first lock measurement counted whole ring periods between the first
and last crossings inside the ten-cycle window. The pump's kick makes the
ring's period vary within each reference cycle, so the part-periods left
out at the two ends differ from the mean, and a loop locked to 0.9 ps of
wander read 53 ppm. The ring's phase is now interpolated at the two
reference edges that bound the window, which reads 4.6 ppm on the same
record.

3.5 Lock measurement refused a slow ring near half a period
-----------------------------------------------------------
The lock figures took the ring crossing nearest each reference edge and
refused one further than half a nominal period away. With the sampling
instant 465 ps after REF, a ring 0.06% slow put the nearest crossing
500.3 ps away and the measurement failed on a valid record. A reference
edge now needs ring crossings on both sides of it, at most 1.5 periods
apart.

3.6 FLL pumping from the operating point
----------------------------------------
At ss_125c_1v71 the operating point left the PFD's DN flop set, so DNZ
was high from t = 0 and the FLL pump pulled VCTRL from its 0.924 V preset
to 0.475 V before the first reference edge. The loop still locked, but
through the FLL rather than from near lock, and the start error read
421 ps (first CI run). With the FLL armed late, the next CI run started
at 201 ps from lock and locked from there. The bench now arms FLL_EN 1 ns before the first reference edge,
as the logic does at a handover, and the PFD is held in reset until
then.

4. Divider
==========

4.1 Charge sharing in the TSPC cells
------------------------------------
The first divider divided by 24 for N = 20, because cell outputs drifted
to 1.5 V and 0.2 V and cell 3 toggled falsely. The clock device sat at
the far end of each stack, and the stack's middle nodes shared charge
onto the output when a data input switched. The clock device now sits
next to the output node in both stages.

4.2 Slow modulus path in cell 0
-------------------------------
N = 19 failed at 2.8 GHz because the modulus path through cell 1 and an
inverter reached only 1.06 V by the next clock edge. The cells now
alternate the modulus polarity and the inverter is gone, which raised the
limit to about 3.6 GHz at tt.

4.3 Glitch on the active-low modulus signal
-------------------------------------------
The active-low modulus signal dipped to 0.5 V at every clock edge and M1,
which feeds the retiming flop, glitched at ss. The output stage pulled
down before its precharged node had discharged. The precharged stage's
pull-down was widened to 2 um and the output stack narrowed to 1 um.

5. Phase detector and FLL pump
==============================

5.1 Runt dead-zone pulses
-------------------------
With a NOR and a buffer forming UPZ, a 300 ps lead gave a 0.98 V pulse
that never switched the pump, and the zone read 100 ps wide. A NAND and
an inverter with matched buffers on the direct side replaced them.

5.2 Up and down currents 16% apart
----------------------------------
One replica switch carried the current of two reference devices, giving
81 uA up against 70 uA down. One replica switch per reference device
brought the mismatch to 2.3%.

5.3 Bias gates kicked by the pump's switching
---------------------------------------------
The source nodes' swing kicked the undecoupled IB_FLL and NB gates, and
the peak current reached only 21 uA. A 0.8 pF MIM on each gate fixed it.

5.4 Dead zone 2.3 times the replica stage
-----------------------------------------
With the ring's real replica stages the zone measured +/-400 ps against a
172 ps stage (``deadzone`` at tt), close to the SSPD's capture boundary.
The replica stage's input is a ring stage's gate, about 20 fF, not the
3 fF first assumed, and a ``buf_1`` drove it with a 262 ps edge. The
drivers became ``buf_4``, and the same bench then measured +/-246 ps
against a 161 ps stage, with a 68 ps edge on the stage's input.

6. Bias and window monitor
==========================

6.1 Bias current low
--------------------
With two filter segments (9.35 kOhm) the beta multiplier gave 6.9 to
7.2 uA. The resistor became 1.5 segments (7.0 kOhm), giving 9.9 to
10.3 uA over the corners.

6.2 Preset settling of 270 to 420 ns
------------------------------------
The preset also had to charge the comparators' 80 kOhm, 2 pF isolation,
and VCTRL sagged and recovered with a 160 ns time constant. Gates now
bypass the isolation while PRE_EN is high, the comparator clock is held
off then, the ladder went from 930 to 620 Ohm and the VC1 switches to 15
fingers.

6.3 VHI never tripped within 25 mV
----------------------------------
One isolation node served both comparators and took twice the tap's
kick, and a NAND latch loaded the comparator outputs unequally. Each
comparator got its own RC, and matched inverters with a NOR latch follow
it.

6.4 Preset levels low
---------------------
The ladder's top switch was part of the divider, and the presets came
out at 0.290, 0.483 and 0.676 VDD. A shortened top unit and a wider
switch brought them to 0.301, 0.502 and 0.703 VDD.

7. Output buffer and bank drivers
=================================

7.1 Slow-mode ramp lopsided at ss_125c_1v71
-------------------------------------------
The PMOS bypass and switch at 0.15 um leak about 6 nA/um at 125 C,
comparable to the 12.5 nA slow-mode leg, and the rise and fall ramps
differed by a factor of four. Both PMOS moved to 0.3 um.

7.2 Fast-mode settling marginal at ss
-------------------------------------
Two 0.3 um PMOS in series settled 1 pF in 17 ns. They were widened to
8 um with the NMOS at 1.5 um, giving 9.0 ns.

7.3 Buffer duty cycle off centre
--------------------------------
The first stage's threshold and the chain's rise and fall skew put the
duty cycle at 47.2 to 51.9% over the corners. A first NMOS of 0.46 um
centres the spread at 48.3 to 52.4%.

8. Behavioural stand-ins
========================

8.1 Divider swap did not lock
-----------------------------
With the FLL enabled at t = 0, the transistor divider fired DIV on ring
edges 1 and 4, before any REFD. That set DN, and the FLL pump drove
VCTRL to 0 V. The transistor loop bench places its first reference edge
against a ring edge that also clocks DIV, so that both detectors agree at
the start.

8.2 Operating point without the initial conditions
--------------------------------------------------
With the real divider, ngspice fell back to a transient operating point,
which drops ``.ic``, and VCTRL started at 0.771 V instead of its preset.
The bank-driver stand-in's gate nodes had no DC path. They got 1 GOhm to
ground, and the runner now fails when VCTRL at t = 0 is more than 5 mV
from its preset.
