* caspian-driver startup_logic: start-up with caspian_ready as transistors

.include spice/caspian_buffer.spice
.include spice/caspian_top.spice

* READY's timing against the held output, with the flag's own cells, from 0 V alone.
* The start from the power-down input limit runs at every corner in startup.sp.
.csparam rtl    = 0
.csparam starts = 1
.csparam steps  = 10

* reltol 1e-3 moved ready_error_lsb by 0.005 LSB in half the time, and the run has
* no count of periods to flip (CI time note, section 1.1)
.options reltol=1e-3

* This run is numerically fragile at clock edges on ENLO (design failures 1.34). With
* the present caspian_ready the default trtol of 7 and a step of a tenth of a period
* finish, where trtol of 1 stopped at 7.39 us.

XDUT    INP INN IBIAS CLK SPEED PD OUTP OUTN READY VDD VDDL 0 caspian_top

.include benches/probes_top.inc
.include benches/lvstress.inc
.include benches/startup.inc

.end
