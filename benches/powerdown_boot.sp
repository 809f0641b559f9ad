* caspian-driver powerdown_boot: PD asserted while the bootstrapped switches track

* ---- clock: hold for 30 ns to charge the bootstrap capacitors, then tracking ---------
* No operating point holds their charge, so the switches reach tracking through a hold.
VCLK    CLK_DRV 0   pwl(0 0 30n 0 30.1n {vddl})
RCLK    CLK_DRV CLK 100

.include benches/powerdown.inc
.include benches/probes_buffer.inc
.include benches/probes_boot_buffer.inc
.include benches/lvstress_boot.inc

* ---- switch gates after PD rises -----------------------------------------------------
* PD must open the switches at once and leave their gates at VSS.
Bgate_pd  gate_pd  0  v=max(v(lv_gp),v(lv_gn))
.save v(gate_pd)
.meas tran gate_track_v  min v(gate_pd) from={tpd-50n} to={tpd-1n}
.meas tran gate_pd_v     max v(gate_pd) from={tpd+10n} to={tend}

.end
