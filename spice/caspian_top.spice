* ============================================================================
* caspian_top.spice
* Whole caspian-driver IP
* ============================================================================

.subckt caspian_top INP INN IBIAS CLK SPEED PD OUTP OUTN READY VDD VDDL VSS

* ---- logic ---------------------------------------------------------------------
* READY has no driver until the start-up logic exists
Xctrl     CLK SPEED PD TRK TRKB ENLO ENHI PRE VDDL VSS caspian_ctrl

* ---- follower stack ------------------------------------------------------------
Xbias     INP INN GP GN PRE VDD VSS                    caspian_bias
Xsf       INP INN DP DN SFP SFN VSS                    caspian_sf
Xboot     GP GN DP DN VDD VSS                          caspian_boot
Xmirror   IBIAS ENLO ENHI SFP SFN VDD VSS              caspian_mirror

* ---- samplers ------------------------------------------------------------------
Xsampler  SFP SFN TRK TRKB OUTP OUTN VDDL VSS          caspian_sampler

.ends caspian_top
