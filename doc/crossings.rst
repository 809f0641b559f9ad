.. ============================================================================
.. crossings.rst
.. Shortest benches at the crossing corners
.. ============================================================================

================================
caspian-driver: crossing corners
================================

1. Corners
==========

The sign-off corners pair the slow process with low supplies and worst-case passives, and the
fast process with high supplies and best-case passives. The specification's ranges also allow the
crossings of those pairs, and the shortest bench of each block was run once at each of them. The
corners are set in sweeps/crossings.toml, a configuration of kind models outside signoff/, with
the cells and benches of the sign-off configuration and its own corners. CI never reads it. The
crossing corners are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - VDDL (V)
     - Temperature (C)
     - Passives (rppd, cap_cmim)
   * - ss_cold_high
     - ss
     - 2.75
     - 1.32
     - -20
     - wcs
   * - ff_hot_low
     - ff
     - 2.25
     - 1.08
     - 85
     - bcs
   * - ss_cold_bcs
     - ss
     - 2.25
     - 1.08
     - -20
     - bcs
   * - ss_hot_bcs
     - ss
     - 2.25
     - 1.08
     - 85
     - bcs
   * - ff_cold_wcs
     - ff
     - 2.75
     - 1.32
     - -20
     - wcs
   * - ff_hot_wcs
     - ff
     - 2.75
     - 1.32
     - 85
     - wcs

The benches are ac for the buffer as a whole, op for the operating point and logic levels, and
switch for the transmission gates alone. Every figure below is from the schematic, made by
``make crossings``, which runs ``signoff sim sweeps/crossings.toml BENCH -j 2 --out
build/sweeps/crossings/BENCH`` for each bench (ac and op with ``--at speed=0,1``). The whole
target takes 45 s with two simulations at a time.

2. Results
==========

No block stops working at a crossing, and no row of the specification or of the project is missed.
Every run finished without an ngspice error and without the transient fallback for its operating
point.

2.1 Buffer
----------

The figures of the ac bench are given in the following table, against the specification's rows
bw_fast (at least 150 MHz), bw_low (at least 20 MHz) and boot_corner (at most 10 kHz).

.. list-table::
   :header-rows: 1

   * - Corner
     - bw_fast (MHz)
     - bw_low (MHz)
     - boot_corner (kHz)
     - Gain at 1 MHz (dB)
   * - ss_cold_high
     - 283
     - 126
     - 4.81
     - -1.85
   * - ff_hot_low
     - 277
     - 121
     - 7.03
     - -1.82
   * - ss_cold_bcs
     - 252
     - 123
     - 7.17
     - -1.87
   * - ss_hot_bcs
     - 241
     - 113
     - 7.03
     - -1.97
   * - ff_cold_wcs
     - 293
     - 131
     - 4.80
     - -1.71
   * - ff_hot_wcs
     - 271
     - 109
     - 4.71
     - -1.80

The lowest fast-mode bandwidth is 241 MHz at ss_hot_bcs, above the 221 MHz of the sign-off corner
ss_hot (``signoff sim signoff/caspian.toml ac --corner ss_hot --at speed=1``, schematic), which is
consistent with the smaller cap_cmim loads of the bcs corner. The highest coupling corner is
7.17 kHz at ss_cold_bcs, equal to that of the sign-off corner ff_cold (7.17 kHz, the same command
at ff_cold), so the passives alone set it.

2.2 Operating point
-------------------

The figures of the op bench are given in the following table. The bench prints them only when
every logic level is right and V(GP) is within 10 mV of V(VB) (the project's row op_gate_bias), so
each row also confirms the logic state in both modes.

.. list-table::
   :header-rows: 1

   * - Corner
     - SFP, fast (V)
     - Vds of M1, fast (V)
     - SFP, low power (V)
     - Vds of M1, low power (V)
     - V(GP) - V(VB) (uV)
     - VDD current, fast (mA)
     - VDD current, low power (mA)
   * - ss_cold_high
     - 0.473
     - 0.991
     - 0.566
     - 0.996
     - 0.01
     - 1.027
     - 0.141
   * - ff_hot_low
     - 0.600
     - 0.613
     - 0.711
     - 0.618
     - 0.12
     - 1.033
     - 0.145
   * - ss_cold_bcs
     - 0.469
     - 0.591
     - 0.563
     - 0.594
     - 0.01
     - 1.028
     - 0.142
   * - ss_hot_bcs
     - 0.514
     - 0.571
     - 0.627
     - 0.577
     - 0.10
     - 1.026
     - 0.146
   * - ff_cold_wcs
     - 0.560
     - 1.037
     - 0.651
     - 1.041
     - 0.01
     - 1.032
     - 0.140
   * - ff_hot_wcs
     - 0.604
     - 1.016
     - 0.715
     - 1.022
     - 0.16
     - 1.033
     - 0.143

The Vds of M1 is smallest at ss_hot_bcs (0.571 V in the fast mode), where VB follows the 2.25 V
rail down.

2.3 Switch
----------

The figures of the switch bench are given in the following table, against the project's row
switch_ron (at most 400 ohm over follower-side voltages of 0.25 to 0.90 V).

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest Ron (ohm)
     - Largest pedestal (mV)
     - Pedestal span (mV)
   * - ss_cold_high
     - 120
     - 6.34
     - 1.01
   * - ff_hot_low
     - 113
     - 5.47
     - 1.00
   * - ss_cold_bcs
     - 342
     - 5.71
     - 0.65
   * - ss_hot_bcs
     - 234
     - 5.63
     - 0.63
   * - ff_cold_wcs
     - 64
     - 6.10
     - 0.87
   * - ff_hot_wcs
     - 77
     - 6.81
     - 1.61

The largest Ron is 342 ohm at ss_cold_bcs. Ron is a DC figure of the MOS devices alone, which see
the same process, VDDL and temperature there as at the sign-off corner ss_cold. The switch bench
never uses {vdd}, and signoff runs such a deck only under a row that gives the reason, so
sweeps/crossings.toml holds one stretch row with no bound for it (switch_ron_crossing). That row
judges nothing.
