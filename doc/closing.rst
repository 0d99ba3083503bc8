=========================
Closing order of the loop
=========================

The first cut's loop was first closed with a behavioural stand-in for
every block, one file a block with the leaf's ports, and a runner that
built the loop deck from the real top ``spice/sspll.spice`` and took any
block from ``spice/`` instead of its stand-in (``--real ring,pump``). The
stand-ins were removed with the second cut, whose ports and timing they no
longer matched. The second cut's loop is closed by the edge-by-edge model
(``sspll/model.py``) fitted from the block benches, and this record is kept
for the first cut only.

1. Behavioural loop
===================

The all-behavioural loop locks at every corner. The table below lists the
runs of ``run_loop.py --header HEADER --out DIR`` with each corner's
models.

.. list-table::
   :header-rows: 1

   * - Corner
     - start_error_ps
     - lock_freq_ppm
     - lock_wander_ps
     - skew_ps
     - CPU s
   * - tt_27c_1v80
     - 127.9
     - 5.94
     - 1.18
     - -18.5
     - 37.8
   * - ss_125c_1v71
     - 125.0
     - 3.68
     - 0.92
     - -19.0
     - 38.0
   * - ff_n40c_1v89
     - 125.9
     - 6.69
     - 1.07
     - -17.2
     - 39.2

2. One transistor block at a time
=================================

Each transistor block was then put alone into the behavioural loop at
tt_27c_1v80, with the REF delay of the behavioural loop (18.473 ns). The
swaps were single, not cumulative, and were run before two fixes of the
stand-ins (a DC path on the bank-driver gates and the runner's error
handling). The table below gives the outcome.

.. list-table::
   :header-rows: 1

   * - Transistor block
     - start_error_ps
     - lock_freq_ppm
     - lock_wander_ps
     - skew_ps
     - Outcome
   * - filter
     - 127.9
     - 5.42
     - 1.07
     - -18.6
     - locks
   * - bias
     - 126.0
     - 7.64
     - 1.77
     - -15.6
     - locks
   * - bankdrv
     - 127.5
     - 11.3
     - 2.26
     - -18.2
     - locks
   * - clkbuf
     - 126.4
     - 0.03
     - 0.12
     - -20.7
     - locks
   * - vcmon
     - 124.9
     - 4.76
     - 1.11
     - -17.6
     - locks
   * - dzpump
     - 128.1
     - 1.20
     - 0.24
     - -18.3
     - locks
   * - pfd
     - 124.7
     - 0.48
     - 0.41
     - -16.2
     - locks
   * - refbuf
     - 1.8
     - 3.31
     - 0.67
     - -10.8
     - locks; the fixed REF delay no longer gives a 100 ps start
   * - pulser
     - 107.0
     - 2.57
     - 2.38
     - -218
     - locks; REFD to DIV lies outside the stand-in's 167 ps zone
   * - sampler and pump
     - 283
     - 13.4
     - 8.41
     - -175
     - locks; lock point 155 ps from the stand-ins'
   * - divider
     - 
     - 
     - 
     - 
     - no lock: DIV fired before the first REFD and the FLL drove VCTRL
       to 0 V
   * - ring
     - 
     - 
     - 
     - 
     - not run

The divider swap failed on its start, not on its loop: the stand-in
runner enabled the FLL at t = 0 with the divider's phase left to chance.
The transistor loop bench avoids this by placing the first reference edge
against a ring edge that also clocks DIV (``benches/loop.py``,
``phase_setup``), so that FLL and SSPD agree from the first edge.

3. Whole transistor loop
========================

The whole transistor loop was then closed directly with every block from
``spice/``. Its runs and their figures are in the README's results table
and in ``doc/failures.rst``, section 2.
