* caspian-driver bootstrap: tracking THD with and without the drain bootstrap
* ============================================================================
* bootstrap.sp
* Four follower fixtures from the leaf blocks
* ============================================================================

.include spice/caspian_sf.spice
.include spice/caspian_boot.spice
.include spice/caspian_mirror.spice
.include benches/pins.inc

* ---- bias network with a 1 fF coupling cap ------------------------------------
* A copy of caspian_bias with Cc cut from 14 pF to 1 fF, so GP stays at VB at
* every tone frequency, as it does below the coupling corner.
.subckt bias_uncoupled INP INN GP GN PRE VDD VSS
XRT   VDD VB  VSS rppd w=0.5u l=38u  b=0
XRB   VB  VSS VSS rppd w=0.5u l=440u b=0
XCCP  GP  INP cap_cmim w=0.816u l=0.816u
XCCN  GN  INN cap_cmim w=0.816u l=0.816u
XRBP  GP  VB  VSS rppd w=0.5u l=3850u b=0
XRBN  GN  VB  VSS rppd w=0.5u l=3850u b=0
XPP   GP  PRECHARGE_N VB VDD sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPN   GN  PRECHARGE_N VB VDD sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLN   PRECHARGE_N PRE VSS VSS sg13_hv_nmos w=2u   l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLP   PRECHARGE_N VSS VDD VDD sg13_hv_pmos w=0.3u l=20u   ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xw1   INP VSS cparasitic c=60f
Xw2   INN VSS cparasitic c=60f
Xw3   VB  VSS cparasitic c=20f
.ends bias_uncoupled

* ---- fixture a: as built --------------------------------------------------------
.subckt fixture_built INP INN IBIAS CLK SPEED PD SFP SFN OUTP OUTN VDD VDDL VSS
Xctrl     CLK SPEED PD TRK TRKB ENLO ENHI PRE VDDL VSS caspian_ctrl
Xbias     INP INN GP GN PRE VDD VSS                    caspian_bias
Xsf       INP INN DP DN SFP SFN VSS                    caspian_sf
Xboot     GP GN DP DN VDD VSS                          caspian_boot
Xmirror   IBIAS ENLO ENHI SFP SFN VDD VSS              caspian_mirror
Xsampler  SFP SFN TRK TRKB OUTP OUTN VDDL VSS          caspian_sampler
Xw1       SFP   VSS  cparasitic c=10f
Xw2       SFN   VSS  cparasitic c=10f
Xw3       GP    VSS  cparasitic c=5f
Xw4       GN    VSS  cparasitic c=5f
Xw5       IBIAS VSS  cparasitic c=10f
.ends fixture_built

* ---- fixture b: GP held at VB ---------------------------------------------------
.subckt fixture_held INP INN IBIAS CLK SPEED PD SFP SFN OUTP OUTN VDD VDDL VSS
Xctrl     CLK SPEED PD TRK TRKB ENLO ENHI PRE VDDL VSS caspian_ctrl
Xbias     INP INN GP GN PRE VDD VSS                    bias_uncoupled
Xsf       INP INN DP DN SFP SFN VSS                    caspian_sf
Xboot     GP GN DP DN VDD VSS                          caspian_boot
Xmirror   IBIAS ENLO ENHI SFP SFN VDD VSS              caspian_mirror
Xsampler  SFP SFN TRK TRKB OUTP OUTN VDDL VSS          caspian_sampler
Xw1       SFP   VSS  cparasitic c=10f
Xw2       SFN   VSS  cparasitic c=10f
Xw3       GP    VSS  cparasitic c=5f
Xw4       GN    VSS  cparasitic c=5f
Xw5       IBIAS VSS  cparasitic c=10f
.ends fixture_held

* ---- fixture c: plain follower, drains on VDD ---------------------------------------
.subckt fixture_plain INP INN IBIAS CLK SPEED PD SFP SFN OUTP OUTN VDD VDDL VSS
Xctrl     CLK SPEED PD TRK TRKB ENLO ENHI PRE VDDL VSS caspian_ctrl
Xsf       INP INN VDD VDD SFP SFN VSS                  caspian_sf
Xmirror   IBIAS ENLO ENHI SFP SFN VDD VSS              caspian_mirror
Xsampler  SFP SFN TRK TRKB OUTP OUTN VDDL VSS          caspian_sampler
Xw1       SFP   VSS  cparasitic c=10f
Xw2       SFN   VSS  cparasitic c=10f
Xw5       IBIAS VSS  cparasitic c=10f
.ends fixture_plain

* ---- fixture d: as built, M1 in isolated p-wells with bulk on source ----------------
* A study of the follower's static THD, with no layout behind it. Each side's M1 sits
* in its own isolbox (p-well over a deep n-well on VDD), so its body effect goes and
* the well's junction loads SFP. The 40 x 40 um box is an estimate of row F's half.
.subckt sf_isolated INP INN DP DN SFP SFN VDD VSS
XM1P  DP  INP SFP SFP sg13_hv_nmos w=560u l=0.9u ng=16 ad=106.4p as=190.4p pd=566.08u ps=1130.88u
XM1N  DN  INN SFN SFN sg13_hv_nmos w=560u l=0.9u ng=16 ad=106.4p as=190.4p pd=566.08u ps=1130.88u
XISOP SFP VDD VSS isolbox w=40u l=40u
XISON SFN VDD VSS isolbox w=40u l=40u
.ends sf_isolated

