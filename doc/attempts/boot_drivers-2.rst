==================================================================
boot_drivers, attempt 2: an RC between the drivers and the sampler
==================================================================

Rows
  boot_stress_clocking_v, boot_stress_pd_v and boot_stress_startup_v (largest abs(Vgs), abs(Vgd) or abs(Vds) of an sg13_lv device of the bootstrapped variant, at most 1.32 V), where caspian_ctrl's TRK and TRKB drivers pass the rails at ff

Change
  An rppd of about 500 ohm (1/1.9 um) in series with each of TRK and TRKB inside caspian_buffer, between caspian_ctrl and the sampler, so that the sampler sees the drivers' edges through a low-pass of about 500 ohm times the line's load. On the switch bench the same 500 ohm took the place of the 1 milliohm link from caspian_ctrl.

Figure
  lv_stress_ctrl_v 1.3419 V at ff_cold, TRK 21.9 mV above VDDL and 20.0 mV below VSS at the sampler. On the clocking bench at ff_hot the drivers' outputs reach 1.3390 V (TRK) and 18.0 mV below VSS (TRKB), so the drivers' own devices stay at about 1.339 V.

Run
  signoff sim signoff/caspian.toml -D sampler=boot switch --corner ff_cold (lv_stress_ctrl_v, the cell's devices with TRK and TRKB from caspian_ctrl) and signoff sim signoff/caspian.toml -D sampler=boot clocking --corner ff_hot --at speed=1, each on a copy of the tree with the change, schematic sampler and caspian_ctrl, with the extracted core on the clocking bench. The clocking bench ran with its 10 ns step limit and shortened run, before its operating point was given a start state. Without the change the same runs give lv_stress_ctrl_v 1.3468 V with TRK 26.8 mV above VDDL and 23.3 mV below VSS, and 1.3400 V for the drivers' own devices on the clocking bench (TRKB's inverter, TRK's 1.3389 V).

Outcome
  Not kept. The resistor filters the sampler's side by a few millivolts, while the drivers, now unloaded by the sampler, keep their own overshoot.

The attempt is also described in the design failures, section 2.14.
