* caspian-driver mismatch_boot: short coherent THD record and output offset after a hold phase
* ============================================================================
* mismatch_boot.sp
* Mismatch THD and offset after a hold phase
* ============================================================================

.include spice/caspian_buffer.spice
.include benches/rails.inc

* ---- 7 cycles in 256 points at 4 MHz, 0.3 us settling ---------------------------
.param fin    = 4e6
.param settle = 0.3u
.param record = {7/fin}
.param thold  = 30n

* 500 ps moved the worst sample by 0.001 dB against 50 ps, 1 ns by 0.74 dB (ss_cold,
* two samples, step sweep, doc/ci-time.rst)
.param tmax   = 500p

* reltol 1e-3 moved the worst sample by 0.001 dB at ss_cold, where it also spares
* ngspice's fall-back to a transient operating point (CI time note, section 1.4)
.options reltol=1e-3

* ---- differential input, 500 ohm per leg ---------------------------------------
VINP    SRCP  0     dc 1.4 sin(1.4  0.125 {fin})
VINN    SRCN  0     dc 1.4 sin(1.4 -0.125 {fin})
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

.tran {tmax} {settle+record} 0 {tmax}
.save v(outp) v(outn)

.control
set noaskquit
run
write mismatch.raw v(outp) v(outn)
quit
.endc

.end
