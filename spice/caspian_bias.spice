* ============================================================================
* caspian_bias.spice
* Bootstrap gate bias, coupling and precharge
* ============================================================================

.subckt caspian_bias INP INN GP GN PRE VDD VSS

* ---- VB divider --------------------------------------------------------------
* VB near 0.92 VDD puts DP about 0.75 V above SFP at tt; 10 uA total
XRT   VDD VB  VSS rppd w=0.5u l=38u  b=0
XRB   VB  VSS VSS rppd w=0.5u l=440u b=0

* ---- coupling, Rb Cc near 28 us ------------------------------------------------
* Cc 14 pF (bottom plate on the driven input side), Rb 2 Mohm of rppd
XCCP  GP  INP cap_cmim w=96.6u l=96.6u
XCCN  GN  INN cap_cmim w=96.6u l=96.6u
XRBP  GP  VB  VSS rppd w=0.5u l=3850u b=0
XRBN  GN  VB  VSS rppd w=0.5u l=3850u b=0

* ---- precharge across Rb while PRE is high -----------------------------------------
* PMOS switches, since GP sits near VB and no gate drive above VDD exists
XPP   GP  PRECHARGE_N VB VDD sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPN   GN  PRECHARGE_N VB VDD sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ---- level shift, 1.2 V PRE to 2.5 V ------------------------------------------------
* a ratioed stage, so it draws current only in power-down, through the weak long pull-up
XLN   PRECHARGE_N PRE VSS VSS sg13_hv_nmos w=2u   l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLP   PRECHARGE_N VSS VDD VDD sg13_hv_pmos w=0.3u l=20u   ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---- wire loads and bottom plates -------------------------------------------------------
* bottom-plate parasitic of each 9,300 um2 Cc, not in the kit's cap_cmim model
Xw1   INP VSS cparasitic c=60f
Xw2   INN VSS cparasitic c=60f
Xw3   VB  VSS cparasitic c=20f

.ends caspian_bias
