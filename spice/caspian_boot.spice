* ============================================================================
* caspian_boot.spice
* Drain-bootstrap followers for the main pair
* ============================================================================

.subckt caspian_boot GP GN DP DN VDD VSS

* ---- bootstrap followers ---------------------------------------------------------
* DP sits one Vgs below VB, which leaves M1 0.6 V of Vds at ss_cold; source on the inner diffusions
XM3P  VDD GP DP VSS sg13_hv_nmos w=200u l=0.45u ng=4 ad=53p as=38p pd=302.12u ps=201.52u
XM3N  VDD GN DN VSS sg13_hv_nmos w=200u l=0.45u ng=4 ad=38p as=38p pd=201.52u ps=201.52u

.ends caspian_boot
