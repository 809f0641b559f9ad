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
figures below come from the operating-point bench (benches/op.sp) of the transmission-gate
variant in the clean-clone CI run of 2026-12-22, with the extracted core and the other blocks
from their SPICE, CLK held high and PD low. The bench reads every figure at the end of its own
1 us transient, so no figure rests on ngspice's transient operating point. The bench prints
nothing when a logic level is wrong or when V(GP) - V(VB) reaches 10 mV, so every figure below
also confirms the logic state. V(GP) - V(VB) is about 49 uV at every corner, the drop of ngspice's
rshunt current (1 pA/V at every node, about 25 pA here) through Rb, equal on both sides.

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
     - 0.534
     - 0.471
     - 0.515
     - 0.562
     - 0.605
   * - DP (V)
     - 1.333
     - 1.056
     - 1.083
     - 1.593
     - 1.616
   * - Vds of M1 (V)
     - 0.799
     - 0.585
     - 0.567
     - 1.030
     - 1.011
   * - VB (V)
     - 2.300
     - 2.070
     - 2.070
     - 2.530
     - 2.530
   * - V(GP) - V(VB) (uV)
     - 49.4
     - 48.6
     - 49.4
     - 48.6
     - 49.4
   * - VDD current (mA)
     - 0.976
     - 0.967
     - 0.986
     - 0.967
     - 0.990
   * - SFP capacitance (fF)
     - 1301
     - 1323
     - 1288
     - 1326
     - 1285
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
     - 0.632
     - 0.563
     - 0.628
     - 0.651
     - 0.714
   * - DP (V)
     - 1.438
     - 1.154
     - 1.202
     - 1.688
     - 1.732
   * - Vds of M1 (V)
     - 0.806
     - 0.591
     - 0.574
     - 1.037
     - 1.018
   * - VB (V)
     - 2.300
     - 2.070
     - 2.070
     - 2.530
     - 2.530
   * - V(GP) - V(VB) (uV)
     - 49.4
     - 48.6
     - 49.4
     - 48.6
     - 49.4
   * - VDD current (mA)
     - 0.138
     - 0.134
     - 0.138
     - 0.138
     - 0.144
   * - SFP capacitance (fF)
     - 956
     - 1012
     - 934
     - 993
     - 913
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
failures note, section 1.5), so the bench does not read it there. With M1 at 560/0.9 um the
reading is 1.29 to 1.33 pF in the fast mode, against 0.39 pF with M1 at 200/0.45 um, so it
grew with M1's gate area and says little of the load that the follower drives. The bandwidth rows, which carry the real load, are
met with margin (section 4 of the README).

The Vds of M1 is lowest at the slow corners (0.57 V), where VB follows the 2.25 V rail down and
the bootstrap follower has its largest Vgs. Above the coupling corner the input swing moves DP with
SFP, so this Vds holds over the swing.
