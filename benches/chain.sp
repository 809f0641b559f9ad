* caspian-driver chain: 7 cycles in 64 held samples through both modes

.include spice/caspian_top.spice
.include benches/rails.inc

* ---- clock: 40 MS/s fast, 5 MS/s low power -------------------------------------
.param fclk   = {speed > 0.5 ? 40e6 : 5e6}
.param fin    = {fclk*7/64}
.param settle = 0.5u
.param record = {64/fclk}
.param edge   = 100p
.param tmax   = {speed > 0.5 ? 50p : 200p}

* ---- differential input, 500 ohm per leg ---------------------------------------
VINP    SRCP  0     dc 1.4 sin(1.4  0.125 {fin})
VINN    SRCN  0     dc 1.4 sin(1.4 -0.125 {fin})
RSRCP   SRCP  INP   500
RSRCN   SRCN  INN   500

* ---- sample clock: tracking while high, the first hold at settle + T/2 ------------
VCLK    CLK_DRV 0   pulse({vddl} 0 {settle+0.5/fclk} {edge} {edge} {0.5/fclk-edge} {1/fclk})
RCLK    CLK_DRV CLK 100

XDUT    INP INN IBIAS CLK SPEED PD OUTP OUTN READY VDD VDDL 0 caspian_top

.tran {tmax} {settle+record+1/fclk} 0 {tmax}

.control
run
write chain.raw v(outp) v(outn) v(clk)
.endc

.end
