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

The logic's edges force short steps whatever the limit, so a longer step saves at most about a
quarter of the run. These runs drove PD through 1 kohm with a 100 ps edge. Once PD was driven
through its route with a 2 ns edge, the low-power run at 1/10 of a period stopped at 6.3 us with
timestep too small on IBIAS in the first clean-clone CI run, and a second sweep gave the figures
in the following table (tt, low-power mode).

.. list-table::
   :header-rows: 1

   * - Step limit
     - power_mw, low power
   * - 4 ns (1/50 of a period)
     - 0.34885
   * - 8 ns (1/25)
     - stopped at 4.7 us, timestep too small on CLK
   * - 10 ns (1/20)
     - 0.34885
   * - 20 ns (1/10)
     - stopped at 6.3 us, timestep too small on IBIAS

The bench takes 1/50 of a period, the longest step below the first that stopped. With it the runs
gave 2.476 mW in 234 s (fast) and 0.34885 mW in 247 s (low power), two at once.

1.5 chain
---------

The chain's step was swept on a copy of the bench with caspian_buffer alone, whose held samples
do not depend on caspian_ready. The copy ran the same stimulus and record, and the same post
script read it. The figures are given in the following table (sinad_db in dB, seconds a run).

.. list-table::
   :header-rows: 1

   * - Step limit (of a period)
     - tt, fast
     - tt, low power
     - ss_hot, fast
     - ss_hot, low power
     - Seconds, ss_hot fast
   * - 1/200
     - 85.119
     - 98.446
     - 71.781
     - 80.898
     - 64
   * - 1/100
     - 84.780
     - 98.727
     - 71.807
     - 80.890
     - 45
   * - 1/50
     - 85.171
     - 98.399
     - 71.837
     - 80.889
     - 38
   * - 1/25
     - 84.874
     - 98.579
     - 71.828
     - 80.886
     - 34

At ss_hot, the worst corner of the function rows, 1/25 of a period moved sinad_db by 0.05 dB
(fast) and 0.01 dB (low power) against 1/200. At tt the figure lies 29 to 43 dB above the row and
scatters by up to 0.35 dB between neighbouring steps with no trend, the finest step included, so
it cannot resolve 0.1 dB there. The bench takes 1/25 of a period. The same copy ran in 34 to 75 s
against about 4 minutes for the bench with caspian_ready's transistors.

1.6 sequencing, pdlimit and powerdown
-------------------------------------

These benches were swept after the first CI run of this release, which took 779 s in ``make
check`` on a slower day than the 658 s of the run before it. The figures are given in the
following table (seconds a run, three or five at once).

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Corner
     - Fine step
     - Chosen step
     - Coarser step
   * - sequencing, lv_stress_v (V)
     - ss_cold
     - 0.89915 at 50 ns, 66 s
     - 0.89920 at 200 ns, 24 s
     - 0.89938 at 1 us, 10 s
   * - sequencing, vddl_backfeed_ua
     - ff_hot
     - 0.0039446 at 50 ns, 63 s
     - 0.0039446 at 200 ns, 20 s
     - 0.0039446 at 1 us, 7 s
   * - pdlimit, follower_1v9_v (V)
     - ff_hot
     - 1.1465 at 100 ns, 35 s
     - 1.1465 at 1 us, 6 s
     -
   * - powerdown, pd_drift_mv
     - ff_hot
     - 1.17559 at 50 ps, 35 s
     - 1.17565 at 200 ps, 10 s
     - 1.17629 at 1 ns, 3 s
   * - powerdown, lv_stress_v (V)
     - ff_hot
     - 1.33175 at 50 ps
     - 1.33226 at 200 ps
     - 1.33234 at 1 ns
   * - powerdown, lv_stress_v (V)
     - ff_cold
     - 1.33641 at 50 ps
     - 1.33638 at 200 ps
     - 1.33490 at 1 ns

Sequencing takes 200 ns rather than 1 us so that its 1 us supply ramp still holds five points.
At tt the same steps moved no figure by more than 0.1 %.

1.7 start-up
------------

The start-up bench's step is a tenth of a period, held to 5 ns. A fifth of a period in the fast
mode gave the same cycles and stress figures at tt and ff_hot in 172 to 175 s against 154 to
172 s, and a cap of 10 or 20 ns in the low-power mode gave the same figures in 162 to 173 s
against 184 s, because the clock's breakpoints, not the limit, set the step after release. The
step stays. The run after a 1 us wait now runs in the fast mode alone, whose figures were the
larger at every corner in the first CI run (GP 122 to 133 mV off VB 80 periods after release
against 75 to 90 mV in the low-power mode), which took a low-power run at tt from about 160 s to
102 s.

2. CI time
==========

The cost of each bench in the spec check of the caspian configuration is given in the following
table, from the clean-clone CI run of 2026-12-22 with eight runs at once on 8 cores. Seconds are
the wall time of each run, from its deck's writing to its log's last line. The model bench's runs
took about 18 s each (one run alone at ss_hot).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds, all runs
     - Seconds, longest run
   * - startup (caspian_ready in Icarus)
     - 10
     - 1,492
     - 157
   * - chain (caspian_ready in Icarus)
     - 10
     - 900
     - 93
   * - power (caspian_ready as transistors)
     - 2
     - 473
     - 249
   * - mismatch
     - 30
     - 287
     - 11
   * - startup_logic (caspian_ready as transistors)
     - 1
     - 269
     - 269
   * - sequencing
     - 5
     - 220
     - 47
   * - powerdown
     - 5
     - 183
     - 38
   * - thd
     - 5
     - 103
     - 22
   * - pdlimit
     - 5
     - 100
     - 21
   * - holdstep
     - 5
     - 96
     - 20
   * - model
     - 5
     - about 90
     - about 18
   * - switch
     - 5
     - 80
     - 18
   * - flow (several cores)
     - 1
     - 78
     - 78
   * - ac, noise, op, step, logic
     - 31
     - 25
     - 1

The spec check took 572 s and the three circuit and logic faults 66 s. Every run stayed far
below signoff's 30-minute run limit, the longest at 269 s. The start-up and chain benches hold
half of the CPU time: a start-up run simulates a short settled transient and three of 5 to 9 us
(fast) or 19 to 23 us (low power), with a clock edge every period, and the step limit moved their time by under 10 % (a
sweep of the low-power step cap from 5 ns to 20 ns at tt and ff_hot gave 162 to 184 s a run with
the same figures), because the clock's breakpoints set the step. The start-up runs and the
transistor start-up run come first among the project's rows, so that the longest runs start
early.
