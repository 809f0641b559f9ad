* ============================================================================
* caspian_sampler.spice
* Transmission-gate samplers into 1 pF loads
* ============================================================================

.subckt caspian_sampler SFP SFN TRK TRKB OUTP OUTN VDDL VSS

* ---- switches, OUTP side --------------------------------------------------------
* long L lowers the NMOS threshold, so it carries the low half of the ss_cold range
XMNP   OUTP TRK  SFP  VSS  sg13_lv_nmos w=20u   l=0.3u  ng=4 ad=3.8p   as=5.3p   pd=21.52u ps=32.12u
* wide PMOS holds Ron under 400 ohm near 0.57 V at ss_cold, where both devices are weak
XMPP   OUTP TRKB SFP  SFP  sg13_lv_pmos w=44u   l=0.15u ng=8 ad=8.36p  as=10.01p pd=47.04u ps=58.64u

* ---- switches, OUTN side --------------------------------------------------------
* same sizes as the OUTP side
XMNN   OUTN TRK  SFN  VSS  sg13_lv_nmos w=20u   l=0.3u  ng=4 ad=3.8p   as=5.3p   pd=21.52u ps=32.12u
XMPN   OUTN TRKB SFN  SFN  sg13_lv_pmos w=44u   l=0.15u ng=8 ad=8.36p  as=10.01p pd=47.04u ps=58.64u

* ---- charge dummies -------------------------------------------------------------
* 0.6 of the switch width, because the 1 pF load takes more than half of the
* channel charge at a fast edge. The PMOS dummy wells sit on the held node, so
* a follower step cannot reach it through them.
XMNDP  OUTP TRKB OUTP VSS  sg13_lv_nmos w=12u   l=0.3u  ng=2 ad=2.28p  as=4.08p  pd=12.76u ps=25.36u
XMPDP  OUTP TRK  OUTP OUTP sg13_lv_pmos w=26.4u l=0.15u ng=4 ad=5.016p as=6.996p pd=27.92u ps=41.72u
XMNDN  OUTN TRKB OUTN VSS  sg13_lv_nmos w=12u   l=0.3u  ng=2 ad=2.28p  as=4.08p  pd=12.76u ps=25.36u
XMPDN  OUTN TRK  OUTN OUTN sg13_lv_pmos w=26.4u l=0.15u ng=4 ad=5.016p as=6.996p pd=27.92u ps=41.72u

* ---- cross-coupled well replicas ------------------------------------------------
* During hold the next pixel steps SFP and SFN in opposite directions, and each
* switch PMOS couples its well step into its own held node. A copy of that PMOS,
* held off by VDDL in the same well, couples the same step into the opposite
* held node, so a differential step cancels. Never tie these gates to TRKB.
XMRP   OUTN VDDL SFP  SFP  sg13_lv_pmos w=44u   l=0.15u ng=8 ad=8.36p  as=10.01p pd=47.04u ps=58.64u
XMRN   OUTP VDDL SFN  SFN  sg13_lv_pmos w=44u   l=0.15u ng=8 ad=8.36p  as=10.01p pd=47.04u ps=58.64u

* ---- sampling capacitors --------------------------------------------------------
* 25.8 um square gives 1 pF at the typical cap_cmim density
XCP    OUTP VSS  cap_cmim w=25.8u l=25.8u
XCN    OUTN VSS  cap_cmim w=25.8u l=25.8u

* ---- wire and well loads, estimates ---------------------------------------------
* top plate and its routing to substrate, 2 % of Cs (the bottom plate is on VSS)
Xw1    OUTP VSS  cparasitic c=20f
Xw2    OUTN VSS  cparasitic c=20f
* switch and replica well to substrate
Xw3    SFP  VSS  cparasitic c=20f
Xw4    SFN  VSS  cparasitic c=20f
* dummy well to substrate
Xw5    OUTP VSS  cparasitic c=12f
Xw6    OUTN VSS  cparasitic c=12f
* follower-side routing
Xw7    SFP  VSS  cparasitic c=5f
Xw8    SFN  VSS  cparasitic c=5f
* clock lines across both sides
Xw9    TRK  VSS  cparasitic c=10f
Xw10   TRKB VSS  cparasitic c=10f
* follower node to held node across each switch. The kit's MOS model has no
* drain-source capacitance, so this estimate stands until the switch cells are drawn
* and extracted.
Xw11   SFP  OUTP cparasitic c=0.2f
Xw12   SFN  OUTN cparasitic c=0.2f

.ends caspian_sampler
