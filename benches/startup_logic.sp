* caspian-driver startup_logic: start-up with caspian_ready as transistors

.include spice/caspian_buffer.spice
.include spice/caspian_top.spice

* READY's timing against the held output, with the flag's own cells
.csparam rtl = 0

XDUT    INP INN IBIAS CLK SPEED PD OUTP OUTN READY VDD VDDL 0 caspian_top

.include benches/probes_top.inc
.include benches/startup.inc

.end
