* caspian-driver step: tracking-path error after a full-scale step

.include spice/caspian_buffer.spice
.include benches/rails.inc

* ---- full-scale differential step at 1 us, -250 mV to +250 mV ----------------------
* The tail decays with Rb Cc, so the record runs ten time constants past the step and
* its end stands for the settled value.
.param thold  = 30n
.param tstep  = 1u
.param edge   = 1n
.param record = 300u
.param lsb    = {0.5/1024}
* 1 us moved tail_lsb by under 0.001 LSB against 50 ns (step sweep, doc/ci-time.rst)
.param tmax   = 1u

VINP    SRCP  0     pwl(0 1.275 {tstep} 1.275 {tstep+edge} 1.525)
VINN    SRCN  0     pwl(0 1.525 {tstep} 1.525 {tstep+edge} 1.275)
RSRCP   SRCP  INP   500
RSRCN   SRCN  INN   500

* ---- clock: tracking at the operating point, a hold phase, then held high ----------
* The clock is high at the operating point, because a held node floats at DC and at
* ss_cold the operating point then fails into a transient one that leaves GP off its
* DC level. The hold from 1 ns charges the bootstrap capacitors, which no operating
* point can.
VCLK    CLK_DRV 0   pwl(0 {vddl} 1n {vddl} 1.1n 0 {thold} 0 {thold+100p} {vddl})
RCLK    CLK_DRV CLK 100

XDUT    INP INN IBIAS CLK SPEED PD OUTP OUTN VDD VDDL 0 caspian_buffer

.tran 1n {tstep+record} 0 {tmax}
.save v(xdut.sfp) v(xdut.sfn)

* ---- error of the follower outputs against the end of the record, in LSB ----------
* The tail belongs to the follower stack, and SFP - SFN reads it the same way behind
* either sampler.
.meas tran settled   find par('v(xdut.sfp)-v(xdut.sfn)') at={tstep+record}
.meas tran at_100n   find par('v(xdut.sfp)-v(xdut.sfn)') at={tstep+100n}
.meas tran at_1u     find par('v(xdut.sfp)-v(xdut.sfn)') at={tstep+1u}
.meas tran at_10u    find par('v(xdut.sfp)-v(xdut.sfn)') at={tstep+10u}
.meas tran at_100u   find par('v(xdut.sfp)-v(xdut.sfn)') at={tstep+100u}
.meas tran tail_100n_lsb param='abs(at_100n-settled)/lsb'
.meas tran tail_lsb      param='abs(at_1u-settled)/lsb'
.meas tran tail_10u_lsb  param='abs(at_10u-settled)/lsb'
.meas tran tail_100u_lsb param='abs(at_100u-settled)/lsb'
.meas tran gain          param='settled/0.25'

.end
