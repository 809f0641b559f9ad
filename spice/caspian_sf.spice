* ============================================================================
* caspian_sf.spice
* Source-follower pair with edge dummies
* ============================================================================

.subckt caspian_sf INP INN DP DN SFP SFN VSS

* ---- followers ---------------------------------------------------------------
* L of 0.9 um halves the step tail against 0.45 um (gds/gm); W holds SFP near 0.47 V at
* ss_cold, where the switch's Ron curve gives least HD3
XM1P  DP  INP SFP VSS sg13_hv_nmos w=560u l=0.9u ng=20 ad=114.8p as=106.4p pd=639u ps=581.3u
XM1N  DN  INN SFN VSS sg13_hv_nmos w=560u l=0.9u ng=20 ad=114.8p as=106.4p pd=639u ps=581.3u

* ---- edge dummies --------------------------------------------------------------
* one finger each side keeps the outer fingers' etch like the inner ones
XMD1  VSS VSS VSS VSS sg13_hv_nmos w=28u  l=0.9u  ng=1  ad=9.52p as=9.52p pd=56.68u ps=56.68u
XMD2  VSS VSS VSS VSS sg13_hv_nmos w=28u  l=0.9u  ng=1  ad=9.52p as=9.52p pd=56.68u ps=56.68u

.ends caspian_sf
