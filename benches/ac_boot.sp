* caspian-driver ac_boot: coupling corner by .ac, tracking bandwidth from a small step after hold
* ============================================================================
* ac_boot.sp
* Coupling corner and step-response bandwidth after a hold phase
* ============================================================================

.include spice/caspian_buffer.spice
.include benches/rails.inc

* ---- timing: hold, track, then a small differential step -----------------------------
* The low-power mode's bandwidth can be ten times lower, so it waits and records longer.
.param thold  = 30n
.param tstep  = {thold + (speed > 0.5 ? 50n : 100n)}
.param tend   = {tstep + (speed > 0.5 ? 60n : 150n)}
.param tsave  = {tstep - 5n}
.param edge   = 200p
.param vstep  = 10m

* 50 ps moved bw_hz by under 0.03 % against 5 ps (fast) and 20 ps (low power), and
* 100 ps by over 0.1 % (step sweep, doc/ci-time.rst)
.param tmax   = 50p

* ---- differential input, 0 to 20 mV step, 500 ohm per leg ----------------------------
VINP    SRCP  0     dc 1.4 ac 0.5     pwl(0 1.4 {tstep} 1.4 {tstep+edge} {1.4+vstep})
VINN    SRCN  0     dc 1.4 ac 0.5 180 pwl(0 1.4 {tstep} 1.4 {tstep+edge} {1.4-vstep})
RSRCP   SRCP  INP   500
RSRCN   SRCN  INN   500

* ---- clock: high for .ac and at the transient's operating point, then a hold phase ------
* With the clock low at the operating point the held nodes float, and at ss_cold the
* operating point fails into a transient one that leaves GP off its DC level.
VCLK    CLK_DRV 0   dc {vddl} pwl(0 {vddl} 1n {vddl} 1.1n 0 {thold} 0 {thold+100p} {vddl})
RCLK    CLK_DRV CLK 100

XDUT    INP INN IBIAS CLK SPEED PD OUTP OUTN VDD VDDL 0 caspian_buffer

.csparam tmax  = {tmax}
.csparam tend  = {tend}
.csparam tsave = {tsave}
.save  v(inp) v(inn) v(xdut.gp) v(xdut.gn) v(srcp) v(srcn) v(outp) v(outn)

.control
set noaskquit

* ---- coupling onto the follower gates ---------------------------------------------
ac dec 40 10 10g
write ac.raw v(inp) v(inn) v(xdut.gp) v(xdut.gn)

* ---- step response after the hold phase ---------------------------------------------
tran $&tmax $&tend $&tsave $&tmax
write step.raw v(srcp) v(srcn) v(outp) v(outn)
quit
.endc

.end
