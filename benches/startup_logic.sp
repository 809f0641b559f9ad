* caspian-driver startup_logic: start-up with caspian_ready as transistors

.include spice/caspian_buffer.spice
.include spice/caspian_top.spice

* READY's timing against the held output, with the flag's own cells
.csparam rtl   = 0
.csparam steps = 10

* trtol is 1 in place of 7, as ngspice sets it itself in any run with XSPICE A devices
* (caspian_ready in Icarus). At 7 the runs stopped at clock edges with timestep too small
* on ENLO, with a step of a tenth of a period and of a twentieth alike.
.option trtol=1

XDUT    INP INN IBIAS CLK SPEED PD OUTP OUTN READY VDD VDDL 0 caspian_top

.include benches/probes_top.inc
.include benches/startup.inc

.end
