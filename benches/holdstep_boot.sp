* caspian-driver holdstep_boot: full-scale input step while the sample is held, after a hold phase
* ============================================================================
* holdstep_boot.sp
* Held-value change under an input step, hold phase first
* ============================================================================

.include spice/caspian_buffer.spice
.include benches/rails.inc

* ---- timing: hold to 30 ns, track to 200 ns, step at 250 ns, read 20 ns after it ----
.param tfirst = 30n
.param thold  = 200n
.param tstep  = 250n
.param edge   = 1n

* 100 ps moved hold_step_mv by under 0.1 % against 5 ps (tt, ff_hot; step sweep,
* doc/ci-time.rst)
.param tmax   = 100p

* ---- differential input, -250 mV to +250 mV, 500 ohm per leg ----------------------
VINP    SRCP  0     pwl(0 1.275 {tstep} 1.275 {tstep+edge} 1.525)
VINN    SRCN  0     pwl(0 1.525 {tstep} 1.525 {tstep+edge} 1.275)
RSRCP   SRCP  INP   500
RSRCN   SRCN  INN   500

* ---- clock: tracking at the operating point, hold, track, then one falling edge ------
* The clock is high at the operating point, because a held node floats at DC and at
* ss_cold the operating point then fails into a transient one that leaves GP off its
* DC level. The hold from 1 ns charges the bootstrap capacitors, which no operating
* point can.
VCLK    CLK_DRV 0   pwl(0 {vddl} 1n {vddl} 1.1n 0 {tfirst} 0 {tfirst+100p} {vddl} {thold} {vddl} {thold+100p} 0)
RCLK    CLK_DRV CLK 100

XDUT    INP INN IBIAS CLK SPEED PD OUTP OUTN VDD VDDL 0 caspian_buffer

.tran {tmax} {tstep+30n} 0 {tmax}

Bheld   held  0  v=v(outp)-v(outn)
.save v(held)

.meas tran held_before find v(held) at={tstep-1n}
.meas tran held_after  find v(held) at={tstep+20n}
.meas tran hold_step_mv param='abs(held_after-held_before)*1e3'

.end
