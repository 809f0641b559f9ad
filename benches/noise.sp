* caspian-driver noise: tracking path held open, 1 kHz to 1 GHz

.include spice/caspian_buffer.spice
.include benches/rails.inc

* ---- differential input, noiseless 500 ohm per leg ------------------------------
VINP    SRCP  0     dc 1.4 ac 0.5
VINN    SRCN  0     dc 1.4 ac 0.5 180
RSRCP   SRCP  INP   500 noisy=0
RSRCN   SRCN  INN   500 noisy=0

* ---- clock held high, tracking ---------------------------------------------------
VCLK    CLK_DRV 0   {vddl}
RCLK    CLK_DRV CLK 100 noisy=0

XDUT    INP INN IBIAS CLK SPEED PD OUTP OUTN VDD VDDL 0 caspian_buffer

.control
noise v(outp,outn) VINP dec 20 1k 1g
setplot noise2
let noise_uvrms = onoise_total*1e6
print noise_uvrms
.endc

.end
