* ============================================================================
* powerdown.inc
* PD asserted while the clock holds the switches on
* ============================================================================

* The deck drives CLK_DRV, so that each sampler can reach tracking its own way, and
* includes its probe and stress files.

.include spice/caspian_buffer.spice
.include benches/pins.inc

* ---- rails and bias ---------------------------------------------------------------
VDD     VDD        0  {vdd}
VDDL    VDDL       0  {vddl}
* the bias source saturates at VDD, as in rails.inc
BIBIAS  VDD    IBIAS  i = 25u*tanh(v(VDD,IBIAS)/0.1)

* ---- static pins: SPEED from the row, PD rising at 300 ns -------------------------
.param tpd  = 300n
.param tend = {tpd+1u+10n}
VSPEED  SPEED_DRV  0  {speed*vddl}
XSPEED  SPEED_DRV  SPEED  0  sar_route
VPD     PD_DRV     0  pwl(0 0 {tpd} 0 {tpd+pin_edge} {vddl})
XPD     PD_DRV     PD     0  sar_route

* ---- full-scale differential input, held still, 500 ohm per leg ----------------------
* A moving input would move SFP and SFN under the open switches, and the drift would
* then depend on its phase.
VINP    SRCP  0     dc 1.525
VINN    SRCN  0     dc 1.275
RSRCP   SRCP  INP   500
RSRCN   SRCN  INN   500

XDUT    INP INN IBIAS CLK SPEED PD OUTP OUTN VDD VDDL 0 caspian_buffer

* 200 ps moved pd_drift_mv by under 0.001 mV and lv_stress_v by under 0.6 mV against
* 50 ps at tt, ff_cold and ff_hot (step sweep, doc/ci-time.rst)
.tran 50p {tend} 0 200p

* ---- TRK low after PD, and the held value over the next microsecond ------------------
Bheld   held  0  v=v(outp)-v(outn)
.save v(held) v(outp) v(outn) v(xdut.trk) v(xdut.sfp) v(xdut.sfn) i(VDD) i(VDDL)

.meas tran trk_pd_v     max v(xdut.trk) from={tpd+10n} to={tend}
.meas tran held_before  find v(held) at={tpd-1n}
.meas tran held_start   find v(held) at={tpd+10n}
.meas tran held_end     find v(held) at={tend}
.meas tran pd_drift_mv  param='abs(held_end-held_start)*1e3'
.meas tran pd_step_mv   param='(held_start-held_before)*1e3'

* ---- each held node: its step as PD opens the switches, then its drift ---------------
.meas tran outp_before  find v(outp) at={tpd-1n}
.meas tran outp_start   find v(outp) at={tpd+10n}
.meas tran outp_end     find v(outp) at={tend}
.meas tran outn_before  find v(outn) at={tpd-1n}
.meas tran outn_start   find v(outn) at={tpd+10n}
.meas tran outn_end     find v(outn) at={tend}
.meas tran outp_step_mv  param='(outp_start-outp_before)*1e3'
.meas tran outn_step_mv  param='(outn_start-outn_before)*1e3'
.meas tran outp_drift_mv param='(outp_end-outp_start)*1e3'
.meas tran outn_drift_mv param='(outn_end-outn_start)*1e3'

.meas tran sfp_pd_v     find v(xdut.sfp) at={tend}
.meas tran sfn_pd_v     find v(xdut.sfn) at={tend}

* ---- power in power-down, both rails, bias source included -----------------------
.meas tran idd_pd       avg i(VDD)  from={tend-200n} to={tend}
.meas tran iddl_pd      avg i(VDDL) from={tend-200n} to={tend}
.meas tran pd_power_uw  param='-(idd_pd*vdd + iddl_pd*vddl)*1e6'
