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

1.8 ac, bootstrapped variant
----------------------------

No operating point holds the bootstrap charge, so the variant's bandwidth comes from a transient.
After a 30 ns hold phase and a settled track, a 20 mV differential step with a 200 ps edge is
applied at the sources. The frequency response is the ratio of the Fourier transforms of the two
edges (OUTP - OUTN over SRCP - SRCN), each taken exactly from the simulator's piecewise-linear
points, and bw_hz is its -3 dB frequency against the step's own gain. The record must be at rest
before the step and settled at its end, or the figure is refused. The coupling corner still comes
from .ac, with the clock held high as in the transmission-gate bench.

The same deck was run on the transmission-gate variant (bench acstep) beside that variant's .ac
bench, at the chosen step of 50 ps. The two bandwidths are given in the following table (MHz).

.. list-table::
   :header-rows: 1

   * - Corner and mode
     - .ac
     - Step response
     - Difference
   * - tt, fast
     - 257.87
     - 257.93
     - +0.02 %
   * - tt, low power
     - 111.30
     - 111.22
     - -0.07 %
   * - ss_hot, fast
     - 211.15
     - 211.16
     - +0.01 %
   * - ss_hot, low power
     - 91.274
     - 91.256
     - -0.02 %
   * - ff_hot, fast
     - 267.97
     - 268.02
     - +0.02 %
   * - ff_hot, low power
     - 110.55
     - 110.49
     - -0.05 %

The step gain matched the .ac gain at 1 MHz within 0.0002 dB at every point of the table.

The step must be small enough to keep the stack linear. On the transmission-gate variant at tt, a
5 mV, 20 mV and 80 mV differential step gave 257.93, 257.93 and 257.95 MHz in the fast mode, and
111.29, 111.22 and 109.96 MHz in the low-power mode, where the largest step lost 1.2 % against
.ac. The bench keeps 20 mV, 0.07 % below .ac in the low-power mode.

The step limit was swept on the bootstrapped variant. The bandwidths are given in the following
table (MHz, with seconds a run).

.. list-table::
   :header-rows: 1

   * - Step limit
     - tt, fast
     - ss_hot, fast
     - tt, low power
     - ss_hot, low power
   * - 5 ps
     - 283.13 (41 s)
     - 255.20 (41 s)
     -
     -
   * - 10 ps
     - 283.11 (21 s)
     - 255.20 (20 s)
     -
     -
   * - 20 ps
     - 283.10 (11 s)
     - 255.18 (11 s)
     - 126.23 (37 s)
     - 106.04 (40 s)
   * - 50 ps
     - 283.12 (5 s)
     - 255.21 (5 s)
     - 126.25 (15 s)
     - 106.06 (16 s)
   * - 100 ps
     - 283.51 (3 s)
     - 255.58 (3 s)
     - 126.38 (9 s)
     - 106.16 (11 s)
   * - 200 ps
     -
     -
     - 126.90 (5 s)
     - 106.55 (5 s)
   * - 500 ps
     -
     -
     - 129.00 (3 s)
     - 108.48 (3 s)

A longer step raises the figure, by 0.11 to 0.15 % at 100 ps, so the bench takes 50 ps, which stays
within 0.02 % of the finest step. The low-power sweep ran with 150 ns of track before the step and
300 ns after it. Both were then cut to 100 ns and 150 ns, which still hold more than twelve time
constants at 20 MHz, the lowest bandwidth that bw_low allows, and a low-power run at 50 ps takes 9
to 10 s (tt, ss_hot and ff_hot, two at once) against about 5 s in the fast mode.

1.9 thd, bootstrapped variant
-----------------------------

The bench is the transmission-gate thd bench with a 30 ns hold phase at its start. Its step sweep
is given in the following table.

.. list-table::
   :header-rows: 1

   * - Step limit
     - thd_db, tt (dBc)
     - Seconds, tt
     - thd_db, ss_hot (dBc)
     - Seconds, ss_hot
   * - 50 ps
     - -88.228
     - 154
     - -84.121
     - 154
   * - 200 ps
     - -88.228
     - 45
     - -84.122
     - 46
   * - 500 ps
     - -88.229
     - 19
     - -84.122
     - 19
   * - 1 ns
     - -88.232
     - 11
     - -84.125
     - 10

The bench takes 500 ps, as the transmission-gate bench does.

