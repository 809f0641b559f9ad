.. ============================================================================
.. ci-time.rst
.. Step limits, reltol and CI time of the benches
.. ============================================================================

==============================
caspian-driver: CI time
==============================

1. Step limit and reltol
========================

A tracking transient costs what its step limit and its reltol cost, far more than what its node
count costs. Each transient bench therefore takes the largest step limit and the largest reltol
that move its figure by at most 0.1 dB or 0.1 LSB against the finest setting, at tt and at the
bench's worst corner. A count of periods must not change, a voltage must not move by more than 1 mV
and a power by more than 0.1 %. The header of every deck sets gear with reltol 1e-4, and a deck's
own ``.options reltol=...`` line, which ngspice reads after the header, sets the bench's own value.

Every figure below comes from the extracted core with the other blocks as schematics. The step
sweeps were timed as the wall time of one ngspice run while other simulations shared the 8 cores
(wall). The reltol sweeps were timed as the user and sys time of one ``signoff sim ... -j 1`` run,
which includes about 3 s for the core's extraction (CPU), on the same shared machine. Each table
names its runs, and a run's corner and mode are those of its row.

1.1 startup and startup_logic
-----------------------------

The figures are startup_cycles (periods), startup_ready (LSB) and the stress row read from the same
runs (boot_stress_startup_v or lv_stress_startup_v, V). The step is a tenth of a period, held to 5
ns. The step rows ran ``signoff sim signoff/caspian.toml startup --corner CORNER --at speed=0,1``
on the transmission-gate variant. The reltol rows ran ``signoff sim signoff/caspian.toml [-D
sampler=boot] startup --corner CORNER --at speed=S -j 1``. At reltol 1e-3 the start from the
power-down input limit counted 2 periods at ff_cold, because its first sample lies near the 1 LSB
band.

The sweeps are given in the following table (cycles, ready error in LSB, stress in V).

.. list-table::
   :header-rows: 1

   * - Step limit
     - reltol
     - Corner and mode
     - Figure
     - Change
     - Seconds a run
   * - 1/10 of a period
     - 1e-4
     - tt and ff_hot, fast
     - cycles and stress
     - reference
     - 154 to 172 (wall)
   * - 1/5 of a period
     - 1e-4
     - tt and ff_hot, fast
     - cycles and stress
     - none
     - 172 to 175 (wall)
   * - 5 ns
     - 1e-4
     - low power
     - cycles and stress
     - reference
     - 184 (wall)
   * - 10 or 20 ns
     - 1e-4
     - low power
     - cycles and stress
     - none
     - 162 to 173 (wall)
   * - 1/10, 5 ns cap
     - 1e-4
     - tt, fast, bootstrapped
     - 1, 0.0043, 1.25594
     - reference
     - 218 (CPU)
   * - 1/10, 5 ns cap
     - 3e-4
     - tt, fast, bootstrapped
     - 1, 0.0024, 1.25611
     - 0, -0.002, +0.17 mV
     - 156 (CPU)
   * - 1/10, 5 ns cap
     - 1e-3
     - tt, fast, bootstrapped
     - 1, 0.0141, 1.25570
     - 0, +0.010, -0.24 mV
     - 121 (CPU)
   * - 1/10, 5 ns cap
     - 3e-4, READY apart
     - tt, fast, bootstrapped
     - 1, 0.0014, 1.25611
     - 0, -0.003, +0.17 mV
     - 133 (CPU)
   * - 1/10, 5 ns cap
     - 1e-4
     - tt, low power, bootstrapped
     - 1, 0.0037, 1.25593
     - reference
     - 170 (CPU)
   * - 1/10, 5 ns cap
     - 1e-4
     - ff_cold, fast, bootstrapped
     - 1, 0.0066, 1.37958
     - reference
     - 192 (CPU)
   * - 1/10, 5 ns cap
     - 3e-4
     - ff_cold, fast, bootstrapped
     - 1, 0.0031, 1.37951
     - 0, -0.003, -0.07 mV
     - 149 (CPU)
   * - 1/10, 5 ns cap
     - 1e-3
     - ff_cold, fast, bootstrapped
     - 2, 0.0291, 1.37949
     - +1, +0.023, -0.09 mV
     - 102 (CPU)
   * - 1/10, 5 ns cap
     - 3e-4, READY apart
     - ff_cold, fast, bootstrapped
     - 1, 0.0006, 1.37921
     - 0, -0.006, -0.37 mV
     - 139 (CPU)
   * - 1/10, 5 ns cap
     - 1e-4
     - ff_cold, low power, bootstrapped
     - 1, 0.0106, 1.37958
     - reference
     - 148 (CPU)
   * - 1/10, 5 ns cap
     - 1e-3
     - ff_cold, low power, bootstrapped
     - 1, 0.0305, 1.37944
     - 0, +0.020, -0.14 mV
     - 82 (CPU)
   * - 1/10, 5 ns cap
     - 1e-4
     - tt, low power
     - 1, 0.0074, 1.22685
     - reference
     - 124 (CPU)
   * - 1/10, 5 ns cap
     - 3e-4
     - tt, low power
     - 1, 0.0231, 1.22676
     - 0, +0.016, -0.09 mV
     - 86 (CPU)
   * - 1/10, 5 ns cap
     - 1e-4
     - ff_cold, fast
     - 1, 0.0090, 1.34461
     - reference
     - 148 (CPU)
   * - 1/10, 5 ns cap
     - 3e-4
     - ff_cold, fast
     - 1, 0.0162, 1.34445
     - 0, +0.007, -0.16 mV
     - 110 (CPU)
   * - 1/10, 5 ns cap
     - 1e-4
     - ff_cold, low power
     - 1, 0.0080, 1.34462
     - reference
     - 108 (CPU)
   * - 1/10, 5 ns cap
     - 3e-4
     - ff_cold, low power
     - 1, 0.0100, 1.34440
     - 0, +0.002, -0.22 mV
     - 90 (CPU)
   * - 1/10, 5 ns cap
     - 3e-4, READY apart
     - ff_cold, low power
     - 1, 0.0000, 1.34309
     - 0, -0.008, -1.53 mV
     - 70 (CPU)

