* caspian-driver thdnyq: 0.5 Vppd at 18.5 MHz through the tracking path after a hold phase
* ============================================================================
* thdnyq.sp
* Tracking-path THD near Nyquist after a hold phase
* ============================================================================

.include spice/caspian_buffer.spice
.include benches/rails.inc

* ---- 9 cycles in 256 points, 0.2 us settling -----------------------------------
* Harmonics 2 to 9 fall in bins 18 to 81, unfolded. The record and its hold phase
* are those of the bootstrapped variant's bench, so both figures compare directly.
.param fin    = 18.5e6
.param settle = 0.2u
.param record = {9/fin}
.param thold  = 30n

* 200 ps moved thd_db by 0.012 dB (tt) and 0.004 dB (ss_hot) against 20 ps (step sweep,
* doc/ci-time.rst)
.param tmax   = 200p

* ---- differential input, 500 ohm per leg ---------------------------------------
VINP    SRCP  0     dc 1.4 sin(1.4  0.125 {fin})
VINN    SRCN  0     dc 1.4 sin(1.4 -0.125 {fin})
RSRCP   SRCP  INP   500
RSRCN   SRCN  INN   500

* ---- clock low through the hold phase, then held high ---------------------------
VCLK    CLK_DRV 0   pwl(0 0 {thold} 0 {thold+100p} {vddl})
RCLK    CLK_DRV CLK 100

XDUT    INP INN IBIAS CLK SPEED PD OUTP OUTN VDD VDDL 0 caspian_buffer

.tran {tmax} {settle+record} 0 {tmax}
.save v(outp) v(outn)

.control
set noaskquit
run
write thdnyq.raw v(outp) v(outn)
quit
.endc

.end
