===================================================
boot_stress, attempt 2: a wider bottom-plate switch
===================================================

Status
  Withdrawn as an out-of-reach record: design review finding 41 traced the excess to other nodes (design failures, section 2.7).

Rows
  boot_stress_pd_v, boot_stress_startup_v, boot_stress_clocking_v and boot_switch_lv_stress (largest abs(Vgs), abs(Vgd) or abs(Vds) of an sg13_lv device of the bootstrapped variant, at most 1.32 V)

Change
  XMB made 4 um in place of 2 um, to hold BP nearer VSS as the gate rises.

Figure
  No change from the 1.386 V of the cell as sized, at ff_cold.

Run
  signoff sim signoff/caspian.toml -D sampler=boot switch --corner ff_cold, schematic sampler.

Outcome
  Not kept.

The attempt is also described in the design failures, section 2.7.
