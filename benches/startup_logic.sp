* caspian-driver startup_logic: start-up with caspian_ready as transistors

.include spice/caspian_buffer.spice
.include spice/caspian_top.spice

* READY's timing against the held output, with the flag's own cells. A step of a tenth
* of a period stopped the run from the limit with timestep too small at a clock edge
* (node ENLO, 8.04 us), so the step is held to a twentieth.
.csparam rtl   = 0
.csparam steps = 20

XDUT    INP INN IBIAS CLK SPEED PD OUTP OUTN READY VDD VDDL 0 caspian_top

.include benches/probes_top.inc
.include benches/startup.inc

.end