The bench prints the droop of the switch gate over the record, as the fall of GP - SFP (or
GN - SFN, whichever is larger) between the record's first instant and its end, which lie at the
same phase of the tone. The figures of the 500 ps runs are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Vgs at the record's start (V)
     - Droop over the 4 us record (mV)
   * - tt
     - 1.065
     - 3.7
   * - ss_hot
     - 0.966
     - 2.3
   * - ff_hot
     - 1.138
     - 131.1

At ff_hot the gate falls by about 33 mV/us, so the 4 us record is long against the droop: it holds
about 320 fast-mode track phases, each of which loses about 0.4 mV. A record of 5 cycles in 128
points at 4.25 MHz, 1.18 us long after 0.2 us of settling, keeps the harmonics up to the ninth in
distinct bins below Nyquist and cuts the droop at ff_hot to 40.8 mV. A trial of it gave
-88.843 dBc at ff_hot against -88.728 dBc from the full record, and -84.122 dBc at ss_hot from
both, in less than a third of the simulated time. The bench keeps the full record for now, so that
both variants' thd_db come from the same record.

1.10 thd_nyquist
----------------

The Nyquist THD record holds 9 cycles in 256 points at 18.5 MHz after a 30 ns hold phase and
0.2 us of settling, 0.49 us in all. Harmonics 2 to 9 fall in bins 18 to 81, none folded. Starting
the record at 0.1 us or 0.15 us moved thd_db by at most 0.04 dB (tt and ss_hot, bootstrapped
variant). Both variants run the same stimulus and record. The sweep is given in the following
table (thd_db in dBc, seconds a run).

.. list-table::
   :header-rows: 1

   * - Step limit
     - Bootstrapped, tt
     - Bootstrapped, ss_hot
     - Transmission gate, tt
     - Transmission gate, ss_hot
   * - 20 ps
     - -87.433 (68 s)
     - -83.164 (64 s)
     - -76.495 (64 s)
     - -60.758 (64 s)
   * - 50 ps
     - -87.433 (30 s)
     - -83.164 (28 s)
     -
     -
   * - 100 ps
     - -87.429 (15 s)
     - -83.167 (15 s)
     -
     -
   * - 200 ps
     - -87.450 (8 s)
     - -83.163 (8 s)
     - -76.483 (7 s)
     - -60.762 (6 s)

The benches take 200 ps, which moved thd_db by at most 0.02 dB and which the post script's
resampling check still accepts at 18.5 MHz. The bootstrapped bench prints the gate's droop over
its record: 0.73 mV (tt), 0.56 mV (ss_hot) and 17.1 mV (ff_hot).

1.11 mismatch, bootstrapped variant
-----------------------------------

The bench is the transmission-gate mismatch bench with a 30 ns hold phase at its start. Two
samples at ss_cold gave the figures in the following table.

.. list-table::
   :header-rows: 1

   * - Step limit
     - Worst thd_db (dBc)
     - Best thd_db (dBc)
     - offset sigma (mV)
     - Seconds a sample
   * - 50 ps
     - -85.307
     - -85.423
     - 1.405
     - 72
   * - 500 ps
     - -85.308
     - -85.426
     - 1.405
     - 11
   * - 1 ns
     - -84.565
     - -84.787
     - 1.405
     - 7

A 1 ns step moved the worst sample by 0.74 dB, so the bench takes 500 ps. The 30 samples of the row
then took 10 to 12 s each, two at once.

1.12 holdstep, bootstrapped variant
-----------------------------------

The bench holds for 30 ns, tracks until 200 ns, holds again and steps the input at 250 ns. Its
figures are given in the following table (hold_step_mv, seconds a run).

.. list-table::
   :header-rows: 1

   * - Step limit
     - tt
     - ff_hot
   * - 5 ps
     - 2.4170e-5 (81 s)
     - 1.6416e-4 (79 s)
   * - 20 ps
     - 2.4179e-5 (23 s)
     - 1.6413e-4 (20 s)
   * - 50 ps
     - 2.4152e-5 (10 s)
     - 1.6412e-4 (9 s)
   * - 100 ps
     - 2.4178e-5 (6 s)
     - 1.6410e-4 (5 s)

The bench takes 100 ps, which moved the figure by under 0.1 %.

1.13 step, both variants
------------------------

