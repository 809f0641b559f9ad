* ============================================================================
* caspian_sf.spice
* Source-follower pair with edge dummies
* ============================================================================

.subckt caspian_sf INP INN DP DN SFP SFN VSS

* ---- followers ---------------------------------------------------------------
* 1/(gm+gmb) near 135 ohm at 500 uA, WL of 90 um2 for offset
XM1P  DP  INP SFP VSS sg13_hv_nmos w=200u l=0.45u ng=20 ad=41p as=38p pd=228.2u ps=207.6u
XM1N  DN  INN SFN VSS sg13_hv_nmos w=200u l=0.45u ng=20 ad=41p as=38p pd=228.2u ps=207.6u

* ---- edge dummies --------------------------------------------------------------
* one finger each side keeps the outer fingers' etch like the inner ones
XMD1  VSS VSS VSS VSS sg13_hv_nmos w=10u  l=0.45u ng=1  ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMD2  VSS VSS VSS VSS sg13_hv_nmos w=10u  l=0.45u ng=1  ad=3.4p as=3.4p pd=20.68u ps=20.68u

* ---- wire loads ----------------------------------------------------------------
Xw1   SFP VSS cparasitic c=15f
Xw2   SFN VSS cparasitic c=15f
Xw3   DP  VSS cparasitic c=10f
Xw4   DN  VSS cparasitic c=10f

.ends caspian_sf
