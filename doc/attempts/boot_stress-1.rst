==========================================================
boot_stress, attempt 1: a longer NOR pull-down to hold BOT
==========================================================

Status
  Withdrawn as an out-of-reach record: design review finding 41 traced the excess to other nodes (design failures, section 2.7).

Rows
  boot_stress_pd_v, boot_stress_startup_v, boot_stress_clocking_v and boot_switch_lv_stress (largest abs(Vgs), abs(Vgd) or abs(Vds) of an sg13_lv device of the bootstrapped variant, at most 1.32 V)

Change
  XNRN1 made 0.5/0.3 um in place of 1/0.13 um, so BOT stays high longer after TRK rises and the bottom plate is held at VSS until the gate has started to rise.

Figure
  No gain on the 1.386 V of the cell as sized, at ff_cold. BP still dipped to -0.084 V at the start of a track.

Run
  signoff sim signoff/caspian.toml -D sampler=boot switch --corner ff_cold, schematic sampler.

Outcome
  Not kept. The overshoot comes from the release chain and XP, not from the bottom plate.

The attempt is also described in the design failures, section 2.7.
