* caspian-driver chain: 7 cycles in 64 held samples through both modes, after READY

.include spice/caspian_buffer.spice
.include benches/top_rtl.inc
.include benches/pins.inc

* ---- clock: 40 MS/s fast, 5 MS/s low power -------------------------------------
* PD falls a quarter period after the fourth rising clock edge, READY rises on the
* 67th edge after that (71 periods), and the record starts one period later. A
* step of 1/25 of a period moved sinad_db by 0.05 dB at ss_hot, the worst corner,
* against 1/200 (step sweep, doc/ci-time.rst).
.param fclk     = {speed > 0.5 ? 40e6 : 5e6}
.param fin      = {fclk*7/64}
.param trelease = {4.25/fclk}
.param settle   = {72/fclk}
.param record   = {64/fclk}
.param edge     = 100p
.param tmax     = {0.04/fclk}

* ---- rails and bias ---------------------------------------------------------------
VDD     VDD        0  {vdd}
VDDL    VDDL       0  {vddl}
* the bias source saturates at VDD, as in rails.inc
BIBIAS  VDD    IBIAS  i = 25u*tanh(v(VDD,IBIAS)/0.1)

* ---- static pins: SPEED from the row, PD high until release -------------------------
VSPEED  SPEED_DRV  0  {speed*vddl}
XSPEED  SPEED_DRV  SPEED  0  sar_route
VPD     PD_DRV     0  pwl(0 {vddl} {trelease} {vddl} {trelease+pin_edge} 0)
XPD     PD_DRV     PD     0  sar_route

* ---- differential input from release, 500 ohm per leg ----------------------------
* The tone starts at its zero crossing as PD falls, so Cc holds the same charge as it
* does with the input at its common mode.
VINP    SRCP  0     dc 1.4 sin(1.4  0.125 {fin} {trelease})
VINN    SRCN  0     dc 1.4 sin(1.4 -0.125 {fin} {trelease})
RSRCP   SRCP  INP   500
RSRCN   SRCN  INN   500

* ---- sample clock: tracking while high, rising edges on whole periods -------------
VCLK    CLK_DRV 0   pulse({vddl} 0 {0.5/fclk} {edge} {edge} {0.5/fclk-edge} {1/fclk})
RCLK    CLK_DRV CLK 100

* caspian_ready runs from its RTL, since no figure here is its timing or power
XDUT    INP INN IBIAS CLK SPEED PD OUTP OUTN READY VDD VDDL 0 caspian_top_rtl

.tran {tmax} {settle+record+1/fclk} 0 {tmax}

* ---- READY at the start of the record --------------------------------------------
.meas tran ready_v find v(ready) at={settle}

.control
* only the written vectors are kept, because the IP has hundreds of nodes
save v(outp) v(outn) v(clk) v(ready)
run
write chain.raw v(outp) v(outn) v(clk) v(ready)

* Without quit, batch mode runs the whole transient a second time after this block.
quit
.endc

.end
