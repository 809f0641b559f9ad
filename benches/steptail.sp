* caspian-driver steptail: tracking-path waveform after a full-scale step

.include spice/caspian_buffer.spice
.include benches/rails.inc

* ---- full-scale differential step at 1 us, -250 mV to +250 mV ----------------------
* The step bench's step and record, with a finer time step and the waveform kept
.param tstep  = 1u
.param edge   = 1n
.param record = 300u
.param lsb    = {0.5/1024}

VINP    SRCP  0     pwl(0 1.275 {tstep} 1.275 {tstep+edge} 1.525)
VINN    SRCN  0     pwl(0 1.525 {tstep} 1.525 {tstep+edge} 1.275)
RSRCP   SRCP  INP   500
RSRCN   SRCN  INN   500

* ---- clock held high, tracking ---------------------------------------------------
VCLK    CLK_DRV 0   {vddl}
RCLK    CLK_DRV CLK 100

XDUT    INP INN IBIAS CLK SPEED PD OUTP OUTN VDD VDDL 0 caspian_buffer

.tran 1n {tstep+record} 0 10n

.control
save v(outp) v(outn)
run
write steptail.raw v(outp) v(outn)

* ---- error 1 us after the step, as the step bench takes it -------------------------
* The times are tstep + record and tstep + 1 us.
let difference = v(outp) - v(outn)
meas tran settled find difference at=301u
meas tran at_1u   find difference at=2u
let tail_lsb = abs(at_1u - settled) / (0.5/1024)
print tail_lsb

* Without quit, batch mode runs the whole transient a second time after this block.
quit
.endc

.end
