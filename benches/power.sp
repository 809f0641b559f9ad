* caspian-driver power: both rails with the sample clock running, after READY

.include spice/caspian_buffer.spice
.include spice/caspian_top.spice
.include benches/pins.inc

* ---- clock: 40 MS/s fast, 5 MS/s low power -------------------------------------
* PD falls a quarter period after the fourth rising clock edge, READY rises on the
* 67th edge after that (71 periods), and the record starts one period later. A
* step of 1/50 of a period moved power_mw by under 0.03 % at tt against 1/100 in
* both modes (step sweep, doc/ci-time.rst). Some longer steps stopped at a clock
* edge in the low-power mode with timestep too small (design failures 1.36).
.param fclk     = {speed > 0.5 ? 40e6 : 5e6}
.param trelease = {4.25/fclk}
.param settle   = {72/fclk}
.param record   = {16/fclk}
.param edge     = 100p
.param tmax     = {0.02/fclk}

* reltol 1e-3 moved the low-power figure by 0.14 %, 3e-4 by 0.06 % (CI time note,
* section 1.3)
.options reltol=3e-4

* With rshunt on every node, the low-power run of the transmission-gate variant stopped
* at tt with timestep too small on IBIAS. trtol=1 passes that point.
.options trtol=1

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

* ---- input at its common mode, 500 ohm per leg ----------------------------------
VINP    SRCP  0     dc 1.4
VINN    SRCN  0     dc 1.4
RSRCP   SRCP  INP   500
RSRCN   SRCN  INN   500

* ---- sample clock, tracking while high --------------------------------------------
VCLK    CLK_DRV 0   pulse({vddl} 0 {0.5/fclk} {edge} {edge} {0.5/fclk-edge} {1/fclk})
RCLK    CLK_DRV CLK 100

* caspian_ready stays transistors, so the figure includes its power
XDUT    INP INN IBIAS CLK SPEED PD OUTP OUTN READY VDD VDDL 0 caspian_top

.tran 100p {settle+record} 0 {tmax}

* only what the measures read is kept, because the whole IP has about 1,000 nodes
.save v(ready) i(VDD) i(VDDL)

.meas tran ready_v  find v(ready) at={settle}
.meas tran idd      avg i(VDD)  from={settle} to={settle+record}
.meas tran iddl     avg i(VDDL) from={settle} to={settle+record}
.meas tran power_mw param='-(idd*vdd + iddl*vddl)*1e3'

.end
