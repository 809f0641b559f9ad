=========================================
lv_stress_v, attempt 1: PD on a 2 ns edge
=========================================

Row
  lv_stress_v (largest voltage across any two terminals of an sg13_lv device as PD rises with CLK high, at most 1.32 V)

Change
  PD driven with a 2 ns edge in place of 100 ps, as an input filter would give. The powerdown bench has since driven PD so, through its route (1 kohm and 50 fF).

Figure
  1.332 V at ff_hot (was 1.347 V), TRKB's inverter now the largest device. The bench with the route later gave 1.332 V at ff_hot and 1.335 V at ff_cold.

Run
  A copy of the ff_hot powerdown deck that signoff wrote, plain ngspice with the kit's start-up file, schematic; then signoff sim signoff/caspian.toml powerdown --corner ff_hot,ff_cold.

Outcome
  Kept in every bench as the drive of a static pin. PRE's buffer no longer kicks, and the switch drivers' own Miller overshoot remains.

The attempt is also described in the design failures, sections 1.11 and 1.35.
