* caspian-driver power: both rails with the sample clock running

.include spice/caspian_top.spice
.include benches/rails.inc

* ---- clock: 40 MS/s fast, 5 MS/s low power -------------------------------------
.param fclk   = {speed > 0.5 ? 40e6 : 5e6}
.param settle = 0.5u
.param record = {16/fclk}
.param edge   = 100p

* ---- input at its common mode, 500 ohm per leg ----------------------------------
VINP    SRCP  0     dc 1.4
VINN    SRCN  0     dc 1.4
RSRCP   SRCP  INP   500
RSRCN   SRCN  INN   500

* ---- sample clock, tracking while high --------------------------------------------
VCLK    CLK_DRV 0   pulse({vddl} 0 {0.5/fclk} {edge} {edge} {0.5/fclk-edge} {1/fclk})
RCLK    CLK_DRV CLK 100

XDUT    INP INN IBIAS CLK SPEED PD OUTP OUTN READY VDD VDDL 0 caspian_top

.tran 100p {settle+record} 0 100p

.meas tran idd      avg i(VDD)  from={settle} to={settle+record}
.meas tran iddl     avg i(VDDL) from={settle} to={settle+record}
.meas tran power_mw param='-(idd*vdd + iddl*vddl)*1e3'


.end
