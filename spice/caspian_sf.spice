* ============================================================================
* caspian_sf.spice
* Source-follower pair with edge dummies
* ============================================================================

.subckt caspian_sf INP INN DP DN SFP SFN VSS

* ---- followers ---------------------------------------------------------------
* L of 0.9 um halves the step tail against 0.45 um (gds/gm); W holds SFP near 0.47 V at
* ss_cold, where the switch's Ron curve gives least HD3
XM1P  DP  INP SFP VSS sg13_hv_nmos w=560u l=0.9u ng=8 ad=106.4p as=190.4p pd=563.04u ps=1125.44u
XM1N  DN  INN SFN VSS sg13_hv_nmos w=560u l=0.9u ng=8 ad=106.4p as=190.4p pd=563.04u ps=1125.44u

* ---- edge dummies --------------------------------------------------------------
* one finger each side keeps the outer fingers' etch like the inner ones
XMD1  VSS VSS VSS VSS sg13_hv_nmos w=70u  l=0.9u ng=1 ad=23.8p  as=23.8p  pd=140.68u ps=140.68u
XMD2  VSS VSS VSS VSS sg13_hv_nmos w=70u  l=0.9u ng=1 ad=23.8p  as=23.8p  pd=140.68u ps=140.68u

.ends caspian_sf
