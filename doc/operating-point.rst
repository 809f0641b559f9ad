.. ============================================================================
.. operating-point.rst
.. Operating point of the whole IP at the five corners
.. ============================================================================

===============================
caspian-driver: operating point
===============================

1. Operating point
==================

The operating point hangs from the 1.4 V input common mode. M1 places SFP, the bootstrap
follower M3 places DP one Vgs below VB, and VB is an rppd divider at about 0.92 of VDD. The
figures below come from the operating-point bench (benches/op.sp) run by ``signoff sim`` on the
schematic at each corner, with CLK held high and PD low. The bench prints nothing when a logic
level is wrong or when V(GP) - V(VB) reaches 10 mV, so every figure below also confirms the logic
state.

The fast mode (SPEED high, both legs, 500 uA per side) is given in the following table.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - SFP (V)
     - 0.550
     - 0.471
     - 0.501
     - 0.606
     - 0.634
   * - DP (V)
     - 1.336
     - 1.060
     - 1.085
     - 1.597
     - 1.619
   * - Vds of M1 (V)
     - 0.786
     - 0.589
     - 0.584
     - 0.991
     - 0.985
   * - VB (V)
     - 2.300
     - 2.070
     - 2.070
     - 2.530
     - 2.530
   * - V(GP) - V(VB) (uV)
     - 0.01
     - 0.01
     - 0.12
     - 0.01
     - 0.14
   * - VDD current (mA)
     - 1.030
     - 1.032
     - 1.030
     - 1.032
     - 1.033
   * - SFP capacitance (fF)
     - 387
     - 385
     - 404
     - 375
     - 394
   * - TRK (V)
     - 1.20
     - 1.08
     - 1.08
     - 1.32
     - 1.32
   * - ENHI (V)
     - 1.20
     - 1.08
     - 1.08
     - 1.32
     - 1.32

The low-power mode (SPEED low, one leg, 50 uA per side) is given in the following table.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - SFP (V)
     - 0.657
     - 0.570
     - 0.623
     - 0.702
     - 0.753
   * - DP (V)
     - 1.442
     - 1.157
     - 1.205
     - 1.692
     - 1.736
   * - Vds of M1 (V)
     - 0.785
     - 0.587
     - 0.582
     - 0.990
     - 0.983
   * - VB (V)
     - 2.300
     - 2.070
     - 2.070
     - 2.530
     - 2.530
   * - V(GP) - V(VB) (uV)
     - 0.01
     - 0.01
     - 0.12
     - 0.01
     - 0.14
   * - VDD current (mA)
     - 0.142
     - 0.139
     - 0.142
     - 0.144
     - 0.147
   * - SFP capacitance (fF)
     - 383
     - 395
     - 389
     - 382
     - 375
   * - TRK (V)
     - 1.20
     - 1.08
     - 1.08
     - 1.32
     - 1.32
   * - ENHI (V)
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00

2. Notes
========

The SFP capacitance is read at 300 MHz from the admittance of the SFP node with the switch open
and the inputs at an ideal ac ground. It counts the gate-source capacitance of M1, which the
input bootstraps in operation, so it is an upper bound on the load that the follower drives.
Below about 50 MHz the same reading rises toward 1.6 pF in the fast mode, because the mirror's
bias nodes sit behind a few kilohm and are seen through the devices' overlap there (the design
failures note, section 1.5), so the bench does not read it there. The upper bound exceeds the 0.4 pF line of the budget by 4 fF at
ss_hot in the fast mode. The bandwidth rows, which carry the real load, are met with margin
(section 4 of the README).

The Vds of M1 is lowest at the slow corners (0.58 V), where VB follows the 2.25 V rail down and
the bootstrap follower has its largest Vgs. Above the coupling corner the input swing moves DP with
SFP, so this Vds holds over the swing.
