===================================================================
lv_stress_startup_v, attempt 1: PD on a 2 ns edge through its route
===================================================================

Row
  lv_stress_startup_v (largest voltage across any two terminals of an sg13_lv device, rails ramped with PD high, then PD released, at most 1.32 V)

Change
  PD and SPEED driven through one route model (2 ns edge, 1 kohm, 50 fF) in place of 100 ps edges through 1 kohm.

Figure
  1.340 V at ff_hot (was 1.346 V) and 1.345 V at ff_cold (was 1.360 V) in both modes, track's and TRKB's inverters at a clock edge the largest devices.

Run
  signoff sim signoff/caspian.toml startup --corner ff_hot,ff_cold --at speed=0,1, caspian_ready in Icarus, schematic sampler and logic with the extracted core.

Outcome
  Kept in every bench as the drive of a static pin.

The attempt is also described in the design failures, sections 1.11 and 1.35.
