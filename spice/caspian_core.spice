* ============================================================================
* caspian_core.spice
* Drawn core: follower pair, bootstrap pair, mirror
* ============================================================================

.subckt caspian_core INP INN GP GN IBIAS ENLO ENHI SFP SFN VDD VSS

Xsf      INP INN DP DN SFP SFN VSS           caspian_sf
Xboot    GP GN DP DN VDD VSS                 caspian_boot
Xmirror  IBIAS ENLO ENHI SFP SFN VDD VSS     caspian_mirror

.ends caspian_core
