* ============================================================================
* caspian_sf.spice
* Source-follower pair with edge dummies
* ============================================================================

.subckt caspian_sf INP INN DP DN SFP SFN VSS

* ---- followers ---------------------------------------------------------------
* L of 0.9 um halves the step tail against 0.45 um (gds/gm); W/L kept for gm at 500 uA
XM1P  DP  INP SFP VSS sg13_hv_nmos w=400u l=0.9u ng=20 ad=82p as=76p pd=456.4u ps=415.2u
XM1N  DN  INN SFN VSS sg13_hv_nmos w=400u l=0.9u ng=20 ad=82p as=76p pd=456.4u ps=415.2u

* ---- edge dummies --------------------------------------------------------------
* one finger each side keeps the outer fingers' etch like the inner ones
XMD1  VSS VSS VSS VSS sg13_hv_nmos w=20u  l=0.9u  ng=1  ad=6.8p as=6.8p pd=40.68u ps=40.68u
XMD2  VSS VSS VSS VSS sg13_hv_nmos w=20u  l=0.9u  ng=1  ad=6.8p as=6.8p pd=40.68u ps=40.68u

.ends caspian_sf
