* ============================================================================
* tracking.sp
* Tracking-path THD run of the model bench
* ============================================================================
* The bench sets fin, settle, record, clock_start and thold and includes the
* rails and dut.inc.

* ---- differential input, 500 ohm per leg ---------------------------------------
VINP    SRCP  0     dc 1.4 sin(1.4  0.125 {fin})
VINN    SRCN  0     dc 1.4 sin(1.4 -0.125 {fin})
RSRCP   SRCP  INP   500
RSRCN   SRCN  INN   500

* ---- clock high at the operating point, clock_start times VDDL from 1 ns, high from thold ----
* clock_start of 1 holds CLK high throughout. The boot sampler needs 0, a hold phase
* that charges its bootstrap capacitors before tracking. The clock is high at the
* operating point in either case, because a held node floats at DC.
VCLK    CLK_DRV 0   pwl(0 {vddl} 1n {vddl} 1.1n {clock_start*vddl} {thold} {clock_start*vddl} {thold+100p} {vddl})
RCLK    CLK_DRV CLK 100

* the thd bench's step, chosen from its sweep
.tran 500p {settle+record} 0 500p

.control
run
write tracking.raw v(outp) v(outn)
.endc