The bench takes reltol 3e-4, which kept the count and moved the ready error by at most 0.016 LSB
and the stress by at most 0.22 mV.

With an adc_bridge in the circuit, ngspice takes about 1.7 times the steps (section 1.2), so the
start from 0 V, the only one that carries caspian_ready in Icarus, took 27,758 time points against
16,540 for the start from the power-down input limit (bootstrapped variant, tt, fast mode, reltol
1e-4). READY depends on CLK, SPEED and PD alone, so a trial ran caspian_ready alone on the pins for
READY's rise and parked READY in every start (rows marked READY apart). The counts held and READY
rose within 0.001 period of its edge, but the track cell's stress after release fell by 1.3 mV at
ff_cold in the low-power mode, because the denser steps of the run with the bridge had caught its
peak (design failures, section 1.38). The bench keeps caspian_ready in Icarus in its first start.

The startup_logic bench runs the same start from 0 V once at tt, with caspian_ready as transistors.
Its figure is startup_ready_logic (LSB), and it has no count of periods. The runs were ``signoff
sim signoff/caspian.toml [-D sampler=boot] startup_logic --corner tt --at speed=1 -j 1``, given in
the following table.

.. list-table::
   :header-rows: 1

   * - Step limit
     - reltol
     - Corner and mode
     - Figure
     - Change
     - Seconds a run
   * - 1/10
     - 1e-4
     - tt, fast, bootstrapped
     - 0.0062
     - reference
     - 371 (CPU)
   * - 1/10
     - 1e-3
     - tt, fast, bootstrapped
     - 0.0008
     - -0.005
     - 172 (CPU)
   * - 1/10
     - 1e-4
     - tt, fast
     - 0.0010
     - reference
     - 248 (CPU)
   * - 1/10
     - 1e-3
     - tt, fast
     - 0.0053
     - +0.004
     - 163 (CPU)

The bench takes reltol 1e-3.

1.2 chain
---------

The figure is sinad_db (dB). The step was swept on a copy of the bench with caspian_buffer alone,
whose held samples do not depend on caspian_ready, with the same stimulus, record and post script,
on the transmission-gate variant. The reltol rows ran ``signoff sim signoff/caspian.toml -D
sampler=boot chain --corner CORNER --at speed=S -j 1``, and those marked from the kit notes ran the
same bench at that time. At tt the figure lies 29 to 43 dB above the row and scatters by up to 0.35
dB between neighbouring steps with no trend, so only ss_hot, the worst corner, resolves 0.1 dB.

The sweeps are given in the following table (sinad_db in dB).

.. list-table::
   :header-rows: 1

   * - Step limit
     - reltol
     - Corner and mode
     - Figure
     - Change
     - Seconds a run
   * - 1/200 of a period
     - 1e-4
     - tt, fast
     - 85.119
     - reference
     -
   * - 1/100
     - 1e-4
     - tt, fast
     - 84.780
     - -0.34
     -
   * - 1/50
     - 1e-4
     - tt, fast
     - 85.171
     - +0.05
     -
   * - 1/25
     - 1e-4
     - tt, fast
     - 84.874
     - -0.25
     -
   * - 1/200
     - 1e-4
     - tt, low power
     - 98.446
     - reference
     -
   * - 1/100
     - 1e-4
     - tt, low power
     - 98.727
     - +0.28
     -
   * - 1/50
     - 1e-4
     - tt, low power
     - 98.399
     - -0.05
     -
   * - 1/25
     - 1e-4
     - tt, low power
     - 98.579
     - +0.13
     -
   * - 1/200
     - 1e-4
     - ss_hot, fast
     - 71.781
     - reference
     - 64 (wall)
   * - 1/100
     - 1e-4
     - ss_hot, fast
     - 71.807
     - +0.03
     - 45 (wall)
   * - 1/50
     - 1e-4
     - ss_hot, fast
     - 71.837
     - +0.06
     - 38 (wall)
   * - 1/25
     - 1e-4
     - ss_hot, fast
     - 71.828
     - +0.05
     - 34 (wall)
   * - 1/200
     - 1e-4
     - ss_hot, low power
     - 80.898
     - reference
     -
   * - 1/100
     - 1e-4
     - ss_hot, low power
     - 80.890
     - -0.01
     -
   * - 1/50
     - 1e-4
     - ss_hot, low power
     - 80.889
     - -0.01
     -
   * - 1/25
     - 1e-4
     - ss_hot, low power
     - 80.886
     - -0.01
     -
   * - 1/25
     - 1e-4
     - tt, fast, bootstrapped
     - 87.24 (kit notes)
     - reference
     -
   * - 1/25
     - 3e-4
     - tt, fast, bootstrapped
     - 87.164
     - -0.08
     - 96 (CPU)
   * - 1/25
     - 1e-3
     - tt, fast, bootstrapped
     - 87.07 (kit notes)
     - -0.17
     - 42 % below 1e-4
   * - 1/25
     - 1e-4
     - ss_hot, fast, bootstrapped
     - 83.598
     - reference
     - 136 (CPU)
   * - 1/25
     - 3e-4
     - ss_hot, fast, bootstrapped
     - 83.458
     - -0.14
     - 105 (CPU)
   * - 1/25
     - 1e-3
     - ss_hot, fast, bootstrapped
     - 83.41 (kit notes)
     - -0.19
     -
   * - 1/25
     - 1e-4
     - ss_hot, low power, bootstrapped
     - 90.774
     - reference
     - 139 (CPU)
   * - 1/25
     - 3e-4
     - ss_hot, low power, bootstrapped
     - 90.070
     - -0.70
     - 99 (CPU)