The step bench now starts with a 30 ns hold phase and reads its tail at SFP - SFN, the follower
outputs, behind either sampler. Its step limit stays at 1 us. On the transmission-gate variant at
tt, tail_lsb was 7.2744 LSB before the change and 7.2743 LSB after it. The bootstrapped variant
gave 7.2745 LSB (tt), 8.4362 LSB (ss_hot) and 6.6901 LSB (ff_hot), in 1 to 2 s a run.

1.14 model, bootstrapped variant
--------------------------------

The model bench's two transients of the bootstrapped variant keep the steps of their sweeps,
which the model document records in its section 4.1. The tracking THD run keeps 500 ps, which
moved thd_db by under 0.01 dB against 200 ps at tt and ss_hot (19 to 20 s a run against 45 to
46 s). The switch run keeps 100 ps, which moved Ron at 0.5 V by under 0.01 ohm and the tracking
capacitance by under 0.1 % against 20 ps at tt (6 s a run against 18 s).

1.15 switch, bootstrapped variant
---------------------------------

The variant's switch bench takes a 10 ps step limit on its staircase of samples (four times as
much on the Ron runs) and 100 ps on its clock stops. Against 5 ps, 10 ps moved the span of the
common-mode pedestal by 0.003 mV at tt and 0.005 mV at ff_hot, its part off a straight line by
0.0002 mV, and the stress by under 2 mV, in 28 to 29 s a run against 41 to 42 s. 20 ps moved the
ff_hot span by 0.055 mV. On the stops, 100 ps moved the switch power by under 0.4 % against 50 ps
at tt and ff_hot. The sweep itself is tabulated in the switch sizing note, section 8.7.

2. CI time
==========

The cost of each bench in the spec checks of both variants is given in the following table, from
the clean-clone CI run of 2026-12-22 with up to eight runs at once on 8 cores. Seconds are the
wall time of each run, from its deck's writing to its log's last line, so they grow with the
load. The model, logic and flow commands are not listed.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs, tg
     - Sum (s), tg
     - Longest (s), tg
     - Runs, boot
     - Sum (s), boot
     - Longest (s), boot
   * - startup
     - 10
     - 1,318
     - 152
     - 10
     - 2,259
     - 282
   * - chain
     - 10
     - 1,258
     - 147
     - 10
     - 1,595
     - 200
   * - power
     - 2
     - 525
     - 270
     - 2
     - 715
     - 376
   * - mismatch
     - 30
     - 284
     - 12
     - 30
     - 525
     - 29
   * - clocking
     - -
     - -
     - -
     - 5
     - 782
     - 169
   * - startup_logic
     - 1
     - 301
     - 301
     - 1
     - 385
     - 385
   * - switch
     - 5
     - 85
     - 18
     - 5
     - 159
     - 34
   * - thd
     - 5
     - 110
     - 24
     - 5
     - 113
     - 32
   * - pdlimit
     - 5
     - 29
     - 7
     - 5
     - 173
     - 150
   * - sequencing
     - 5
     - 78
     - 18
     - 5
     - 94
     - 23
   * - holdstep
     - 5
     - 110
     - 23
     - 5
     - 61
     - 24
   * - ac
     - 10
     - 10
     - 1
     - 10
     - 132
     - 32
   * - powerdown
     - 5
     - 57
     - 12
     - 5
     - 85
     - 25
   * - thdnyq
     - 5
     - 38
     - 8
     - 5
     - 71
     - 24
   * - op
     - 10
     - 7
     - 1
     - 10
     - 91
     - 38
   * - step
     - 5
     - 8
     - 2
     - 5
     - 31
     - 21
   * - noise
     - 5
     - 2
     - 1
     - -
     - -
     - -

``make check`` took 1,870 s: 654 s for the transmission-gate run (spec check 579 s, faults
75 s), 1,193 s for the bootstrapped run (spec check 1,072 s, faults 119 s) and 14 s for the
drawn core. That is 70 s over the 30 minutes that CI aims at. The bootstrapped run costs more for
three reasons: its cell adds clock edges to every clocked transient (start-up, chain, power),
its clock-stop bench is new, and at ss_cold its operating points fall back to a 300 us transient
(design failures, section 2.6), which more than doubles each mismatch sample there. The start-up
rows of both variants come first among the rows, because signoff starts runs in their order; an
earlier run with the start-up rows after the variant's own took 2,083 s. The longest single run
was the bootstrapped variant's transistor start-up at tt (385 s).
