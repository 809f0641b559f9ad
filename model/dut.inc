* ============================================================================
* dut.inc
* The IP as the model's tracking runs instantiate it
* ============================================================================
.include spice/caspian_buffer.spice

XDUT    INP INN IBIAS CLK SPEED PD OUTP OUTN VDD VDDL 0 caspian_buffer