The bench keeps 1/25 of a period and reltol 1e-4, because 3e-4 moved sinad_db at ss_hot by 0.14 dB
in the fast mode and 0.70 dB in the low-power mode.

The co-simulated caspian_ready costs more than a third of a chain run. With READY parked (ready_rtl
set to 0 in a copy of the bench), a run at tt in the fast mode on the transmission-gate variant
took 52.8 CPU seconds and 148 time points a period against 83.6 s and 254 points a period with
Icarus, and sinad_db was 85.18 against 84.92 dB. The adc_bridge alone gives the same rise: in a
plain RC deck with a clock, an adc_bridge and an inverter took 16,942 points against 9,897 without
them, and ngspice then grows each step more slowly after the clock's breakpoints. A bridge delay of
1 ns in place of 1 ps gave 87.0 s, the same as 1 ps.

1.3 power
---------

The figure is power_mw (mW) at tt, the row's only corner. The first step rows drove PD through 1
kohm with a 100 ps edge and the later ones through its route with a 2 ns edge, where some steps
stopped with timestep too small (design failures, section 1.36). The step rows ran ``signoff sim
signoff/caspian.toml power --corner tt --at speed=0,1`` on the transmission-gate variant, and the
reltol rows ``signoff sim signoff/caspian.toml [-D sampler=boot] power --corner tt --at speed=S -j
1``.

The sweeps are given in the following table (power_mw in mW).

.. list-table::
   :header-rows: 1

   * - Step limit
     - reltol
     - Corner and mode
     - Figure
     - Change
     - Seconds a run
   * - 1/100 of a period
     - 1e-4
     - fast, 1 kohm PD
     - 2.4869
     - reference
     - 243 (wall)
   * - 1/25
     - 1e-4
     - fast, 1 kohm PD
     - 2.4868
     - -0.004 %
     - 178 (wall)
   * - 1/10
     - 1e-4
     - fast, 1 kohm PD
     - 2.4867
     - -0.008 %
     - 174 (wall)
   * - 1/100
     - 1e-4
     - low power, 1 kohm PD
     - 0.34876
     - reference
     - 247 (wall)
   * - 1/10
     - 1e-4
     - low power, 1 kohm PD
     - 0.34875
     - -0.003 %
     - 193 (wall)
   * - 1/50 (4 ns)
     - 1e-4
     - low power
     - 0.34885
     - reference
     -
   * - 1/25 (8 ns)
     - 1e-4
     - low power
     - stopped at 4.7 us on CLK
     -
     -
   * - 1/20 (10 ns)
     - 1e-4
     - low power
     - 0.34885
     - none
     -
   * - 1/10 (20 ns)
     - 1e-4
     - low power
     - stopped at 6.3 us on IBIAS
     -
     -
   * - 1/50
     - 1e-4
     - fast, bootstrapped
     - 2.48969
     - reference
     - 311 (CPU)
   * - 1/50
     - 3e-4
     - fast, bootstrapped
     - 2.48923
     - -0.02 %
     - 226 (CPU)
   * - 1/50
     - 1e-3
     - fast, bootstrapped
     - 2.48896
     - -0.03 %
     - 147 (CPU)
   * - 1/50
     - 1e-4
     - low power, bootstrapped
     - 0.35082
     - reference
     - 360 (CPU)
   * - 1/50
     - 3e-4
     - low power, bootstrapped
     - 0.350623
     - -0.06 %
     - 246 (CPU)
   * - 1/50
     - 1e-3
     - low power, bootstrapped
     - 0.350322
     - -0.14 %
     - 173 (CPU)
   * - 1/50
     - 1e-4
     - fast
     - 2.47604
     - reference
     - 246 (CPU)
   * - 1/50
     - 1e-3
     - fast
     - 2.47555
     - -0.02 %
     - 143 (CPU)

The bench takes 1/50 of a period and reltol 3e-4. reltol 1e-3 moved the low-power figure by 0.14 %,
past the 0.1 % bound.

1.4 mismatch
------------

The figure is the worst thd_db (dBc) of two samples at ss_cold, the row's corner, with the best
sample and the offset sigma beside it. The record holds 7 cycles in 256 points at 4 MHz, and the
bootstrapped bench adds a 30 ns hold phase. The runs were ``signoff sim signoff/caspian.toml [-D
sampler=boot] mismatch --corner ss_cold --samples 2``, with ``-j 1`` for the reltol rows, whose
seconds are those of both samples. At ss_cold every bootstrapped run falls back to ngspice's
transient operating point (design failures, section 2.6), and these runs did too.

The sweeps are given in the following table (fast mode).

.. list-table::
   :header-rows: 1

   * - Step limit
     - reltol
     - Corner and mode
     - Figure
     - Change
     - Seconds a run
   * - 50 ps
     - 1e-4
     - ss_cold
     - -80.208 (best -81.469, sigma 0.316 mV)
     - reference
     - 54 a sample (wall)
   * - 200 ps
     - 1e-4
     - ss_cold
     - -80.209 (-81.469, 0.316 mV)
     - -0.001
     - 15 a sample (wall)
   * - 400 ps
     - 1e-4
     - ss_cold
     - -80.209 (-81.469, 0.316 mV)
     - -0.001
     - 7 a sample (wall)
   * - 500 ps
     - 1e-4
     - ss_cold
     - -80.209 (-81.470, 0.316 mV)
     - -0.001
     - 6 a sample (wall)
   * - 1 ns
     - 1e-4
     - ss_cold
     - -80.400 (-81.696, 0.316 mV)
     - -0.19
     - 3 a sample (wall)
   * - 50 ps
     - 1e-4
     - ss_cold, bootstrapped
     - -85.307 (-85.423, 1.405 mV)
     - reference
     - 72 a sample (wall)
   * - 500 ps
     - 1e-4
     - ss_cold, bootstrapped
     - -85.308 (-85.426, 1.405 mV)
     - -0.001
     - 11 a sample (wall)
   * - 1 ns
     - 1e-4
     - ss_cold, bootstrapped
     - -84.565 (-84.787, 1.405 mV)
     - +0.74
     - 7 a sample (wall)
   * - 500 ps
     - 1e-4
     - ss_cold
     - -81.536 (sigma 1.346 mV)
     - reference
     - 20 (CPU)
   * - 500 ps
     - 1e-3
     - ss_cold
     - -81.536 (sigma 1.346 mV)
     - 0.000
     - 20 (CPU)
   * - 500 ps
     - 1e-4
     - ss_cold, bootstrapped
     - -86.325 (-86.491, 1.346 mV)
     - reference
     - 36 (CPU)
   * - 500 ps
     - 1e-3
     - ss_cold, bootstrapped
     - -86.324 (-86.491, 1.346 mV)
     - +0.001
     - 24 (CPU)
   * - 500 ps
     - 1e-4
     - tt, bootstrapped
     - -88.133 (sigma 1.414 mV)
     - reference
     - 26 (CPU)
   * - 500 ps
     - 1e-3
     - tt, bootstrapped
     - -88.134 (sigma 1.414 mV)
     - -0.001
     - 24 (CPU)

