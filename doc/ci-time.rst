.. ============================================================================
.. ci-time.rst
.. Step limits of the transient benches and CI time
.. ============================================================================

==============================
caspian-driver: CI time
==============================

1. Step limits
==============

A tracking transient costs what its step limit costs, far more than what its node count costs.
Each transient bench therefore takes the largest step limit that moves its figure by at most
0.1 dB (or 0.1 LSB) against a fine step, at tt and at the bench's worst corner. The sweeps below
were run with ``signoff sim signoff/caspian.toml BENCH --corner CORNER --at tmax=...`` on the
extracted core with the other blocks as schematics, while other simulations shared the 8 cores,
so the seconds are wall time of one ngspice run on a loaded machine.

1.1 thd
-------

The thd record (17 cycles in 1024 points at 4.25 MHz) is resampled linearly from the simulator's
points, so the step also sets a resampling error of (2 pi fin h)^2 / 8 of the tone. The sweep is
given in the following table.

.. list-table::
   :header-rows: 1

   * - Step limit
     - thd_db, tt (dBc)
     - Seconds, tt
     - thd_db, ss_hot (dBc)
     - Seconds, ss_hot
   * - 50 ps
     - -85.704
     - 128
     - -73.242
     - 147
   * - 200 ps
     - -85.704
     - 31
     - -73.242
     - 53
   * - 500 ps
     - -85.705
     - 12
     - -73.243
     - 12
   * - 1 ns
     - -85.708
     - 6
     - -73.244
     - 11
   * - 2 ns
     - refused by the post script (step too coarse for the tone)
     - 3
     -
     -

The bench takes 500 ps, which keeps the resampling error below -90 dBc at every corner. The
model bench's transistor THD run (model/tracking.sp) takes the same step.

1.2 mismatch
------------

The mismatch record holds 7 cycles in 256 points at 4 MHz. Two samples at ss_cold gave the
figures in the following table.

.. list-table::
   :header-rows: 1

   * - Step limit
     - Worst thd_db (dBc)
     - Best thd_db (dBc)
     - offset sigma (mV)
     - Seconds a sample
   * - 50 ps
     - -80.208
     - -81.469
     - 0.316
     - 54
   * - 200 ps
     - -80.209
     - -81.469
     - 0.316
     - 15
   * - 400 ps
     - -80.209
     - -81.469
     - 0.316
     - 7
   * - 500 ps
     - -80.209
     - -81.470
     - 0.316
     - 6
   * - 1 ns
     - -80.400
     - -81.696
     - 0.316
     - 3

A 1 ns step moved the worst sample by 0.19 dB, past the bound, so the bench takes 500 ps.

1.3 step
--------

The step bench runs 301 us with CLK held high. Its figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Step limit
     - tail_lsb, tt
     - tail_lsb, ss_hot
     - Seconds, ss_hot
   * - 50 ns
     - 7.2472
     - 8.4353
     - 6
   * - 200 ns
     - 7.2473
     - 8.4353
     - 2
   * - 1 us
     - 7.2478
     - 8.4353
     - 1
   * - 3 us
     - 7.2478
     - 8.4353
     - 1

The bench keeps its 1 us step. Its cost is already small.

1.4 power
---------

The power bench carries caspian_ready's transistors over 72 settling periods and 16 recorded
periods at tt. Its figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Step limit
     - power_mw, fast
     - Seconds, fast
     - power_mw, low power
     - Seconds, low power
   * - 1/100 of a period
     - 2.4869
     - 243
     - 0.34876
     - 247
   * - 1/25 of a period
     - 2.4868
     - 178
     -
     -
   * - 1/10 of a period
     - 2.4867
     - 174
     - 0.34875
     - 193

The bench takes 1/10 of a period. The logic's edges force short steps whatever the limit, so the
gain is about a quarter of the run.
