====================================================
lv_stress_startup_v, attempt 3: A weaker TRKB driver
====================================================

Row
  lv_stress_startup_v (largest voltage across any two terminals of an sg13_lv device, rails ramped with PD high, then PD released, at most 1.32 V)

Change
  TRKB driven by sg13g2_inv_8 in place of sg13g2_inv_16, with the 40 fF and the 2 ns PD edge.

Figure
  1.330 V at ff_hot on TRKB's inverter.

Run
  The same copy of the ff_hot powerdown deck, schematic.

Outcome
  Not kept. VDDL is itself 1.32 V at the fast corners, and the sampler's drivers need their 100 ps edges for the 12.5 ns tracking phase.

The attempt is also described in the design failures, sections 1.11 and 1.35.
