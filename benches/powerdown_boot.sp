* caspian-driver powerdown_boot: PD asserted while the bootstrapped switches track

* ---- clock: tracking at the operating point, a hold phase, then held high ----------
* The clock is high at the operating point, because a held node floats at DC and at
* ss_cold the operating point then fails into a transient one that leaves GP off its
* DC level. The hold from 1 ns charges the bootstrap capacitors, which no operating
* point can.
VCLK    CLK_DRV 0   pwl(0 {vddl} 1n {vddl} 1.1n 0 30n 0 30.1n {vddl})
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
