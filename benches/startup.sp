* caspian-driver startup: rails up with PD high, then PD released until READY

.include spice/caspian_buffer.spice
.include benches/top_rtl.inc

* caspian_ready runs in Icarus, because its timing is judged in startup_logic.sp. Its
* own devices are stress-checked only in the runs that keep its transistors.
.csparam rtl    = 1
.csparam starts = 2
.csparam steps  = 10

* reltol 1e-3 turned the count from the power-down input limit from 1 period into 2
* at ff_cold, and 3e-4 kept every figure (CI time note, section 1.1)
.options reltol=3e-4

XDUT    INP INN IBIAS CLK SPEED PD OUTP OUTN READY VDD VDDL 0 caspian_top_rtl

.include benches/probes_rtl.inc
.include benches/lvstress.inc
.include benches/startup.inc

.end
