* caspian-driver powerdown: PD asserted while CLK is held high

.include spice/caspian_buffer.spice

* ---- rails and bias ---------------------------------------------------------------
VDD     VDD        0  {vdd}
VDDL    VDDL       0  {vddl}
* the bias source saturates at VDD, as in rails.inc
BIBIAS  VDD    IBIAS  i = 25u*tanh(v(VDD,IBIAS)/0.1)

* ---- static pins: SPEED from the row, PD rising at 300 ns -------------------------
.param tpd = 300n
VSPEED  SPEED_DRV  0  {speed*vddl}
RSPEED  SPEED_DRV  SPEED  1k
VPD     PD_DRV     0  pwl(0 0 {tpd} 0 {tpd+100p} {vddl})
RPD     PD_DRV     PD     1k

* ---- differential input at 1 MHz, 500 ohm per leg ----------------------------------
VINP    SRCP  0     dc 1.4 sin(1.4  0.125 1e6)
VINN    SRCN  0     dc 1.4 sin(1.4 -0.125 1e6)
RSRCP   SRCP  INP   500
RSRCN   SRCN  INN   500

* ---- clock held high, tracking ---------------------------------------------------
VCLK    CLK_DRV 0   {vddl}
RCLK    CLK_DRV CLK 100

XDUT    INP INN IBIAS CLK SPEED PD OUTP OUTN VDD VDDL 0 caspian_buffer

.tran 50p 1.3u 0 50p

* ---- TRK low after PD, and the held value over the next microsecond ------------------
.meas tran trk_pd_v     max v(xdut.trk) from={tpd+5n} to=1.3u
.meas tran held_start   find par('v(outp)-v(outn)') at={tpd+5n}
.meas tran held_end     find par('v(outp)-v(outn)') at=1.29u
.meas tran pd_drift_mv  param='abs(held_end-held_start)*1e3'
.meas tran sfp_pd_v     find v(xdut.sfp) at=1.29u

* ---- power in power-down, both rails, bias source included -----------------------
.meas tran idd_pd       avg i(VDD)  from=1.1u to=1.3u
.meas tran iddl_pd      avg i(VDDL) from=1.1u to=1.3u
.meas tran pd_power_uw  param='-(idd_pd*vdd + iddl_pd*vddl)*1e6'

.include benches/probes_buffer.inc
.include benches/lvstress.inc

.end
