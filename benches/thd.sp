* caspian-driver thd: 0.5 Vppd at 4.25 MHz through the tracking path

.include spice/caspian_buffer.spice
.include benches/rails.inc

* ---- 17 cycles in 1024 points, 0.5 us settling --------------------------------
.param fin    = 4.25e6
.param settle = 0.5u
.param record = {17/fin}

* The record is resampled linearly from the simulator's points. 1 ns moved thd_db
* by 0.004 dB (tt) and 0.002 dB (ss_hot) against 50 ps, but 500 ps keeps the
* resampling error under -90 dBc at every corner (step sweep, doc/ci-time.rst).
.param tmax   = 500p

* reltol 1e-3 moved thd_db by under 0.001 dB at ss_hot (CI time note, section 1.5)
.options reltol=1e-3

* ---- differential input, 500 ohm per leg ---------------------------------------
VINP    SRCP  0     dc 1.4 sin(1.4  0.125 {fin})
VINN    SRCN  0     dc 1.4 sin(1.4 -0.125 {fin})
RSRCP   SRCP  INP   500
RSRCN   SRCN  INN   500

* ---- clock held high, tracking ---------------------------------------------------
VCLK    CLK_DRV 0   {vddl}
RCLK    CLK_DRV CLK 100

XDUT    INP INN IBIAS CLK SPEED PD OUTP OUTN VDD VDDL 0 caspian_buffer

.tran {tmax} {settle+record} 0 {tmax}

.control
run
write thd.raw v(outp) v(outn)
.endc

.end