The benches take 500 ps and reltol 1e-3. On the bootstrapped variant at ss_cold, reltol 1e-3 also
let the operating point converge, so its runs no longer fall back to a transient operating point.
On the transmission-gate variant the step limit, not reltol, sets the steps, and its runs cost the
same.

1.5 thd
-------

The figure is thd_db (dBc). The record (17 cycles in 1024 points at 4.25 MHz) is resampled linearly
from the simulator's points, so the step also sets a resampling error of (2 pi fin h)^2 / 8 of the
tone, which stays below -90 dBc at 500 ps at every corner. The bootstrapped bench adds a 30 ns hold
phase at its start. The runs were ``signoff sim signoff/caspian.toml [-D sampler=boot] thd --corner
CORNER``, with ``-j 1`` for the reltol rows.

The sweeps are given in the following table (thd_db in dBc, fast mode).

.. list-table::
   :header-rows: 1

   * - Step limit
     - reltol
     - Corner and mode
     - Figure
     - Change
     - Seconds a run
   * - 50 ps
     - 1e-4
     - tt
     - -85.704
     - reference
     - 128 (wall)
   * - 200 ps
     - 1e-4
     - tt
     - -85.704
     - 0.000
     - 31 (wall)
   * - 500 ps
     - 1e-4
     - tt
     - -85.705
     - -0.001
     - 12 (wall)
   * - 1 ns
     - 1e-4
     - tt
     - -85.708
     - -0.004
     - 6 (wall)
   * - 2 ns
     - 1e-4
     - tt
     - refused by the post script (step too coarse)
     -
     - 3 (wall)
   * - 50 ps
     - 1e-4
     - ss_hot
     - -73.242
     - reference
     - 147 (wall)
   * - 200 ps
     - 1e-4
     - ss_hot
     - -73.242
     - 0.000
     - 53 (wall)
   * - 500 ps
     - 1e-4
     - ss_hot
     - -73.243
     - -0.001
     - 12 (wall)
   * - 1 ns
     - 1e-4
     - ss_hot
     - -73.244
     - -0.002
     - 11 (wall)
   * - 50 ps
     - 1e-4
     - tt, bootstrapped
     - -88.228
     - reference
     - 154 (wall)
   * - 200 ps
     - 1e-4
     - tt, bootstrapped
     - -88.228
     - 0.000
     - 45 (wall)
   * - 500 ps
     - 1e-4
     - tt, bootstrapped
     - -88.229
     - -0.001
     - 19 (wall)
   * - 1 ns
     - 1e-4
     - tt, bootstrapped
     - -88.232
     - -0.004
     - 11 (wall)
   * - 50 ps
     - 1e-4
     - ss_hot, bootstrapped
     - -84.121
     - reference
     - 154 (wall)
   * - 200 ps
     - 1e-4
     - ss_hot, bootstrapped
     - -84.122
     - -0.001
     - 46 (wall)
   * - 500 ps
     - 1e-4
     - ss_hot, bootstrapped
     - -84.122
     - -0.001
     - 19 (wall)
   * - 1 ns
     - 1e-4
     - ss_hot, bootstrapped
     - -84.125
     - -0.004
     - 10 (wall)
   * - 500 ps
     - 1e-4
     - ss_hot
     - -73.079
     - reference
     - 23 (CPU)
   * - 500 ps
     - 1e-3
     - ss_hot
     - -73.079
     - 0.000
     - 21 (CPU)
   * - 500 ps
     - 1e-4
     - tt, bootstrapped
     - -88.2297
     - reference
     - 28 (CPU)
   * - 500 ps
     - 1e-3
     - tt, bootstrapped
     - -88.2303
     - -0.0006
     - 24 (CPU)
   * - 500 ps
     - 1e-4
     - ss_hot, bootstrapped
     - -84.1251
     - reference
     - 23 (CPU)
   * - 500 ps
     - 1e-3
     - ss_hot, bootstrapped
     - -84.1255
     - -0.0004
     - 21 (CPU)

The bootstrapped bench prints the droop of the switch gate over the record, as the fall of GP - SFP
(or GN - SFN, whichever is larger) between the record's first instant and its end, which lie at the
same phase of the tone. The figures of its 500 ps runs are given in the following table.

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

At ff_hot the gate falls by about 33 mV/us, about 0.4 mV in each of the record's 320 track phases.
A record of 5 cycles in 128 points at 4.25 MHz, 1.18 us long after 0.2 us of settling, keeps the
harmonics up to the ninth in distinct bins below Nyquist and cuts the droop at ff_hot to 40.8 mV. A
trial of it gave -88.843 dBc at ff_hot against -88.728 dBc from the full record, and -84.122 dBc at
ss_hot from both. The bench keeps the full record, so that both variants' thd_db come from the same
record.

The benches take 500 ps and reltol 1e-3.

