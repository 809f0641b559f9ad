* ============================================================================
* caspian_buffer.spice
* caspian-driver without its start-up flag
* ============================================================================

.subckt caspian_buffer INP INN IBIAS CLK SPEED PD OUTP OUTN VDD VDDL VSS

* ---- switch drivers and mode decode -----------------------------------------------
Xctrl     CLK SPEED PD TRK TRKB ENLO ENHI PRE VDDL VSS caspian_ctrl

* ---- follower stack ------------------------------------------------------------
Xbias     INP INN GP GN PRE VDD VSS                    caspian_bias
Xcore     INP INN GP GN IBIAS ENLO ENHI SFP SFN VDD VSS caspian_core

* ---- wire loads between the core and the schematic blocks ------------------------
* The core's own wiring comes from its extraction.
Xw1       SFP   VSS  cparasitic c=10f
Xw2       SFN   VSS  cparasitic c=10f
Xw3       GP    VSS  cparasitic c=5f
Xw4       GN    VSS  cparasitic c=5f
Xw5       IBIAS VSS  cparasitic c=10f

* ---- samplers ------------------------------------------------------------------
Xsampler  SFP SFN TRK TRKB OUTP OUTN VDDL VSS          caspian_sampler

.ends caspian_buffer