.subckt fixture_isolated INP INN IBIAS CLK SPEED PD SFP SFN OUTP OUTN VDD VDDL VSS
Xctrl     CLK SPEED PD TRK TRKB ENLO ENHI PRE VDDL VSS caspian_ctrl
Xbias     INP INN GP GN PRE VDD VSS                    caspian_bias
Xsf       INP INN DP DN SFP SFN VDD VSS                sf_isolated
Xboot     GP GN DP DN VDD VSS                          caspian_boot
Xmirror   IBIAS ENLO ENHI SFP SFN VDD VSS              caspian_mirror
Xsampler  SFP SFN TRK TRKB OUTP OUTN VDDL VSS          caspian_sampler
Xw1       SFP   VSS  cparasitic c=10f
Xw2       SFN   VSS  cparasitic c=10f
Xw3       GP    VSS  cparasitic c=5f
Xw4       GN    VSS  cparasitic c=5f
Xw5       IBIAS VSS  cparasitic c=10f
.ends fixture_isolated

* ---- rails and static pins, fast mode -------------------------------------------
VDD     VDD        0  {vdd}
VDDL    VDDL       0  {vddl}
VSPEED  SPEED_DRV  0  {vddl}
XSPEED  SPEED_DRV  SPEED  0  sar_route
VPD     PD_DRV     0  0
XPD     PD_DRV     PD     0  sar_route

* ---- bias current, one source per fixture -----------------------------------------
IBIASB  VDD    IBIASB  25u
IBIASH  VDD    IBIASH  25u
IBIASP  VDD    IBIASP  25u
IBIASI  VDD    IBIASI  25u
DIBIASB IBIASB VDD     compliance
DIBIASH IBIASH VDD     compliance
DIBIASP IBIASP VDD     compliance
DIBIASI IBIASI VDD     compliance
.model compliance d(is=1e-15 n=1)

* ---- differential tone, 500 ohm per leg into each fixture -------------------------
.param fin = 4.25e6
VINP    SRCP  0     dc 1.4 sin(1.4  0.125 {fin})
VINN    SRCN  0     dc 1.4 sin(1.4 -0.125 {fin})
RSRCPB  SRCP  INPB  500
RSRCNB  SRCN  INNB  500
RSRCPH  SRCP  INPH  500
RSRCNH  SRCN  INNH  500
RSRCPP  SRCP  INPP  500
RSRCNP  SRCN  INNP  500
RSRCPI  SRCP  INPI  500
RSRCNI  SRCN  INNI  500

* ---- clock high, with a hold from 1 ns to 30 ns --------------------------------------
* The hold charges the bootstrapped sampler's capacitors, which no operating point can.
* The transmission gate simply tracks again, well inside the 0.5 us of settling.
VCLK    CLK_DRV 0   pwl(0 {vddl} 1n {vddl} 1.1n 0 30n 0 30.1n {vddl})
RCLK    CLK_DRV CLK 100

XBUILT  INPB INNB IBIASB CLK SPEED PD SFP_BUILT SFN_BUILT OUTP_BUILT OUTN_BUILT VDD VDDL 0 fixture_built
XHELD   INPH INNH IBIASH CLK SPEED PD SFP_HELD  SFN_HELD  OUTP_HELD  OUTN_HELD  VDD VDDL 0 fixture_held
XPLAIN  INPP INNP IBIASP CLK SPEED PD SFP_PLAIN SFN_PLAIN OUTP_PLAIN OUTN_PLAIN VDD VDDL 0 fixture_plain
XISO    INPI INNI IBIASI CLK SPEED PD SFP_ISO   SFN_ISO   OUTP_ISO   OUTN_ISO   VDD VDDL 0 fixture_isolated

.control
set noaskquit
save v(outp_built) v(outn_built) v(sfp_built) v(sfn_built) v(xbuilt.gp)
save v(outp_held)  v(outn_held)  v(sfp_held)  v(sfn_held)  v(xheld.gp)
save v(outp_plain) v(outn_plain) v(sfp_plain) v(sfn_plain)
save v(outp_iso)   v(outn_iso)   v(sfp_iso)   v(sfn_iso)

* ---- 4.25 MHz: 17 cycles in 4 us after 0.5 us --------------------------------------
* GP's peak-to-peak swing shows which fixtures bootstrap
tran 50p 4.5u 0 50p
meas tran gp_built_4m pp v(xbuilt.gp) from=0.5u to=4.5u
meas tran gp_held_4m  pp v(xheld.gp)  from=0.5u to=4.5u
let gp_built_4m_mvpp = 1e3*gp_built_4m
let gp_held_4m_mvpp  = 1e3*gp_held_4m
print gp_built_4m_mvpp gp_held_4m_mvpp
write bootstrap_4m.raw v(outp_built) v(outn_built) v(sfp_built) v(sfn_built) v(outp_held) v(outn_held) v(sfp_held) v(sfn_held) v(outp_plain) v(outn_plain) v(sfp_plain) v(sfn_plain) v(outp_iso) v(outn_iso) v(sfp_iso) v(sfn_iso)

* ---- 18.5 MHz: 37 cycles in 2 us after 0.5 us --------------------------------------
alterparam fin = 18.5e6
reset
tran 50p 2.5u 0 50p
meas tran gp_built_18m pp v(xbuilt.gp) from=0.5u to=2.5u
meas tran gp_held_18m  pp v(xheld.gp)  from=0.5u to=2.5u
let gp_built_18m_mvpp = 1e3*gp_built_18m
let gp_held_18m_mvpp  = 1e3*gp_held_18m
print gp_built_18m_mvpp gp_held_18m_mvpp
write bootstrap_18m.raw v(outp_built) v(outn_built) v(sfp_built) v(sfn_built) v(outp_held) v(outn_held) v(sfp_held) v(sfn_held) v(outp_plain) v(outn_plain) v(sfp_plain) v(sfn_plain) v(outp_iso) v(outn_iso) v(sfp_iso) v(sfn_iso)
.endc

.end
