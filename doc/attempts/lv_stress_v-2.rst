=======================================================
lv_stress_v, attempt 2: More load on the switch drivers
=======================================================

Row
  lv_stress_v (largest voltage across any two terminals of an sg13_lv device as PD rises with CLK high, at most 1.32 V)

Change
  The 2 ns PD edge with 40 fF more on track and track_n inside caspian_ctrl, to slow the drivers' edges.

Figure
  1.330 V at ff_hot, TRKB's inverter the largest device.

Run
  The same copy of the ff_hot powerdown deck, schematic.

Outcome
  Not kept. Every cell still overshoots its own rail by about 1 % of its swing through its gate-drain capacitance.

The attempt is also described in the design failures, sections 1.11 and 1.35.
