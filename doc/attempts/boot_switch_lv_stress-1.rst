=======================================================================================
boot_switch_lv_stress, attempt 1: a strong XID1N, the NOR's PMOS at VDDL, XP held to TP
=======================================================================================

Row
  boot_switch_lv_stress (largest abs(Vgs), abs(Vgd) or abs(Vds) of an sg13_lv device of the bootstrapped cell on the switch bench, ideal 50 ps drive, at most 1.32 V)

Change
  The three changes of design review finding 41 together: XID1N made 1/0.13 um in place of 0.3/0.3 um, the NOR's TRKD-gated PMOS moved to the VDDL end, and 5 fF from XP to TP.

Figure
  1.596 V at ff_cold (was 1.387 V), XNRP1 the largest device. NORA floats once TRKD rises and takes XNRP2's channel charge.

Run
  The staircase part of the switch bench (benches/switch_boot.sp) alone at ff_cold, run by ngspice with signoff's start-up file, schematic sampler.

Outcome
  Not kept. Every kick that remains is a share of a 1.32 V clock edge set by a ratio of capacitances, so a hold capacitor makes it smaller but never zero, and at ff, where VDDL is itself 1.32 V, any kick past a rail exceeds the row.

The attempt is also described in the design failures, section 2.10.
