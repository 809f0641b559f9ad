* ============================================================================
* caspian_boot.spice
* Drain-bootstrap followers for the main pair
* ============================================================================

.subckt caspian_boot GP GN DP DN VDD VSS

* ---- bootstrap followers ---------------------------------------------------------
* same size as M1, so DP moves with the input at near unity gain; source on the inner diffusions
XM3P  VDD GP DP VSS sg13_hv_nmos w=200u l=0.45u ng=20 ad=41p as=38p pd=228.2u ps=207.6u
XM3N  VDD GN DN VSS sg13_hv_nmos w=200u l=0.45u ng=20 ad=41p as=38p pd=228.2u ps=207.6u

.ends caspian_boot
