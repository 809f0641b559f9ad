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
     - Start-up bench (row startup_cycles): rails ramped with PD high, PD released, GP within
       10 mV of VB and the held output within 1 LSB; row startup_ready, the held output within
       1 LSB once READY rises. The Icarus reset test (row logic_reset) holds PD high from time
       zero with CLK at 0, 1 and X.
   * - 5
     - Flops and latches in a deck with CLK held high settle wherever the solver lands, so ENHI
       and the switches take random states.
     - Blocks rows
     - caspian_ctrl is combinational. Only READY is sequential, in caspian_ready, whose flops
       PD clears.
     - Operating-point bench, which prints no figure on a wrong logic level or on V(GP) - V(VB)
       of 10 mV or more (row op_gate_bias).
   * - 6
     - A clock gate that keeps its enable while CLK is high leaves TRK high after PD.
     - Breaks function
     - TRK = CLK and not PD, with no storage.
     - Power-down transient (row pd_trk) with CLK held high, and the Icarus logic bench (row
       logic_bench) with PD asserted while CLK is 0, 1 and X.
   * - 7
     - With VDD up and VDDL absent, switch PMOS junctions with wells on VDDL back-power the 1.2 V
       rail.
     - Breaks reliability
     - PMOS wells on the follower side. The supply sequence is stated in the datasheet.
     - Sequencing bench (row vddl_backfeed_ua, at most 1 uA) at every corner.
   * - 8
     - Below the coupling corner the drain of M1 is fixed, so a full-scale step leaves a tail of
       about 10 LSB that decays with Rb Cc.
     - Degrades video
     - M1 at a longer L for intrinsic gain, target 2 LSB. The tail is stated in the datasheet.
     - Step bench (row step_tail), which finding 13 measured.
   * - 9
     - Third-harmonic terms of the THD budget were added in power although they share a bin.
     - Degrades margin
     - HD3 budgeted in amplitude: follower -76, switch -74, mirror -80 dBc, HD2 residue -72 dBc.
     - thd_fast at every corner. The model bench prints the follower's own term (thd_follower_db)
       beside the whole path's THD at every corner.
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
     - Start-up bench, with the inputs from 0 V and from the 1.9 V power-down input limit
       (finding 21).
   * - 13
     - A full-scale step leaves 18.5 LSB 100 ns after it and 17.9 LSB after 1 us (tt), because
       below the coupling corner the gain falls by about gds/(gm + gmb) of M1 and the difference
       decays with Rb Cc.
     - Degrades video
     - Three attempts at M1's length within the technique (design failures, section 1.7). M1 is
       now 560/0.9 um, which halves the tail. 2 LSB would need an L near 3.6 um, which the
       bandwidth row does not allow, so the row stays unmet on the pending list and the
       datasheet will state the tail.
     - Step bench (row step_tail, 1 us after the step, at most 2 LSB) at every corner, with the
       tracking path and CLK held high (finding 19).
   * - 14
     - The thd bench with three fixtures shows that holding M1's Vds buys 12 dB at ss_cold over
       a plain follower, while the AC coupling of the bootstrap gates adds at most 1.2 dB.
     - No row fails
     - A bootstrap comparison bench builds the three fixtures from the leaf blocks in the deck,
       with no switch in the product. With M1 now at 560/0.9 um (finding 13) the plain follower
       is itself linear enough, and the stack and its coupling together change the output THD
       by at most about 1 dB at any corner (schematic, ``make bootstrap-corners``). The datasheet
       will say so.
     - Bootstrap bench at the five corners (``make bootstrap-corners``) and its note.
   * - 15
     - THD at 18.5 MHz is -60.6 dBc at ss_hot, set by the transmission gate's Ron into 1 pF.
     - No row fails
     - THD near Nyquist is recorded per corner with SFP - SFN beside OUTP - OUTN. The
       bootstrapped sampling switch is the remedy and later work.
     - Bootstrap note (18.5 MHz column: -60.8 dBc at ss_hot as built, schematic) and the
       datasheet's THD curve from 1 to 19 MHz (``make plots``).
   * - 16
     - A hand-written netlister turns the mapped Verilog of caspian_ctrl into SPICE, where Yosys
       and OpenROAD already write such netlists.
     - Maintenance cost
     - caspian/netlist.py is retired. Yosys's write_spice writes the SPICE of caspian_ctrl and
       caspian_ready, with the port order set in the synthesis script.
     - ``make logic``, and every bench that carries the logic.
   * - 17
     - When PD falls, GP lands 1.0 to 1.3 mV below VB, common to both sides, and a 1 mV bound
       on GP would take 230 periods at tt.
     - Blocks a row
     - The start-up row judges OUTP - OUTN within 1 LSB and \|GP - VB\| within 10 mV.
     - Start-up bench (row startup_cycles, at most 64 periods) in both modes at every corner.
   * - 18
     - Extraction multiplies the devices in every transient, and caspian_ready in the level that
       every deck includes would bring finding 10 back.
     - Costs CI time
     - The core is drawn with few, wide fingers. caspian_ready sits in caspian_top beside
       caspian_buffer, which the tracking benches instantiate.
     - The extracted thd run at tt took 34.5 s against 20.8 s on the schematic (1.7 times, with
       71 devices in the core against 27), so the fingers stay as drawn (layout note). CI's time
       is in the README.
   * - 19
     - A step bench on held samples over 170 us would take about 19 minutes on the schematic.
     - Costs CI time
     - The step bench runs the tracking path with CLK held high and reads the settled value at
       the end of a 300 us record.
     - Step bench, about 1.3 s at tt on the schematic.
   * - 20
     - A circuit fault that moves the model cannot fail model_thd, because the model refits from
       the same patched circuit.
     - Blocks a fault check
     - A project row with a real bound on a model prediction, which that fault aims at.
     - Row model_thd_pred (the model's fast-mode THD at most -60 dBc at every corner) and the
       fault sampler_pmos_quarter (the OUTP switch PMOS at 11 um), which it catches at ss_hot.
   * - 21
     - In power-down the reference select switch saw 2.32 V (tt) to 2.50 V (ff_hot), and with
       the inputs at VDD SFP and OUTP reached 1.44 to 1.72 V across sg13_lv devices.
     - Breaks reliability
     - An HV PMOS keeper parks IBIAS near 1.2 V in power-down. The inputs must stay at or below
       1.9 V while PD is high. The bench bias source saturates at VDD. Edge kicks of the logic
       at the fast corners stay unmet (design failures, section 1.11).
     - Rows lv_stress_v, lv_stress_startup_v and lv_stress_sequencing_v at every corner.
