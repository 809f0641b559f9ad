=============================================
boot_drivers, attempt 1: a weaker first stage
=============================================

Rows
  boot_stress_clocking_v, boot_stress_pd_v and boot_stress_startup_v (largest abs(Vgs), abs(Vgd) or abs(Vds) of an sg13_lv device of the bootstrapped variant, at most 1.32 V), where caspian_ctrl's TRK and TRKB drivers pass the rails at ff

Change
  u_gate made sg13g2_nand2_1 in place of sg13g2_nand2_2 (rtl/caspian_ctrl.sv and the cell check in synth/caspian_ctrl.tcl), so track_n reaches u_trk and u_split on a slower edge and couples less charge into TRK and TRKB through their gate-drain capacitance.

Figure
  lv_stress_ctrl_v 1.3368 V at ff_cold, TRK 16.1 mV above VDDL and 13.5 mV below VSS. On the clocking bench at ff_hot the drivers' own devices reach 1.3338 V (TRK's inverter) and TRKB passes VSS by 10.4 mV. boot_track_vgs falls from 0.8647 to 0.8639 VDDL.

Run
  signoff sim signoff/caspian.toml -D sampler=boot switch --corner ff_cold (lv_stress_ctrl_v, the cell's devices with TRK and TRKB from caspian_ctrl) and signoff sim signoff/caspian.toml -D sampler=boot clocking --corner ff_hot --at speed=1, each on a copy of the tree with the change, schematic sampler and caspian_ctrl, with the extracted core on the clocking bench. The clocking bench ran with its 10 ns step limit and shortened run, before its operating point was given a start state. Without the change the same runs give lv_stress_ctrl_v 1.3468 V with TRK 26.8 mV above VDDL and 23.3 mV below VSS, and 1.3400 V for the drivers' own devices on the clocking bench (TRKB's inverter, TRK's 1.3389 V).

Outcome
  Not kept. The overshoot falls by about 10 mV but still passes 1.32 V, because VDDL is itself 1.32 V at ff. The slower first stage also moves the sampling edges of both variants, whose rows were not rerun with it.

The attempt is also described in the design failures, section 2.14.