1.6 thdnyq
----------

The figure is thd_db (dBc) of 9 cycles in 256 points at 18.5 MHz after a 30 ns hold phase and 0.2
us of settling. Harmonics 2 to 9 fall in bins 18 to 81, none folded. Starting the record at 0.1 us
or 0.15 us moved thd_db by at most 0.04 dB (tt and ss_hot, bootstrapped variant). The runs were
``signoff sim signoff/caspian.toml [-D sampler=boot] thdnyq --corner CORNER``.

The sweep is given in the following table (thd_db in dBc, fast mode).

.. list-table::
   :header-rows: 1

   * - Step limit
     - reltol
     - Corner and mode
     - Figure
     - Change
     - Seconds a run
   * - 20 ps
     - 1e-4
     - tt, bootstrapped
     - -87.433
     - reference
     - 68 (wall)
   * - 50 ps
     - 1e-4
     - tt, bootstrapped
     - -87.433
     - 0.000
     - 30 (wall)
   * - 100 ps
     - 1e-4
     - tt, bootstrapped
     - -87.429
     - +0.004
     - 15 (wall)
   * - 200 ps
     - 1e-4
     - tt, bootstrapped
     - -87.450
     - -0.017
     - 8 (wall)
   * - 20 ps
     - 1e-4
     - ss_hot, bootstrapped
     - -83.164
     - reference
     - 64 (wall)
   * - 50 ps
     - 1e-4
     - ss_hot, bootstrapped
     - -83.164
     - 0.000
     - 28 (wall)
   * - 100 ps
     - 1e-4
     - ss_hot, bootstrapped
     - -83.167
     - -0.003
     - 15 (wall)
   * - 200 ps
     - 1e-4
     - ss_hot, bootstrapped
     - -83.163
     - +0.001
     - 8 (wall)
   * - 20 ps
     - 1e-4
     - tt, transmission gate
     - -76.495
     - reference
     - 64 (wall)
   * - 200 ps
     - 1e-4
     - tt, transmission gate
     - -76.483
     - +0.012
     - 7 (wall)
   * - 20 ps
     - 1e-4
     - ss_hot, transmission gate
     - -60.758
     - reference
     - 64 (wall)
   * - 200 ps
     - 1e-4
     - ss_hot, transmission gate
     - -60.762
     - -0.004
     - 6 (wall)

The benches take 200 ps and reltol 1e-4. Their runs cost 6 to 8 s, too little to sweep reltol. The
bootstrapped bench prints the gate's droop over its record: 0.73 mV (tt), 0.56 mV (ss_hot) and 17.1
mV (ff_hot).

1.7 step
--------

The figure is tail_lsb (LSB). The bench runs 301 us with CLK held high. The runs were ``signoff sim
signoff/caspian.toml [-D sampler=boot] step --corner CORNER``, the first eight before the bench
gained its 30 ns hold phase and read its tail at SFP - SFN.

The sweep is given in the following table (fast mode).

.. list-table::
   :header-rows: 1

   * - Step limit
     - reltol
     - Corner and mode
     - Figure
     - Change
     - Seconds a run
   * - 50 ns
     - 1e-4
     - tt
     - 7.2472
     - reference
     -
   * - 200 ns
     - 1e-4
     - tt
     - 7.2473
     - +0.0001
     -
   * - 1 us
     - 1e-4
     - tt
     - 7.2478
     - +0.0006
     -
   * - 3 us
     - 1e-4
     - tt
     - 7.2478
     - +0.0006
     -
   * - 50 ns
     - 1e-4
     - ss_hot
     - 8.4353
     - reference
     - 6 (wall)
   * - 200 ns
     - 1e-4
     - ss_hot
     - 8.4353
     - 0
     - 2 (wall)
   * - 1 us
     - 1e-4
     - ss_hot
     - 8.4353
     - 0
     - 1 (wall)
   * - 3 us
     - 1e-4
     - ss_hot
     - 8.4353
     - 0
     - 1 (wall)
   * - 1 us
     - 1e-4
     - tt, with the hold phase
     - 7.2743
     -
     - 1.9 (ngspice)
   * - 1 us
     - 1e-4
     - tt, bootstrapped
     - 7.2745
     -
     - 1 to 2 (wall)
   * - 1 us
     - 1e-4
     - ss_hot, bootstrapped
     - 8.4362
     -
     - 1 to 2 (wall)
   * - 1 us
     - 1e-4
     - ff_hot, bootstrapped
     - 6.6901
     -
     - 1 to 2 (wall)

The bench keeps 1 us and reltol 1e-4. A whole ``signoff sim`` run of it at tt took 4.6 CPU seconds,
most of them the core's extraction, so reltol was not swept.

1.8 sequencing, pdlimit and powerdown
-------------------------------------

These benches were swept after the first CI run of the first release. The runs were ``signoff sim
signoff/caspian.toml BENCH --corner CORNER`` on the transmission-gate variant, three or five at
once. Sequencing takes 200 ns rather than 1 us so that its 1 us supply ramp still holds five
points. At tt the same steps moved no figure by more than 0.1 %.

The sweeps are given in the following table (fast mode).

