* caspian-driver mismatch: short coherent THD record and output offset

.include spice/caspian_buffer.spice
.include benches/rails.inc

* ---- 7 cycles in 256 points at 4 MHz, 0.3 us settling ---------------------------
.param fin    = 4e6
.param settle = 0.3u
.param record = {7/fin}

* The record is resampled linearly from the simulator's points, and a 1 ns step
* moved the worst sample by 0.2 dB. 500 ps moved it by 0.001 dB against 50 ps
* (step sweep, doc/ci-time.rst).
.param tmax   = 500p

* reltol 1e-3 moved no figure of two samples at ss_cold (CI time note, section 1.4)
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
write mismatch.raw v(outp) v(outn)
.endc

.end
