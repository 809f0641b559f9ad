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
figures below come from the operating-point bench (benches/op.sp), run by ``signoff sim
signoff/caspian.toml op --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`` with the extracted core and
the other blocks from their SPICE, with CLK held high and PD low. The bench prints nothing when a logic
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
     - 0.529
     - 0.466
     - 0.510
     - 0.557
     - 0.600
   * - DP (V)
     - 1.321
     - 1.044
     - 1.071
     - 1.581
     - 1.604
   * - Vds of M1 (V)
     - 0.793
     - 0.579
     - 0.561
     - 1.023
     - 1.004
   * - VB (V)
     - 2.300
     - 2.070
     - 2.070
     - 2.530
     - 2.530
   * - V(GP) - V(VB) (uV)
     - 0.02
     - 0.02
     - 0.13
     - 0.02
     - 0.15
   * - VDD current (mA)
     - 0.981
     - 0.976
     - 0.993
     - 0.971
     - 0.993
   * - SFP capacitance (fF)
     - 1188
     - 1204
     - 1194
     - 1194
     - 1181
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
     - 0.628
     - 0.558
     - 0.623
     - 0.646
     - 0.709
   * - DP (V)
     - 1.428
     - 1.143
     - 1.191
     - 1.677
     - 1.721
   * - Vds of M1 (V)
     - 0.800
     - 0.585
     - 0.569
     - 1.031
     - 1.012
   * - VB (V)
     - 2.300
     - 2.070
     - 2.070
     - 2.530
     - 2.530
   * - V(GP) - V(VB) (uV)
     - 0.02
     - 0.02
     - 0.13
     - 0.02
     - 0.15
   * - VDD current (mA)
     - 0.138
     - 0.134
     - 0.138
     - 0.138
     - 0.144
   * - SFP capacitance (fF)
     - 939
     - 992
     - 919
     - 972
     - 897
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
reading is 1.18 to 1.20 pF in the fast mode, against 0.39 pF with M1 at 200/0.45 um, so it
grew with M1's gate area and says little of the load that the follower drives. The bandwidth rows, which carry the real load, are
met with margin (section 4 of the README).

The Vds of M1 is lowest at the slow corners (0.56 V), where VB follows the 2.25 V rail down and
the bootstrap follower has its largest Vgs. Above the coupling corner the input swing moves DP with
SFP, so this Vds holds over the swing.
