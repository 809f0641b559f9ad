* ============================================================================
* dut.inc
* The IP as the model's tracking runs instantiate it
* ============================================================================
.include spice/caspian_top.spice

XDUT    INP INN IBIAS CLK SPEED PD OUTP OUTN READY VDD VDDL 0 caspian_top
