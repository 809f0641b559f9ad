* caspian-driver powerdown: PD asserted while CLK is held high

* ---- clock held high, tracking ---------------------------------------------------
VCLK    CLK_DRV 0   {vddl}
RCLK    CLK_DRV CLK 100

.include benches/powerdown.inc
.include benches/probes_buffer.inc
.include benches/lvstress.inc

.end
