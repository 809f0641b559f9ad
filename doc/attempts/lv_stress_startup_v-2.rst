===============================================================
lv_stress_startup_v, attempt 2: More load on the switch drivers
===============================================================

Row
  lv_stress_startup_v (largest voltage across any two terminals of an sg13_lv device, rails ramped with PD high, then PD released, at most 1.32 V)

Change
  40 fF more on track and track_n inside caspian_ctrl, with PD on a 2 ns edge, on the drivers that set the start-up figure.

Figure
  1.330 V at ff_hot on TRKB's inverter as PD rose, against 1.332 V without the load.

Run
  A copy of the ff_hot powerdown deck that signoff wrote, plain ngspice with the kit's start-up file, schematic.

Outcome
  Not kept. The drivers' overshoot is about 1 % of their swing whatever their load.

The attempt is also described in the design failures, sections 1.11 and 1.35.
