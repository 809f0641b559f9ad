* ============================================================================
* sequencing.inc
* VDD up while VDDL is absent
* ============================================================================

* The deck includes its probe and stress files after this one.

.include spice/caspian_buffer.spice
.include spice/caspian_top.spice
.include benches/pins.inc

* ---- timing: VDD ramps, then the current into VDDL is read ----------------------
* The record runs about nine Rb Cc past the ramp, because GP, and with it DP, reach
* their DC levels only through Rb while the precharge switches are off.
.param tramp  = 1u
.param settle = 250u
.param window = 1u
.param tstop  = {tramp+settle+window}

* ---- VDD ramps up, VDDL stays at 0 V ----------------------------------------------
VDD     VDD        0  pwl(0 0 {tramp} {vdd})
VDDL    VDDL       0  0

* the bias source saturates at VDD, as in rails.inc
BIBIAS  VDD    IBIAS  i = 25u*tanh(v(VDD,IBIAS)/0.1)

* ---- 1.2 V pins low, as their own domain is down ----------------------------------
VSPEED  SPEED_DRV  0  0
XSPEED  SPEED_DRV  SPEED  0  sar_route
VPD     PD_DRV     0  0
XPD     PD_DRV     PD     0  sar_route
VCLK    CLK_DRV    0  0
RCLK    CLK_DRV    CLK    100

* ---- inputs at the common mode, 500 ohm per leg ---------------------------------------
VINP    SRCP  0     dc 1.4
VINN    SRCN  0     dc 1.4
RSRCP   SRCP  INP   500
RSRCN   SRCN  INN   500

XDUT    INP INN IBIAS CLK SPEED PD OUTP OUTN READY VDD VDDL 0 caspian_top

* 200 ns moved every figure by under 0.1 % against 50 ns at tt, ss_cold and ff_hot
* and keeps five points across the ramp (step sweep, doc/ci-time.rst)
.tran 1n {tstop} 0 200n

.save i(VDDL) v(xdut.xbuffer.sfp)

* ---- current into VDDL once VDD is up, and during the ramp ------------------------------
.meas tran iddl_max  max i(VDDL) from={tstop-window} to={tstop}
.meas tran iddl_min  min i(VDDL) from={tstop-window} to={tstop}
.meas tran vddl_backfeed_ua param='max(abs(iddl_max),abs(iddl_min))*1e6'
.meas tran ramp_max  max i(VDDL) from=0 to={tramp}
.meas tran ramp_min  min i(VDDL) from=0 to={tramp}
.meas tran vddl_ramp_ua param='max(abs(ramp_max),abs(ramp_min))*1e6'
.meas tran sfp_v     find v(xdut.xbuffer.sfp) at={tstop-1n}
.meas tran outp_v    find v(outp) at={tstop-1n}
