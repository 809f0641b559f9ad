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
was read against short simulations (cases 17 to 21). The second landing was read by four
reviewers, each with short decks, mutants and queries on scratch copies (cases 22 to 35), and the
plan for the second release by one more (cases 36 to 40). Two reviewers then read the
bootstrapped variant with probes in private copies (cases 41 to 49), and one more read the plan for
a DC-tracked gate bias (cases 50 to 52), with case 53 from the bootstrap comparison behind the
bootstrapped switch. Each finding is listed below with its
failing case, its severity, the fix taken and the test or run that covers it. Where the covering
run is later work, the item is on the pending list of the sign-off configuration.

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
       71 devices in the core against 27). After row F was split (case 26) it took 179 s and
       194 s against 76 s and 83 s on the schematic at a 50 ps step on a loaded machine (2.3
       times, 113 devices against 33), within the bound of three, so the fingers stay as drawn
       (layout note). CI's time is in the README.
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
   * - 22
     - ENHI follows SPEED at once, but the count restarted only when the synchronised SPEED
       differed from the mode last seen, so a SPEED pulse undone between clock edges (9 ns) or
       with CLK stopped (2 us) left READY high again with the count at 64.
     - Breaks function
     - Any SPEED level other than the synchronised mode clears the release chain at once, and
       the chain holds the restart after SPEED returns. READY rises on the 67th rising edge after
       the last change of SPEED, as after PD (design failures, section 1.24).
     - Logic bench (row logic_bench): 9 ns and 2 us pulses and held changes with CLK parked low
       and high, and 100 pulses and changes on a running clock, each requiring READY low until
       the 67th edge. The first caspian_ready fails 329 of its checks, and the fault
       release_one_stage fails 39.
   * - 23
     - A mutant whose count clears to 64 passed both Icarus benches, which sampled only after
       rising edges.
     - Hides a slip
     - The logic bench checks READY as PD falls and after 2 us with CLK parked low and high. The
       reset test samples every output once between PD release and the first edge.
     - Logic bench and reset test (rows logic_bench and logic_reset). The same mutant, applied
       once to a copy of the new caspian_ready, fails 350 checks of the logic bench.
   * - 24
     - READY was a combinational AND whose inputs changed on the recount edge, and OpenSTA put
       the mode comparison first by 6 to 13 ps.
     - Glitch on an asynchronously read flag
     - READY is a register cleared with the count. The synthesis script asserts that READY is
       the Q of one flop and that nothing else drives it.
     - Flow timing (PD to READY 2.53 ns slow, 1.01 ns fast, through the clear arcs) and the logic
       bench, which fails on any change of READY on the edges of a count, the recount edge
       included. Zero-delay Icarus did not reproduce the old glitch, so no failing simulation of
       the old design stands behind this row.
   * - 25
     - In the fast mode XS9's centre VSS strip in row S carried about 409 uA on 0.26 um
       (1.57 mA/um), and the DP, DN and select-switch strips 0.8 mA/um, against the kit's 1 mA/um
       for Metal1.
     - Breaks reliability
     - XS9 in eight fingers of 5.625 um a side with 0.30 um strips, cascode and bootstrap strips
       0.40 um wide, and the VSS port on the switch row's bus. The layout script computes every
       strip, bus, trunk and via group from its drawn widths and the op bench's drain currents at
       the highest corner, and writes no GDS above half the kit's figures (design failures,
       section 1.28).
     - ``make layout``: worst 0.357 mA/um on Metal1, 0.612 on Metal2, 0.596 on Metal3 and
       0.060 mA a cut on Via1 and Via2 (layout note, section 5).
   * - 26
     - The 70 um fingers of M1 left N+ active 20 to 24 um from the nearest ptap (23.86 um by the
       script's check on that drawing). The kit's deck checks LU.b only for whole islands, so
       DRC passed.
     - Breaks reliability
     - M1p and M1n in 16 fingers of 35 um, in two halves of row F about a ptap strip across its
       middle, common-centroid with end dummies in each half. M3p and M3n in 8 fingers of 25 um
       with end dummies (design failures, section 1.27).
     - The layout script samples every N+ island and writes no GDS beyond 20 um. ``make layout``
       printed 19.60 um (layout note, section 4), and ``signoff run signoff/caspian_core.toml``
       ends SIGNOFF PASS with bw_fast of 211 MHz at ss_hot on the extracted core.
   * - 27
     - Five of eight one-line mutants of the model bench (Rout from twice the injected current,
       the leg sensitivity doubled, the follower lag dropped, the SNDR peak per side, the step at
       twice full scale) passed every model test.
     - Hides a slip
     - Known-answer tests of the parameter extraction on synthetic raw files, with the mutants
       rerun. Later work, with the bootstrapped variant, which the model must describe too.
     - Not built yet; on the pending list (model-extraction-tests).
   * - 28
     - Only THD compares the model with the transistors. Halving Rout moved the model's THD by
       0.04 dB but its bandwidth by 11 %, and its low-power bandwidth is 9 to 12 % above the
       transistors.
     - Unchecked datasheet figures
     - Project rows on the model's error against transistor bandwidth, noise and step tail from
       the same bench run. Later work, with the bootstrapped variant.
     - Not built yet; on the pending list (model-comparison-rows).
   * - 29
     - The model's THD sigma at ss_cold is 0.48 dB against 1.19 dB for the 30 transistor samples.
     - Optimistic yield
     - The transistor mismatch deck with one device's mismatch on at a time against the model's
       sensitivities, and the missing term added. Later work, with the bootstrapped variant.
     - Not built yet; on the pending list (model-mismatch-spread).
   * - 30
     - The sampler PMOS at a quarter width fails model_thd_pred only at ss_hot, by 1.2 dB, where
       the transistor row fails too.
     - Weak fault check
     - A project row on the model's predicted HD2 (at most -80 dBc), which that fault fails by at
       least 10 dB at tt and both slow corners. Later work, with the bootstrapped variant.
     - Not built yet; on the pending list (model-hd2-row). The fault stays aimed at
       model_thd_pred until then.
   * - 31
     - The powerdown bench drove a 1 MHz tone through power-down, so SFN moved under the open
       switches and pd_drift_mv depended on the tone's phase, and two of the three recorded
       attempts resized the keepers, which the leak does not pass through.
     - Open row on the wrong attempts
     - The inputs are held still at full scale. Three attempts aimed at the NMOS dummies' gate
       current (a 17.5/0.13 um dummy, dummy gates parked in power-down, a thick-oxide dummy) are
       recorded, and none is kept, because each either misses or trades the drift for a larger
       error (design failures, section 1.33).
     - Powerdown bench (row pd_hold): 1.195 mV at ff_hot and 0.667 mV at ff_cold, met at tt and
       the slow corners. The row is out of reach with those records.
   * - 32
     - PD was driven with a 100 ps edge, and PRE dipped 27 mV below VSS for 32 ps as PD rose.
     - Row says little
     - Every deck drives PD and SPEED through one route model (2 ns edge, 1 kohm, 50 fF of
       cparasitic). The rows keep their limit and their instantaneous peak (design failures,
       section 1.35).
     - Powerdown and start-up benches (rows lv_stress_v and lv_stress_startup_v): 1.332 and
       1.340 V at ff_hot, 1.335 and 1.345 V at ff_cold, from the switch drivers' own clock
       edges. Both rows are out of reach with their records.
   * - 33
     - The 5 us wait and the 1.9 V power-down input limit were shown by hand only, and no row
       named the pdlimit bench.
     - Rules without a check
     - Project row pd_input_limit_v (the highest follower-side node with both inputs at 1.9 V in
       power-down, at most 1.32 V, every corner). The start-up bench prints, unjudged, the
       cycles and \|GP - VB\| when PD falls 1 us after the inputs settle. The README and the
       datasheet word the 5 us wait as a power-up rule.
     - pdlimit bench (row pd_input_limit_v: 1.062 V at tt, 1.141 V at ff_hot) and the start-up
       bench (wait_1us figures: GP leaves VB by up to 133 mV at ss_hot, the held output stays
       within 0.31 LSB).
   * - 34
     - ``make check`` took 3,499 s on 8 cores, and on a busy machine every chain run passed
       signoff's 30-minute run limit.
     - Costs CI time
     - caspian_ready in Icarus through d_cosim in the chain and in every start-up run but one
       transistor run at tt in the fast mode, its transistors kept in the power bench. Each
       transient bench's step from a recorded sweep (CI time note). ``quit`` at the end of each
       control block, where batch mode ran the record a second time. Only the measured vectors
       saved (design failures, sections 1.30 to 1.32).
     - CI's printed time: 633 s in make check on 8 cores in the clean-clone run of release 1, and 658 and 779 s in two runs before the last step sweeps (CI time note)
   * - 35
     - At ss_hot the tracking output's THD is -73.1 dBc at 4.25 MHz and -60.8 dBc at 18.5 MHz
       against -84.2 and -95.8 dBc at the follower outputs, so the transmission gate sets it.
     - Little margin near Nyquist
     - The bootstrapped sampling switch as a second variant of caspian_sampler
       (spice/caspian_sampler_boot.spice), with the project row thd_nyquist (0.5 Vppd at 18.5 MHz,
       at most -75 dBc) on it and the same figure printed by a stretch row for the transmission
       gate.
     - Both variants' runs in CI of 2026-12-22: thd_nyquist -83.2 dBc at ss_hot on the
       bootstrapped variant against -60.8 dBc on the transmission gate, and thd_fast -84.1 against
       -73.1 dBc. The bootstrap comparison behind the bootstrapped switch (bootstrap note,
       section 6) puts the output within 0.3 dB of the follower at every corner.
   * - 36
     - No operating point holds the bootstrap capacitor's charge, so with CLK held high from the
       operating point the switch's Vgs is 0.61 V at ss_cold, near its threshold, and the ac,
       noise, thd, mismatch and step benches would judge an uncharged switch.
     - Blocks the variant's rows
     - Every tracking transient of the variant tracks at the operating point and then holds for
       about 29 ns before it tracks again. Its bandwidth comes from a 20 mV differential step read
       by caspian/stepbw.py, whose tests check a single pole to 1 % and fail on swapped input and
       output, an unsettled record and a missing or garbled file. The step bench reads SFP - SFN
       for both variants. The noise row stays open for the variant, with its reason on the
       pending list. Where a floating held node defeats the operating point (ss_cold), ngspice's
       transient operating point runs ten Rb Cc (design failures, section 2.6).
     - The variant's run in CI of 2026-12-22: bw_fast 251 MHz and bw_low 105 MHz at ss_hot, and
       the transient method within 0.07 % of .ac on the transmission gate (CI time note,
       section 1.8).
   * - 37
     - The start-up bench kept caspian_ready's transistors over three transients a run, 10 runs a
       variant, about as much simulated time as the chain.
     - Costs CI time
     - caspian_ready through d_cosim from its RTL in the chain and in every start-up run but
       one transistor run at tt in the fast mode. Its transistors stay in the power bench. The
       start-up rows come first in both variants, so the longest runs start first.
     - CI's printed time for both variants, and the CI time note.
   * - 38
     - A drawn sampler without its 1 pF loads fails the device match, and a layout key would put a
       sampler without loads into every bench.
     - Blocks the drawn sampler
     - A drawn switch cell and a schematic load cell, both leaf cells. Later work.
     - Not built yet; on the pending list (switch-layout).
   * - 39
     - One configuration for two variants fails the variant: sampler_pmos_quarter patches a file
       that the variant does not simulate, and a pending row under the file's name hides one
       variant's miss behind the other's reason.
     - Blocks the variant's sign-off
     - The configuration's name carries the variant (caspian-tg, caspian-boot) and includes the
       variant's own file (signoff/variant/), every pending row names its variant,
       sampler_pmos_quarter belongs to the transmission gate and boot_cb_quarter (one side's CB at
       a quarter) to the bootstrapped switch, and the variant's stress rows are new rows that
       judge Vgs, Vgd and Vds and print gate-to-bulk apart.
     - Both variants' runs in CI of 2026-12-22, each with its faults caught: boot_cb_quarter
       fails boot_switch_vgs at every corner (0.66 to 0.76 VDDL against 0.85).
   * - 40
     - With CB at 8 Cg, Vgs of the bootstrapped switch is 0.84 to 0.82 VDDL over the ss_cold swing,
       and Ron moves -13 to +16 % over the fast-mode swing.
     - Costs margin
     - MS 10/0.13 um and CB 0.79 pF, so CB is 11.3 to 19.5 times (Cg + Cx) from the charge
       balance, and Ron within +-15 % over each mode's swing.
     - Switch bench of the variant (rows boot_switch_vgs, boot_switch_ron and
       boot_switch_ron_flat): Vgs at least 0.871 VDDL (ff_hot), Ron at most 125 ohm (ss_hot) and
       within 7.1 % (ss_cold). MS's Vgd stays at or below 1.20 V, and the stress rows are unmet at
       the fast corners by the release chain and caspian_ctrl's drivers (design failures,
       section 2.7).
   * - 41
     - At ff_cold, on every rise of TRK, XID2P of the bottom-plate release sees 1.387 V because
       TRKD dips to -67 mV while the slow XID1N leaves TRKN halfway, NORA floats and is kicked
       through XNRP1, and XP is held only by the 0.5 um XM6P against XM5A's edge. The four
       out-of-reach records of the variant's stress rows had aimed at other devices.
     - Wrong out-of-reach records
     - Hold capacitors on the release chain (TRKN 20 fF, TRKD and BOT 40 fF to VSS, NORA 20 fF to
       VDDL), 15 fF from XP to TP, and 1 fF from TRK to MIDP against XM7's channel charge. The
       review's own levers made the figure worse (1.424 to 1.596 V, design failures, section
       2.10). The switch bench also runs its staircase through caspian_ctrl. Three attempts on
       caspian_ctrl's drivers gave 1.3338 V at best (section 2.14).
     - Switch bench (row boot_switch_lv_stress): 1.3448 V at ff_cold in the CI run of 2026-12-22,
       met at tt and the slow corners, unmet at ff and recorded as out of reach with three records
       on the review's levers. boot_stress_clocking_v, boot_stress_pd_v and boot_stress_startup_v
       (1.3466 to 1.3467 V at ff_cold) are set by caspian_ctrl's TRKB inverter and out of reach
       with the three driver records. VDDL is itself 1.32 V at the fast corners.
   * - 42
     - With the clock parked high at ff_hot the boosted island loses 14 nA (the charger XMTP and
       the discharge XM7 the most), so Vgs droops 18 mV/us, the switch is nearly off after about
       40 us, and after a stop of more than about 20 us the next hold edge forward-biases the top
       plate's well by more than 0.5 V.
     - Silent loss of tracking
     - Charger XMTP 8/0.4 um in place of 4/0.13 um, so the droop at ff_hot falls from 18.1 to
       11.0 mV/us. A longer XM7 leaks more in this kit and stays 1/0.13 um. The longest high clock
       stop is 5 us, an operating rule of the README and the datasheet.
     - Clocking bench with a 5 us high stop in both modes: boot_restart at most 0.053 LSB
       (ff_hot) and the new row boot_junction_forward_v (at most 0.3 V) at 0.151 V (ff_hot) in the
       CI run of 2026-12-22.
   * - 43
     - At turn-on the 4 um XM4 lifts BP faster than GP follows TP through the 0.5 um XMPP, so TP
       runs above VDDL and XMTP returns 10 to 16 fC to VDDL at ff_hot, 21 mV of the 28 mV margin
       of boot_switch_vgs.
     - Margin rests on a race
     - XM4 1/0.13 um in place of 4/0.13 um, so the bottom plate rises slower than the gate follows
       the top plate. The charge ratio is reported as a capacitance ratio no longer. The charge that
       a turn-on returns to VDDL was not measured.
     - New row boot_track_vgs on the clocking bench through caspian_ctrl (lowest Vgs 5 ns into
       each track, at least 0.85 VDDL): 0.861 VDDL at ff_hot in the low-power mode, and
       boot_switch_vgs 0.860 VDDL at ff_hot, both in the CI run of 2026-12-22.
   * - 44
     - The kit's MOS model has no drain-source capacitance and the schematic had no wire load from
       SFP to OUTP, so hold_step (0.00014 mV) and boot_switch_hold (0.0002 mV) could not fail. With
       0.2 fF from each follower node to its held node hold_step read 0.079 mV at ff_hot.
     - Rows that cannot fail
     - An estimated 0.2 fF wire load from each follower node to its held node in both samplers,
       until the switch cells are drawn and extracted. The switch bench reads the change of
       OUTP - OUTN as a vector difference.
     - hold_step 0.101 mV (tg) and 0.080 mV (boot), and boot_switch_hold 0.097 mV, all at most
       0.24 mV, in the CI run of 2026-12-22.
   * - 45
     - With the held and boosted nodes floating at DC, most of the variant's runs at ss_cold fell
       back to ngspice's transient operating point, and op_gate_bias at ss_cold (0.15 mV) was the
       residue of that fallback.
     - Figures not what their rows say
     - ngspice's rshunt of 1e12 ohm at every node, .ic on the held nodes of the benches that
       start in hold, and a transient operating point with a step of zero, so a DC solution that
       fails is an error. The op bench reads GP - VB and the supply current at the end of its own
       transient. Design failures, section 2.6, is corrected.
     - Every run log of the clean-clone CI run of 2026-12-22, both variants: none holds
       "Transient op" (grep). op_gate_bias is at most 0.050 mV at every corner and both speeds.
   * - 46
     - The low-power mode's stress was never run at full scale with the real driver, and the
       junction list left out XP and XN, so the documents gave gate-to-bulk 1.93 V against 2.07 V
       on the switch bench at ff_hot.
     - Documented stress too low
     - boot_stress_clocking_v and boot_restart run at both speeds, and XP and XN join the junction
       list.
     - Clocking bench at both speeds. The largest gate-to-bulk figure is 2.05 V on the switch
       bench at ff_hot, and the datasheet gives it with its bench.
   * - 47
     - Three figures of the variant in the documents had no run behind them: the datasheet's
       swapped pedestal of ff_cold and ff_hot, the model's thd_mismatch at ss_hot beside a row
       judged at ss_cold, and the droop tables of the CI time note.
     - Unsupported figures
     - Every figure of the variant in README and datasheet taken again from the run that it names.
     - README and datasheet figures of the variant, each naming the CI run of 2026-12-22 or its
       own sweep.
   * - 48
     - The variant's noise row was left open although the tracking path is linear and
       time-invariant, so .noise about a state with each CB holding its tracked charge gives it.
     - Blocks the variant's release
     - The variant's noise bench reads each CB's voltage after a hold phase, sets it at DC through
       a noiseless 1 kohm resistor, and runs .noise from 1 kHz to 1 GHz. A split-band check
       (.noise below 20 MHz, a seeded transient above it) was run once at tt (noise note).
     - Row noise on the variant: 92.8 uVrms at ff_hot in the CI run of 2026-12-22, an estimate from
       .noise with the charge set at DC. The split-band check gave 85.3 against 82.6 uV at tt.
   * - 49
     - A clean-clone CI run took 1,743 s on 8 cores and 11,430 CPU seconds, about 95 minutes on a
       two-core machine before the drawn blocks and the model's rows are added.
     - Costs CI time
     - reltol swept per bench (1e-3 in startup_logic, mismatch and thd, 3e-4 in the start-up and
       power decks), the clocking bench shortened at a 10 ns step, the fallback transients gone,
       both variants' runs side by side in ``make check``, and .ci/run printing wall and CPU time
       (CI time note).
     - CI's printed time on 8 cores: 1,608 s and 10,546 CPU seconds for ``make check`` in the
       last clean-clone run (2026-12-23, alone on the machine). The 30 minutes are met and the
       7,200 CPU seconds are not. The chain and start-up benches take about half of it (CI time
       note, section 2.1).
   * - 50
     - With GP fed from a DC-tracked level the coupling response is flat, so the coupling-corner
       measurement finds no 3 dB fall, op_gate_bias compares GP with a VB that the variant no
       longer uses, and short_rb goes blind.
     - Blocks rows of a later variant
     - The variant's coupling measurement reports the sweep's lowest frequency as an upper bound
       when the gain stays within 3 dB of its peak, beside an op check of GP against LP, and the
       variant gets its own circuit fault (RS at a tenth).
     - Not built yet. The DC-tracked gate bias is later work, on the pending list
       (dc-bias-variant).
   * - 51
     - With a fixed current the level shift follows the rppd corner, so at ss_hot with wcs rppd the
       current source has 0.129 V of headroom at the top of the swing and tracks at k = 0.76.
     - Step tail returns at the slow corners
     - The current is set by a voltage across an rppd matched to RS, the shift is 0.45 to 0.50 V,
       and tracking is judged as abs(k - a) at most 0.02 over the swing.
     - Not built yet (dc-bias-variant). The step bench and a mismatch run of the variant will
       cover it.
   * - 52
     - A level-shift current copied from IBIAS is zero in power-down, so GP is precharged 0.55 to
       0.61 V low and needs about 17 us after release.
     - Start-up regression
     - The current source stays on in power-down, the inputs sit at their common mode for the last
       5 Rb Cc of power-down, and a start-up run has the inputs at 1.9 V.
     - Not built yet (dc-bias-variant). The variant's start-up rows will cover it.
   * - 53
     - Behind the bootstrapped switch the whole technique is 0.2 to 1.0 dB worse in THD than a
       plain follower with its drain on VDD, so a static term common to every fixture sets the
       follower's THD.
     - Technique shows no benefit
     - The datasheet states the comparison beside the technique. A fourth fixture with M1 in isolated p-wells, bulk on source, shows body effect of M1 as the
       static term: 10 to 20 dB less THD behind the bootstrapped switch at every corner
       (schematic). Any change of the follower needs its own review first.
     - Bootstrap note, sections 7 and 8 (``make bootstrap-corners``, outside CI).
