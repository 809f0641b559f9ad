* ============================================================================
* caspian_mirror.spice
* Wide-swing cascode mirror with speed-selected legs
* ============================================================================

.subckt caspian_mirror IBIAS ENLO ENHI SFP SFN VDD VSS

* ---- reference, 25 uA --------------------------------------------------------
* IBIAS sets the cascode gates; the rppd drop below it places the bottom devices' Vds near 150 mV
XRLS  IBIAS BOTTOM VSS    rppd w=1u l=24u b=0
XCR   BOTTOM IBIAS CASR VSS sg13_hv_nmos w=10.8u l=0.45u ng=1 ad=3.672p as=3.672p pd=22.28u ps=22.28u
XBR   CASR BOTTOM SELR VSS  sg13_hv_nmos w=12u   l=0.5u  ng=1 ad=4.08p  as=4.08p  pd=24.68u ps=24.68u
XSR   SELR ENLO VSS VSS     sg13_lv_nmos w=2.5u  l=0.13u ng=1 ad=0.85p  as=0.85p  pd=5.68u  ps=5.68u

* ---- leg p ------------------------------------------------------------------------
* cascode at the reference's density in fast mode (20x); drain on the inner diffusions to trim SFP
XCP   SFP  IBIAS CASP VSS   sg13_hv_nmos w=216u  l=0.45u ng=4  ad=41.04p as=73.44p pd=217.52u ps=434.72u
* weight 1 (ENLO) and 9 (ENHI), unit 50 uA at twice the reference's width
XB1P  CASP BOTTOM SELP1 VSS sg13_hv_nmos w=24u   l=0.5u  ng=1  ad=8.16p  as=8.16p  pd=48.68u  ps=48.68u
XB9P  CASP BOTTOM SELP9 VSS sg13_hv_nmos w=216u  l=0.5u  ng=9  ad=73.44p as=73.44p pd=438.12u ps=438.12u
* select switches: about 7 mV drop at the unit current; XS9 in eight fingers for the strips' current
XS1P  SELP1 ENLO VSS VSS    sg13_lv_nmos w=5u    l=0.13u ng=1  ad=1.7p   as=0.95p  pd=10.68u  ps=5.38u
XS9P  SELP9 ENHI VSS VSS    sg13_lv_nmos w=45u   l=0.13u ng=8  ad=8.55p  as=9.394p pd=48.04u ps=53.965u

* ---- leg n ------------------------------------------------------------------------
XCN   SFN  IBIAS CASN VSS   sg13_hv_nmos w=216u  l=0.45u ng=4  ad=41.04p as=73.44p pd=217.52u ps=434.72u
XB1N  CASN BOTTOM SELN1 VSS sg13_hv_nmos w=24u   l=0.5u  ng=1  ad=8.16p  as=8.16p  pd=48.68u  ps=48.68u
XB9N  CASN BOTTOM SELN9 VSS sg13_hv_nmos w=216u  l=0.5u  ng=9  ad=73.44p as=73.44p pd=438.12u ps=438.12u
XS1N  SELN1 ENLO VSS VSS    sg13_lv_nmos w=5u    l=0.13u ng=1  ad=1.7p   as=0.95p  pd=10.68u  ps=5.38u
XS9N  SELN9 ENHI VSS VSS    sg13_lv_nmos w=45u   l=0.13u ng=8  ad=8.55p  as=9.394p pd=48.04u ps=53.965u

* ---- power-down keepers -----------------------------------------------------------
* With the legs off, M1 would lift SFP above VDDL and open the sampler's PMOS.
* These conduct only while ENLO is low and park SFP near 0.8 V, below VDDL, so the held value stays.
XKP   VSS  ENLO SFP SFP     sg13_lv_pmos w=1u    l=1u    ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XKN   VSS  ENLO SFN SFN     sg13_lv_pmos w=1u    l=1u    ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
* With XSR open, IBIAS would rise to VDD and lift SELR past what XSR may hold. This
* HV keeper takes the bench current while ENLO is low and parks IBIAS near 1.2 V.
XKR   VSS  ENLO IBIAS IBIAS sg13_hv_pmos w=2u    l=0.5u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

* ---- edge dummies ------------------------------------------------------------------
* cascode row and bottom row, one finger at each end
XMD1  VSS  VSS VSS VSS      sg13_hv_nmos w=54u   l=0.45u ng=1  ad=18.36p as=18.36p pd=108.68u ps=108.68u
XMD2  VSS  VSS VSS VSS      sg13_hv_nmos w=54u   l=0.45u ng=1  ad=18.36p as=18.36p pd=108.68u ps=108.68u
XMD3  VSS  VSS VSS VSS      sg13_hv_nmos w=24u   l=0.5u  ng=1  ad=8.16p  as=8.16p  pd=48.68u  ps=48.68u
XMD4  VSS  VSS VSS VSS      sg13_hv_nmos w=24u   l=0.5u  ng=1  ad=8.16p  as=8.16p  pd=48.68u  ps=48.68u

.ends caspian_mirror