.. list-table::
   :header-rows: 1

   * - Step limit
     - reltol
     - Corner and mode
     - Figure
     - Change
     - Seconds a run
   * - 50 ns
     - 1e-4
     - sequencing, ss_cold
     - lv_stress_v 0.89915 V
     - reference
     - 66 (wall)
   * - 200 ns
     - 1e-4
     - sequencing, ss_cold
     - 0.89920 V
     - +0.05 mV
     - 24 (wall)
   * - 1 us
     - 1e-4
     - sequencing, ss_cold
     - 0.89938 V
     - +0.23 mV
     - 10 (wall)
   * - 50 ns
     - 1e-4
     - sequencing, ff_hot
     - vddl_backfeed_ua 0.0039446
     - reference
     - 63 (wall)
   * - 200 ns
     - 1e-4
     - sequencing, ff_hot
     - 0.0039446
     - 0
     - 20 (wall)
   * - 1 us
     - 1e-4
     - sequencing, ff_hot
     - 0.0039446
     - 0
     - 7 (wall)
   * - 100 ns
     - 1e-4
     - pdlimit, ff_hot
     - follower_1v9_v 1.1465 V
     - reference
     - 35 (wall)
   * - 1 us
     - 1e-4
     - pdlimit, ff_hot
     - 1.1465 V
     - 0
     - 6 (wall)
   * - 50 ps
     - 1e-4
     - powerdown, ff_hot
     - pd_drift_mv 1.17559
     - reference
     - 35 (wall)
   * - 200 ps
     - 1e-4
     - powerdown, ff_hot
     - 1.17565
     - +0.00006 mV
     - 10 (wall)
   * - 1 ns
     - 1e-4
     - powerdown, ff_hot
     - 1.17629
     - +0.0007 mV
     - 3 (wall)
   * - 50 ps
     - 1e-4
     - powerdown, ff_hot
     - lv_stress_v 1.33175 V
     - reference
     -
   * - 200 ps
     - 1e-4
     - powerdown, ff_hot
     - 1.33226 V
     - +0.51 mV
     -
   * - 1 ns
     - 1e-4
     - powerdown, ff_hot
     - 1.33234 V
     - +0.59 mV
     -
   * - 50 ps
     - 1e-4
     - powerdown, ff_cold
     - lv_stress_v 1.33641 V
     - reference
     -
   * - 200 ps
     - 1e-4
     - powerdown, ff_cold
     - 1.33638 V
     - -0.03 mV
     -
   * - 1 ns
     - 1e-4
     - powerdown, ff_cold
     - 1.33490 V
     - -1.51 mV
     -

The benches keep 200 ns, 1 us and 200 ps, with reltol 1e-4. Their runs cost 3 to 25 s, so reltol
was not swept.

1.9 ac, bootstrapped variant
----------------------------

No operating point holds the bootstrap charge, so the variant's bandwidth comes from a transient.
After a 30 ns hold phase and a settled track, a 20 mV differential step with a 200 ps edge is
applied at the sources. The frequency response is the ratio of the Fourier transforms of the two
edges (OUTP - OUTN over SRCP - SRCN), each taken exactly from the simulator's piecewise-linear
points, and bw_hz is its -3 dB frequency against the step's own gain. The record must be at rest
before the step and settled at its end, or the figure is refused. The coupling corner still comes
from .ac, with the clock held high as in the transmission-gate bench. The runs were ``signoff sim
signoff/caspian.toml -D sampler=boot ac --corner CORNER --at speed=S``.

The step sweep is given in the following table (bw_hz in MHz).

.. list-table::
   :header-rows: 1

   * - Step limit
     - reltol
     - Corner and mode
     - Figure
     - Change
     - Seconds a run
   * - 5 ps
     - 1e-4
     - tt, fast
     - 283.13
     - reference
     - 41 (wall)
   * - 10 ps
     - 1e-4
     - tt, fast
     - 283.11
     - -0.01 %
     - 21 (wall)
   * - 20 ps
     - 1e-4
     - tt, fast
     - 283.10
     - -0.01 %
     - 11 (wall)
   * - 50 ps
     - 1e-4
     - tt, fast
     - 283.12
     - 0.00 %
     - 5 (wall)
   * - 100 ps
     - 1e-4
     - tt, fast
     - 283.51
     - +0.13 %
     - 3 (wall)
   * - 5 ps
     - 1e-4
     - ss_hot, fast
     - 255.20
     - reference
     - 41 (wall)
   * - 10 ps
     - 1e-4
     - ss_hot, fast
     - 255.20
     - 0.00 %
     - 20 (wall)
   * - 20 ps
     - 1e-4
     - ss_hot, fast
     - 255.18
     - -0.01 %
     - 11 (wall)
   * - 50 ps
     - 1e-4
     - ss_hot, fast
     - 255.21
     - 0.00 %
     - 5 (wall)
   * - 100 ps
     - 1e-4
     - ss_hot, fast
     - 255.58
     - +0.15 %
     - 3 (wall)
   * - 20 ps
     - 1e-4
     - tt, low power
     - 126.23
     - reference
     - 37 (wall)
   * - 50 ps
     - 1e-4
     - tt, low power
     - 126.25
     - +0.02 %
     - 15 (wall)
   * - 100 ps
     - 1e-4
     - tt, low power
     - 126.38
     - +0.12 %
     - 9 (wall)
   * - 200 ps
     - 1e-4
     - tt, low power
     - 126.90
     - +0.53 %
     - 5 (wall)
   * - 500 ps
     - 1e-4
     - tt, low power
     - 129.00
     - +2.2 %
     - 3 (wall)
   * - 20 ps
     - 1e-4
     - ss_hot, low power
     - 106.04
     - reference
     - 40 (wall)
   * - 50 ps
     - 1e-4
     - ss_hot, low power
     - 106.06
     - +0.02 %
     - 16 (wall)
   * - 100 ps
     - 1e-4
     - ss_hot, low power
     - 106.16
     - +0.11 %
     - 11 (wall)
   * - 200 ps
     - 1e-4
     - ss_hot, low power
     - 106.55
     - +0.48 %
     - 5 (wall)
   * - 500 ps
     - 1e-4
     - ss_hot, low power
     - 108.48
     - +2.3 %
     - 3 (wall)

The bench takes 50 ps, within 0.02 % of the finest step. The low-power sweep ran with 150 ns of
track before the step and 300 ns after it. Both were then cut to 100 ns and 150 ns, which still
hold more than twelve time constants at 20 MHz, the lowest bandwidth that bw_low allows, and a
low-power run takes 9 to 10 s (tt, ss_hot and ff_hot, two at once) against about 5 s in the fast
mode.

