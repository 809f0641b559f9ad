* caspian-driver thdsweep_boot: 0.5 Vppd at fin_mhz MHz through the bootstrapped tracking path

.include spice/caspian_buffer.spice
.include benches/rails.inc

* ---- coherent record of 1024 points, 0.5 us settling -------------------------------
* fin_mhz comes from the command line and must be odd. The record lasts 1 us, or
* 3 us at 1 MHz to hold the three cycles that the FFT needs, so the cycle count is
* odd and shares no factor with the 1024 points.
.param fin    = {fin_mhz*1e6}
.param settle = 0.5u
.param record = {max(1u, 3/fin)}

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
VCLK    CLK_DRV 0   pwl(0 {vddl} 1n {vddl} 1.1n 0 30n 0 30.1n {vddl})
RCLK    CLK_DRV CLK 100

XDUT    INP INN IBIAS CLK SPEED PD OUTP OUTN VDD VDDL 0 caspian_buffer

* caspian_ready drives no analog block, so the sweep leaves it out. 200 ps keeps the
* resampling below the post's limit up to 19 MHz (2 pi fin h at most 0.028), where the
* thd bench's sweep moved thd_db by under 0.01 dB from 50 ps to 1 ns at 4.25 MHz.
.tran 200p {settle+record} 0 200p

.control
save v(outp) v(outn)
run
write thdsweep.raw v(outp) v(outn)

* Without quit, batch mode runs the whole transient a second time after this block.
quit
.endc

.end
