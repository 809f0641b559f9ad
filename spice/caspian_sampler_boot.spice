* ============================================================================
* caspian_sampler_boot.spice
* Bootstrapped NMOS samplers into 1 pF loads
* ============================================================================

.subckt caspian_sampler SFP SFN TRK TRKB OUTP OUTN VDDL VSS

* ---- bottom-plate release, shared by both sides -----------------------------------
* BOT pulls the bootstrap capacitors' bottom plates to VSS. It rises about three gate
* delays after TRK falls, once the switch gates are below their sources, so the
* input-side NMOS never shorts SFP to VSS, and it falls as soon as TRK rises.
* weak first stage: TRKN rises slowly into the second stage's gates, which sets the delay
XID1N  TRKN  TRK   VSS  VSS  sg13_lv_nmos w=0.3u l=0.3u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XID1P  TRKN  TRK   VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* strong second stage: its gates load TRKN, and it holds TRKD against BOT's edges
XID2N  TRKD  TRKN  VSS  VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XID2P  TRKD  TRKN  VDDL VDDL sg13_lv_pmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u
* NOR: small pull-downs for little kick on TRK and TRKD, 2u pull-ups for BOT's rise
XNRN1  BOT   TRK   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XNRN2  BOT   TRKD  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XNRP1  NORA  TRK   VDDL VDDL sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XNRP2  BOT   TRKD  NORA VDDL sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
* hold capacitors: each node of the release is kicked past its rail by the gate-drain
* capacitance of the devices that it drives and that drive it at every clock edge, and
* these cut the kick to about a third at ff
XCTN   TRKN  VSS  cap_cmim w=3.65u l=3.65u
XCTD   TRKD  VSS  cap_cmim w=5.16u l=5.16u
XCNA   NORA  VDDL cap_cmim w=3.65u l=3.65u
XCBT   BOT   VSS  cap_cmim w=5.16u l=5.16u

* ---- OUTP side ---------------------------------------------------------------------
* switch, bulk on VSS: 125 ohm at most at ss_hot, held node on the inner drains
XMSP   OUTP  GP    SFP  VSS  sg13_lv_nmos w=10u  l=0.13u ng=2 ad=1.9p   as=3.4p   pd=10.76u ps=21.36u
* bootstrap capacitor, 0.79 pF: Vgs of 0.86 VDDL at ff_hot, where CB is smallest
XCBP   TP    BP    cap_cmim w=23u l=23u
* charger: long for little leakage back into VDDL while the clock is parked high, and
* wide so that it still recharges CB well inside the 12.5 ns hold at ss_cold
XMTP   TP    GP    VDDL TP   sg13_lv_pmos w=8u   l=0.4u  ng=2 ad=1.52p  as=2.72p  pd=8.76u ps=17.36u
* top plate onto the gate, kept weak: its drive stays below the discharge current, so
* the gate leaves the top plate at turn-off, and the bottom plate keeps up at turn-on
XMPP   GP    XP    TP   TP   sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
* turns XMPP off in hold, weaker than XM5AP so that TRK can pull XP down
XM6P   XP    GP    TP   TP   sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
* pulls XMPP's gate to the bottom plate, first by TRK, then by the gate
XM5AP  XP    TRK   BP   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
* long and narrow, so XM6P wins as soon as the gate falls
XM5BP  XP    GP    BP   VSS  sg13_lv_nmos w=0.5u l=0.5u  ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
* holds XP to the top plate against XM5AP's gate-drain kick at TRK's rise
XCXP   XP    TP    cap_cmim w=3.16u l=3.16u
* input-side NMOS: bottom plate onto SFP in track. It is narrow so that BP rises slower
* than XMPP lifts the gate, or the top plate runs above VDDL while the charger still
* conducts and returns part of CB's charge to VDDL.
XM4P   BP    GP    SFP  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
* bottom plate to VSS in hold
XMBP   BP    BOT   VSS  VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
* gate discharge. The cascode is wide and at 0.3 um for a low threshold, so MIDP stays
* high and its Vds below 1.32 V while the narrow XM7P sets the discharge current.
XM8P   GP    VDDL  MIDP VSS  sg13_lv_nmos w=8u   l=0.3u  ng=2 ad=1.52p  as=2.72p  pd=8.76u ps=17.36u
XM7P   MIDP  TRKB  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
* TRK-driven cancel of the charge that XM7P leaves on the gate as TRKB falls, which
* pulled the gate below VSS at turn-on
XCKP   TRK   MIDP cap_cmim w=0.82u l=0.82u

* ---- OUTN side ---------------------------------------------------------------------
* same sizes as the OUTP side
XMSN   OUTN  GN    SFN  VSS  sg13_lv_nmos w=10u  l=0.13u ng=2 ad=1.9p   as=3.4p   pd=10.76u ps=21.36u
XCBN   TN    BN    cap_cmim w=23u l=23u
XMTN   TN    GN    VDDL TN   sg13_lv_pmos w=8u   l=0.4u  ng=2 ad=1.52p  as=2.72p  pd=8.76u ps=17.36u
XMPN   GN    XN    TN   TN   sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XM6N   XN    GN    TN   TN   sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XM5AN  XN    TRK   BN   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XM5BN  XN    GN    BN   VSS  sg13_lv_nmos w=0.5u l=0.5u  ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XCXN   XN    TN    cap_cmim w=3.16u l=3.16u
XM4N   BN    GN    SFN  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XMBN   BN    BOT   VSS  VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XM8N   GN    VDDL  MIDN VSS  sg13_lv_nmos w=8u   l=0.3u  ng=2 ad=1.52p  as=2.72p  pd=8.76u ps=17.36u
XM7N   MIDN  TRKB  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XCKN   TRK   MIDN cap_cmim w=0.82u l=0.82u

* ---- sampling capacitors --------------------------------------------------------
* 25.8 um square gives 1 pF at the typical cap_cmim density
XCP    OUTP VSS  cap_cmim w=25.8u l=25.8u
XCN    OUTN VSS  cap_cmim w=25.8u l=25.8u

* ---- wire and well loads, estimates ---------------------------------------------
* top plate and its routing to substrate, 2 % of Cs
Xw1    OUTP VSS  cparasitic c=20f
Xw2    OUTN VSS  cparasitic c=20f
* bootstrap bottom plate to substrate, 5 % of CB
Xw3    BP   VSS  cparasitic c=40f
Xw4    BN   VSS  cparasitic c=40f
* top-plate well of the three PMOS and its routing
Xw5    TP   VSS  cparasitic c=12f
Xw6    TN   VSS  cparasitic c=12f
* gate line from the cell to the switch
Xw7    GP   VSS  cparasitic c=3f
Xw8    GN   VSS  cparasitic c=3f
* follower-side routing
Xw9    SFP  VSS  cparasitic c=5f
Xw10   SFN  VSS  cparasitic c=5f
* clock lines across both sides
Xw11   TRK  VSS  cparasitic c=10f
Xw12   TRKB VSS  cparasitic c=10f
* follower node to held node across each switch. The kit's MOS model has no
* drain-source capacitance, so this estimate stands until the switch cells are drawn
* and extracted.
Xw13   SFP  OUTP cparasitic c=0.2f
Xw14   SFN  OUTN cparasitic c=0.2f

.ends caspian_sampler
