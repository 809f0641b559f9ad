* ============================================================================
* caspian_top.spice
* Whole caspian-driver IP
* ============================================================================

.subckt caspian_top INP INN IBIAS CLK SPEED PD OUTP OUTN READY VDD VDDL VSS

Xbuffer   INP INN IBIAS CLK SPEED PD OUTP OUTN VDD VDDL VSS caspian_buffer
Xready    CLK SPEED PD READY VDDL VSS                     caspian_ready

* ---- wire loads of the pins that reach caspian_ready -------------------------------
Xw1       CLK   VSS  cparasitic c=5f
Xw2       SPEED VSS  cparasitic c=5f
Xw3       PD    VSS  cparasitic c=5f

.ends caspian_top