The same deck was run on the transmission-gate variant (bench acstep) beside that variant's .ac
bench at 50 ps. The two bandwidths are given in the following table (MHz). The step gain matched
the .ac gain at 1 MHz within 0.0002 dB at every point.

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

The step must be small enough to keep the stack linear. On the transmission-gate variant at tt, a 5
mV, 20 mV and 80 mV differential step gave 257.93, 257.93 and 257.95 MHz in the fast mode, and
111.29, 111.22 and 109.96 MHz in the low-power mode, where the largest step lost 1.2 % against .ac.
The bench keeps 20 mV.

1.10 holdstep, bootstrapped variant
-----------------------------------

The figure is hold_step_mv (mV). The bench holds for 30 ns, tracks until 200 ns, holds again and
steps the input at 250 ns. The runs were ``signoff sim signoff/caspian.toml -D sampler=boot
holdstep --corner CORNER``.

The sweep is given in the following table (fast mode).

.. list-table::
   :header-rows: 1

   * - Step limit
     - reltol
     - Corner and mode
     - Figure
     - Change
     - Seconds a run
   * - 5 ps
     - 1e-4
     - tt
     - 2.4170e-5
     - reference
     - 81 (wall)
   * - 20 ps
     - 1e-4
     - tt
     - 2.4179e-5
     - +0.04 %
     - 23 (wall)
   * - 50 ps
     - 1e-4
     - tt
     - 2.4152e-5
     - -0.07 %
     - 10 (wall)
   * - 100 ps
     - 1e-4
     - tt
     - 2.4178e-5
     - +0.03 %
     - 6 (wall)
   * - 5 ps
     - 1e-4
     - ff_hot
     - 1.6416e-4
     - reference
     - 79 (wall)
   * - 20 ps
     - 1e-4
     - ff_hot
     - 1.6413e-4
     - -0.02 %
     - 20 (wall)
   * - 50 ps
     - 1e-4
     - ff_hot
     - 1.6412e-4
     - -0.02 %
     - 9 (wall)
   * - 100 ps
     - 1e-4
     - ff_hot
     - 1.6410e-4
     - -0.04 %
     - 5 (wall)

The bench takes 100 ps.

1.11 model and switch, bootstrapped variant
-------------------------------------------

The model bench's two transients keep the steps of their sweeps, which the model document records
in its section 4.1, and the switch bench's sweep is tabulated in the switch sizing note, section
8.7. Their figures against the finest step are given in the following table. The runs were
``signoff sim signoff/caspian.toml -D sampler=boot model`` and ``... switch --corner CORNER``.

.. list-table::
   :header-rows: 1

   * - Step limit
     - reltol
     - Corner and mode
     - Figure
     - Change
     - Seconds a run
   * - 200 ps
     - 1e-4
     - model THD run, tt and ss_hot
     - thd_db
     - reference
     - 45 to 46 (wall)
   * - 500 ps
     - 1e-4
     - model THD run, tt and ss_hot
     - thd_db
     - under 0.01 dB
     - 19 to 20 (wall)
   * - 20 ps
     - 1e-4
     - model switch run, tt
     - Ron at 0.5 V, tracking capacitance
     - reference
     - 18 (wall)
   * - 100 ps
     - 1e-4
     - model switch run, tt
     - Ron at 0.5 V, tracking capacitance
     - under 0.01 ohm, under 0.1 %
     - 6 (wall)
   * - 5 ps
     - 1e-4
     - switch staircase, tt and ff_hot
     - pedestal span
     - reference
     - 41 to 42 (wall)
   * - 10 ps
     - 1e-4
     - switch staircase, tt
     - pedestal span
     - 0.003 mV
     - 28 to 29 (wall)
   * - 10 ps
     - 1e-4
     - switch staircase, ff_hot
     - pedestal span
     - 0.005 mV, stress under 2 mV
     - 28 to 29 (wall)
   * - 20 ps
     - 1e-4
     - switch staircase, ff_hot
     - pedestal span
     - 0.055 mV
     -
   * - 50 ps
     - 1e-4
     - switch clock stops, tt and ff_hot
     - switch power
     - reference
     -
   * - 100 ps
     - 1e-4
     - switch clock stops, tt and ff_hot
     - switch power
     - under 0.4 %
     -

The model runs keep 500 ps and 100 ps. The switch bench keeps 10 ps on its staircase (four times as
much on the Ron runs) and 100 ps on its clock stops.

2. CI time
==========

``make check`` runs pytest, then the two variants' runs of signoff/caspian.toml and the drawn
core's run side by side. Each run gets ``-j`` of half the cores plus a quarter (6 of 8 cores, 3 of
4, 1 of 2), so that one variant's tail fills cores that the other leaves idle, while a two-core
machine runs exactly one simulation a core. Each run's output is printed whole when it ends, and a
failed run fails the target. The flow runs in its own run's folder, because both variants run it at
the same time. ``.ci/run`` prints the wall time of ``make check`` and its CPU seconds, the user and
sys time of every child.

The clean-clone CI run of the second release took 1,743 s and 11,430 CPU seconds on 8 cores. The
CPU seconds of the bootstrapped run by bench, and the estimate after the changes above, are given
in the following table. The estimate scales each bench by the ratio of one run's CPU seconds after
and before the change, at the corners of section 1, and was not run as a whole.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU seconds in CI
     - Ratio of one run
     - Estimate (CPU seconds)
   * - startup
     - 10
     - 1,954
     - 0.69 to 0.78
     - about 1,450
   * - chain
     - 10
     - 1,468
     - 1 (reltol kept)
     - 1,468
   * - clocking
     - 5
     - 672
     - not swept
     - 672
   * - power
     - 2
     - 654
     - 0.73 fast, 0.68 low power
     - about 460
   * - mismatch
     - 30
     - 547
     - 0.67
     - about 370
   * - startup_logic
     - 1
     - about 385
     - 0.46
     - about 180
   * - thd
     - 5
     - about 113
     - 0.88
     - about 100
   * - the rest
     -
     - about 860
     - 1
     - about 860
   * - Run
     -
     - 6,653
     -
     - about 5,560

