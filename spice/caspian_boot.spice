* ============================================================================
* caspian_boot.spice
* Drain-bootstrap followers for the main pair
* ============================================================================

.subckt caspian_boot GP GN DP DN VDD VSS

* ---- bootstrap followers ---------------------------------------------------------
* DP sits one Vgs below VB, which leaves M1 0.6 V of Vds at ss_cold; source on the inner diffusions
XM3P  VDD GP DP VSS sg13_hv_nmos w=200u l=0.45u ng=8 ad=53p as=38p pd=304.24u ps=203.04u
XM3N  VDD GN DN VSS sg13_hv_nmos w=200u l=0.45u ng=8 ad=38p as=38p pd=203.04u ps=203.04u

* ---- edge dummies --------------------------------------------------------------
* one finger at each end of both halves
XMD1  VSS VSS VSS VSS sg13_hv_nmos w=25u l=0.45u ng=1 ad=8.5p as=8.5p pd=50.68u ps=50.68u
XMD2  VSS VSS VSS VSS sg13_hv_nmos w=25u l=0.45u ng=1 ad=8.5p as=8.5p pd=50.68u ps=50.68u
XMD3  VSS VSS VSS VSS sg13_hv_nmos w=25u l=0.45u ng=1 ad=8.5p as=8.5p pd=50.68u ps=50.68u
XMD4  VSS VSS VSS VSS sg13_hv_nmos w=25u l=0.45u ng=1 ad=8.5p as=8.5p pd=50.68u ps=50.68u

.ends caspian_boot
