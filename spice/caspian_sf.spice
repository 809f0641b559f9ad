* ============================================================================
* caspian_sf.spice
* Source-follower pair with edge dummies
* ============================================================================

.subckt caspian_sf INP INN DP DN SFP SFN VSS

* ---- followers ---------------------------------------------------------------
* L of 0.9 um halves the step tail against 0.45 um (gds/gm); W holds SFP near 0.47 V at
* ss_cold, where the switch's Ron curve gives least HD3
XM1P  DP  INP SFP VSS sg13_hv_nmos w=560u l=0.9u ng=16 ad=106.4p as=190.4p pd=566.08u ps=1130.88u
XM1N  DN  INN SFN VSS sg13_hv_nmos w=560u l=0.9u ng=16 ad=106.4p as=190.4p pd=566.08u ps=1130.88u

* ---- edge dummies --------------------------------------------------------------
* one finger at each end of both halves keeps the outer fingers' etch like the inner ones
XMD1  VSS VSS VSS VSS sg13_hv_nmos w=35u  l=0.9u ng=1 ad=11.9p  as=11.9p  pd=70.68u  ps=70.68u
XMD2  VSS VSS VSS VSS sg13_hv_nmos w=35u  l=0.9u ng=1 ad=11.9p  as=11.9p  pd=70.68u  ps=70.68u
XMD3  VSS VSS VSS VSS sg13_hv_nmos w=35u  l=0.9u ng=1 ad=11.9p  as=11.9p  pd=70.68u  ps=70.68u
XMD4  VSS VSS VSS VSS sg13_hv_nmos w=35u  l=0.9u ng=1 ad=11.9p  as=11.9p  pd=70.68u  ps=70.68u

.ends caspian_sf
