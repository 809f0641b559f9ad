====================================================================
boot_stress, attempt 3: a smaller delay stage and longer NOR devices
====================================================================

Status
  Withdrawn as an out-of-reach record: design review finding 41 traced the excess to other nodes (design failures, section 2.7).

Rows
  boot_stress_pd_v, boot_stress_startup_v, boot_stress_clocking_v and boot_switch_lv_stress (largest abs(Vgs), abs(Vgd) or abs(Vds) of an sg13_lv device of the bootstrapped variant, at most 1.32 V)

Change
  XID2 made smaller, and then the NOR devices longer, to slow the edges that couple through gate-drain capacitance. A third try made the NOR pull-downs smaller.

Figure
  1.47 to 1.53 V at ff_cold with the smaller XID2 or the longer NOR devices, worse; 1.375 V with the smaller NOR pull-downs, against 1.386 V.

Run
  signoff sim signoff/caspian.toml -D sampler=boot switch --corner ff_cold, schematic sampler.

Outcome
  Not kept. What remains is the Miller overshoot of a CMOS stage at a 50 ps clock edge on a VDDL that is itself 1.32 V at the fast corners. caspian_ctrl's drivers, shared with the transmission-gate variant, pass 1.32 V by 14 to 26 mV there as well (lv_stress_v, attempts 1 to 3), so no change to the cell alone meets the rows.

The attempt is also described in the design failures, section 2.7.
