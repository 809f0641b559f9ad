======================================================
boot_drivers, attempt 3: a larger load on TRK and TRKB
======================================================

Rows
  boot_stress_clocking_v, boot_stress_pd_v and boot_stress_startup_v (largest abs(Vgs), abs(Vgd) or abs(Vds) of an sg13_lv device of the bootstrapped variant, at most 1.32 V), where caspian_ctrl's TRK and TRKB drivers pass the rails at ff

Change
  A 40 fF cap_cmim (5.16 x 5.16 um) from each of TRK and TRKB to VSS inside caspian_buffer, and on the switch bench at the outputs of caspian_ctrl, to lower the share of each gate-drain kick on the line.

Figure
  lv_stress_ctrl_v 1.3463 V at ff_cold, TRK 26.3 mV above VDDL and 23.6 mV below VSS. On the clocking bench at ff_hot the drivers' own devices reach 1.3398 V (TRKB's inverter), and restart_error_lsb rises from 0.054 to 0.060 LSB.

Run
  signoff sim signoff/caspian.toml -D sampler=boot switch --corner ff_cold (lv_stress_ctrl_v, the cell's devices with TRK and TRKB from caspian_ctrl) and signoff sim signoff/caspian.toml -D sampler=boot clocking --corner ff_hot --at speed=1, each on a copy of the tree with the change, schematic sampler and caspian_ctrl, with the extracted core on the clocking bench. The clocking bench ran with its 10 ns step limit and shortened run, before its operating point was given a start state. Without the change the same runs give lv_stress_ctrl_v 1.3468 V with TRK 26.8 mV above VDDL and 23.3 mV below VSS, and 1.3400 V for the drivers' own devices on the clocking bench (TRKB's inverter, TRK's 1.3389 V).

Outcome
  Not kept. The overshoot is set by the drivers' on-resistance against their own gate-drain current, which the load does not change, so it moves by less than 1 mV.

The attempt is also described in the design failures, section 2.14.