CI's time by run is given in the following table. The transmission-gate run's estimate applies the
same ratios to its benches (start-up 0.74, power 0.70, start-up logic 0.66, thd 0.92) to the
seconds of the clean clone's run by bench.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall (s), clean clone
     - CPU seconds, clean clone
     - CPU seconds, estimate
   * - Transmission gate
     - 610
     - 3,857
     - about 3,300
   * - Bootstrapped
     - 1,104
     - 6,653
     - about 5,560
   * - Drawn core, pytest and the rest
     - 16 (drawn core)
     - 920
     - unchanged
   * - ``make check``
     - 1,743
     - 11,430
     - about 9,780

The estimate stays above the 7,200 CPU seconds that a two-core machine allows in an hour. The
largest lever left is the chain bench, whose co-simulated caspian_ready costs about 37 % of each of
its 20 runs (section 1.2), about 960 CPU seconds over both variants. The flow (80 CPU seconds in
``signoff sim signoff/caspian.toml flow -j 1`` on one core), the logic bench and the model bench
run once in each variant with the same result for the first two.

2.1 Measured by bench
---------------------

CPU seconds of every ngspice run of three clean-clone runs of ``bash .ci/run`` were logged by a
wrapper placed ahead of ngspice on PATH outside the project (user and sys time of each run), and
are added up by bench in the following table. Run A (2026-12-22, 22:53) shared the machine with
simulations that took two cores, and its transmission-gate power run in the low-power mode stopped
with timestep too small. Runs B (23:34) and C (00:31) carry the power bench's trtol of 1 and give
the same figures. Run B ran beside ``make release``, so most benches cost 15 to 30 % more CPU
there, and run C had the machine to itself. The model row counts the model bench's own decks, and
the faults rows the reruns of the faults check.

.. list-table::
   :header-rows: 1

   * - Run of signoff
     - Bench
     - Runs
     - CPU seconds, run A
     - CPU seconds, run B
     - CPU seconds, run C
   * - caspian-boot
     - startup
     - 10
     - 1,569
     - 1,953
     - 1,605
   * - caspian-boot
     - chain
     - 10
     - 1,553
     - 1,827
     - 1,573
   * - caspian-tg
     - chain
     - 10
     - 954
     - 1,084
     - 960
   * - caspian-tg
     - startup
     - 10
     - 911
     - 1,147
     - 944
   * - caspian-boot
     - power
     - 2
     - 536
     - 1,056
     - 839
   * - caspian-boot
     - clocking
     - 10
     - 629
     - 769
     - 652
   * - caspian-tg
     - power
     - 2
     - 319
     - 712
     - 577
   * - caspian-boot
     - faults
     - 10
     - 391
     - 442
     - 415
   * - both (model)
     - model
     - 65
     - 390
     - 467
     - 389
   * - caspian-boot
     - switch
     - 5
     - 348
     - 389
     - 379
   * - caspian-boot
     - mismatch
     - 30
     - 319
     - 346
     - 305
   * - caspian-tg
     - mismatch
     - 30
     - 297
     - 287
     - 286
   * - caspian-boot
     - startup_logic
     - 1
     - 213
     - 265
     - 206
   * - caspian-tg
     - startup_logic
     - 1
     - 151
     - 200
     - 150
   * - caspian-tg
     - holdstep
     - 5
     - 113
     - 119
     - 105
   * - caspian-boot
     - thd
     - 5
     - 98
     - 107
     - 97
   * - caspian-tg
     - thd
     - 5
     - 101
     - 92
     - 95
   * - caspian-boot
     - ac
     - 10
     - 93
     - 84
     - 90
   * - caspian-boot
     - sequencing
     - 5
     - 68
     - 85
     - 80
   * - caspian-tg
     - sequencing
     - 5
     - 77
     - 86
     - 79
   * - caspian-tg
     - switch
     - 5
     - 77
     - 82
     - 75
   * - caspian-boot
     - powerdown
     - 5
     - 57
     - 73
     - 70
   * - caspian-tg
     - powerdown
     - 5
     - 55
     - 58
     - 54
   * - caspian-boot
     - thdnyq
     - 5
     - 42
     - 53
     - 49
   * - caspian-tg
     - thdnyq
     - 5
     - 36
     - 45
     - 41
   * - caspian-boot
     - holdstep
     - 5
     - 28
     - 33
     - 29
   * - caspian-tg
     - pdlimit
     - 5
     - 31
     - 36
     - 25
   * - caspian-boot
     - pdlimit
     - 5
     - 22
     - 27
     - 25
   * - caspian-boot
     - op
     - 10
     - 18
     - 19
     - 17
   * - caspian-boot
     - noise
     - 5
     - 15
     - 21
     - 14
   * - caspian-tg
     - op
     - 10
     - 12
     - 11
     - 11
   * - caspian-boot
     - step
     - 5
     - 9
     - 10
     - 9
   * - caspian-tg
     - ac
     - 10
     - 6
     - 6
     - 8
   * - caspian-tg
     - step
     - 5
     - 11
     - 8
     - 7
   * - all ngspice runs
     -
     -
     - 9,559
     - 12,005
     - 10,267
   * - ``make check``, printed by .ci/run
     -
     -
     - 9,833
     - 12,325
     - 10,546
   * - ``make check``, wall time (s)
     -
     -
     - 1,663
     - 2,937
     - 1,608

Run C meets the 30 minutes on 8 cores and misses the 7,200 CPU seconds by 3,346. The start-up and
chain benches take 49 % of its ngspice time, and the power bench with its trtol of 1 another
14 %. The levers not yet tried are the chain's co-simulated caspian_ready (about 37 % of each chain
run, section 1.2), the unjudged 1 us-wait start of the start-up bench in every run, and the power
bench's step and trtol, which were not swept together.
