* caspian-driver powerdown_boot: PD asserted while the bootstrapped switches track

* ---- clock: hold at the operating point, then held high -----------------------------
* The clock is low at the operating point, so each CB starts charged to VDDL as it is
* after any hold, and the first track finds the cell as the product does. The held
* nodes float in hold and start from .ic.
VCLK    CLK_DRV 0   pwl(0 0 30n 0 30.1n {vddl})
RCLK    CLK_DRV CLK 100

.include benches/powerdown.inc
.include benches/probes_buffer.inc
.include benches/probes_boot_buffer.inc
.include benches/lvstress_boot.inc

.ic v(outp)=0.7 v(outn)=0.7

* ---- switch gates after PD rises -----------------------------------------------------
* PD must open the switches at once and leave their gates at VSS.
Bgate_pd  gate_pd  0  v=max(v(lv_gp),v(lv_gn))
.save v(gate_pd)
.meas tran gate_track_v  min v(gate_pd) from={tpd-50n} to={tpd-1n}
.meas tran gate_pd_v     max v(gate_pd) from={tpd+10n} to={tend}

.end
