==========================================================================
boot_switch_lv_stress, attempt 2: a strong XID1N and XP held, NOR as built
==========================================================================

Row
  boot_switch_lv_stress (largest abs(Vgs), abs(Vgd) or abs(Vds) of an sg13_lv device of the bootstrapped cell on the switch bench, ideal 50 ps drive, at most 1.32 V)

Change
  Two of the changes of design review finding 41: XID1N made 1/0.13 um in place of 0.3/0.3 um and 5 fF from XP to TP, with the NOR as built.

Figure
  1.424 V at ff_cold (was 1.387 V), XID2P the largest device. TRKN now falls sooner, so XID2N lets go of TRKD while BOT still falls.

Run
  The staircase part of the switch bench (benches/switch_boot.sp) alone at ff_cold, run by ngspice with signoff's start-up file, schematic sampler.

Outcome
  Not kept. Hold capacitors on TRKN, BOT, TRKD, NORA and XP took the cell to 1.3448 V at ff_cold and 1.3436 V at ff_hot (signoff sim signoff/caspian.toml -D sampler=boot switch --corner ff_cold and --corner ff_hot, schematic sampler). A kick through a capacitance ratio never reaches zero, and VDDL is itself 1.32 V at ff, so no hold capacitor meets the row there.

The attempt is also described in the design failures, section 2.10.
