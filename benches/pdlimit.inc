* ============================================================================
* pdlimit.inc
* Highest input in power-down
* ============================================================================

* The deck includes its probe and stress files after this one.

.include spice/caspian_buffer.spice
.include spice/caspian_top.spice
.include benches/pins.inc

* ---- rails, bias and static pins, PD high throughout ----------------------------------
VDD     VDD        0  {vdd}
VDDL    VDDL       0  {vddl}
BIBIAS  VDD    IBIAS  i = 25u*tanh(v(VDD,IBIAS)/0.1)
VSPEED  SPEED_DRV  0  0
XSPEED  SPEED_DRV  SPEED  0  sar_route
VPD     PD_DRV     0  {vddl}
XPD     PD_DRV     PD     0  sar_route

* ---- inputs ramp slowly from the common mode to VDD ----------------------------------
* The ramp is slow against every node in power-down, so each instant stands for a
* DC input. GP is held at VB by the precharge switches.
.param tramp = 200u

VINP    SRCP  0     pwl(0 1.4 {tramp} {vdd})
VINN    SRCN  0     pwl(0 1.4 {tramp} {vdd})
RSRCP   SRCP  INP   500
RSRCN   SRCN  INN   500

* ---- clock held high --------------------------------------------------------------
VCLK    CLK_DRV 0   {vddl}
RCLK    CLK_DRV CLK 100

XDUT    INP INN IBIAS CLK SPEED PD OUTP OUTN READY VDD VDDL 0 caspian_top

* 1 us gave the same figures as 100 ns at tt and ff_hot (step sweep, doc/ci-time.rst)
.tran 10n {tramp} 0 1u

.save v(srcp) v(follower)

* ---- highest follower-side node against the input ------------------------------------
* SFP, SFN and the held nodes carry the sampler's and keepers' highest terminal in
* power-down. The crossings are absent where DP stops the node short of the level.
Bfollower follower 0  v=max(max(v(xdut.xbuffer.sfp),v(outp)),max(v(xdut.xbuffer.sfn),v(outn)))
.meas tran follower_1v8_v  find v(follower) when v(srcp)=1.8
.meas tran follower_1v9_v  find v(follower) when v(srcp)=1.9
.meas tran follower_2v0_v  find v(follower) when v(srcp)=2.0
.meas tran follower_2v1_v  find v(follower) when v(srcp)=2.1
.meas tran follower_2v2_v  find v(follower) when v(srcp)=2.2
.meas tran follower_vdd_v  find v(follower) at={tramp-1n}
.meas tran input_at_1v25   find v(srcp) when v(follower)=1.25 cross=1
.meas tran input_at_1v32   find v(srcp) when v(follower)=1.32 cross=1
