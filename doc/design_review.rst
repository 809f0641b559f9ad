.. ============================================================================
.. design_review.rst
.. Review findings and the runs that cover them
.. ============================================================================

=========================
caspian-driver: review
=========================

1. Findings
===========

The plan was reviewed before design work by reviewers with no part in it, who were given only the
requirements and the plan. A second reading of the plan added cases 11 and 12. The first landing
was then re-run with variants (cases 13 to 16), and the plan for the core, the model and the logic
was read against short simulations (cases 17 to 21). Each finding is listed below with its failing
case, its severity, the fix taken and the test or run that covers it. Where the covering run is
later work, the item is on the pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_cold (VDDL 1.08 V, -20 C) a minimum-length transmission gate is open over the upper
       part of the fast-mode swing of SFP.
     - Blocks rows
     - The switch is sized first: longer L, PMOS well on the follower side, wide PMOS against the
       mid-range gap, charge dummies at 0.6 of the switch width.
     - Switch bench at all five corners with the row switch_ron (Ron at most 400 ohm from 0.25 to
       0.90 V); thd_fast and function at ss_cold.
   * - 2
     - The bandwidth budget left out the SFP node, which the mirror legs load with 0.4 to 0.5 pF.
     - Blocks bw_fast
     - 1/(gm+gmb) of M1 at most 150 ohm, the SFP node at most 0.4 pF, Ron at most 400 ohm.
     - bw_fast at every corner; the operating-point bench prints the SFP node capacitance.
   * - 3
     - Rb Cc of 20 us put the coupling corner within 3 % of its limit with bcs passives at -20 C.
     - Degrades margin
     - Rb Cc of 28 us (Cc 14 pF, Rb 2 Mohm of rppd); ff_cold is a corner.
     - boot_corner at every corner.
   * - 4
     - At power-up READY rises long before the bootstrap gates reach VB.
     - Breaks function
     - Precharge switches hold GP at VB while PD is high (built in caspian_bias). PD must stay high
       until both rails are valid. READY counts from PD release.
     - Later work: the start-up bench and an Icarus case with PD high from time zero, both with
       caspian_ready.
   * - 5
     - Flops and latches in a deck with CLK held high settle wherever the solver lands, so ENHI
       and the switches take random states.
     - Blocks rows
     - caspian_ctrl is combinational. Only READY will be sequential, in caspian_ready.
     - Operating-point bench, which prints no figure on a wrong logic level or on V(GP) - V(VB)
       of 10 mV or more (row op_gate_bias).
   * - 6
     - A clock gate that keeps its enable while CLK is high leaves TRK high after PD.
     - Breaks function
     - TRK = CLK and not PD, with no storage.
     - Power-down transient (row pd_trk) with CLK held high. The Icarus case with CLK at 0, 1 and X
       is later work with the logic bench.
   * - 7
     - With VDD up and VDDL absent, switch PMOS junctions with wells on VDDL back-power the 1.2 V
       rail.
     - Breaks reliability
     - PMOS wells on the follower side. The supply sequence is stated in the datasheet.
     - Later work: the sequencing bench (current into VDDL, target under 1 uA).
   * - 8
     - Below the coupling corner the drain of M1 is fixed, so a full-scale step leaves a tail of
       about 10 LSB that decays with Rb Cc.
     - Degrades video
     - M1 at a longer L for intrinsic gain, target 2 LSB. The tail is stated in the datasheet.
     - Later work: the step bench (held error 100 ns to 100 us after a full-scale step).
   * - 9
     - Third-harmonic terms of the THD budget were added in power although they share a bin.
     - Degrades margin
     - HD3 budgeted in amplitude: follower -76, switch -74, mirror -80 dBc, HD2 residue -72 dBc.
     - thd_fast at every corner. The model's per-block terms are later work.
   * - 10
     - The whole synthesised logic in every tracking transient makes the mismatch run the CI
       bottleneck.
     - Degrades CI time
     - Tracking benches carry caspian_ctrl only, and the mismatch record is 256 points.
     - CI's own time, printed by the CI script and given in the README.
   * - 11
     - During hold the next pixel steps SFP and SFN by 250 mV in opposite directions. Each switch
       PMOS couples its well step into its own held node through the drain junction, a few mV on
       1 pF where half an LSB is 0.24 mV.
     - Degrades held value
     - A replica of each switch PMOS, held off by VDDL in the same well, couples the same step
       into the opposite held node, so a differential step cancels. The wells stay off VDDL.
     - Hold-step bench (row hold_step): a full-scale differential step during hold, limit half an
       LSB.
   * - 12
     - The column stage wakes with the IP. PD falls while the inputs are still near 2.5 V, then
       the inputs drop 1.1 V. Cc pulls GP to about 1.3 V, M1 leaves saturation and the output is
       wrong for tens of microseconds, long after READY.
     - Breaks function
     - The README's operating rules require PD to stay high until both inputs have settled at their
       common mode.
       A schematic transient at tt outside the configuration, with the logic as behavioural sources,
       reproduced the case (GP at 1.28 V 1 us after the inputs settle, 1.72 V after 17 us, VB
       2.30 V).
     - Later work: the start-up bench brings the inputs from 0 V and from VDD, in that order.
