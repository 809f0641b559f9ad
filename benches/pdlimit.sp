* caspian-driver pdlimit: highest input in power-down against the LV devices

.include spice/caspian_buffer.spice
.include spice/caspian_top.spice

* ---- rails, bias and static pins, PD high throughout ----------------------------------
VDD     VDD        0  {vdd}
VDDL    VDDL       0  {vddl}
BIBIAS  VDD    IBIAS  i = 25u*tanh(v(VDD,IBIAS)/0.1)
VSPEED  SPEED_DRV  0  0
RSPEED  SPEED_DRV  SPEED  1k
VPD     PD_DRV     0  {vddl}
RPD     PD_DRV     PD     1k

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

.tran 10n {tramp} 0 100n

* ---- highest follower-side node against the input ------------------------------------
* SFP, SFN and the held nodes carry the sampler's and keepers' highest terminal in
* power-down. The crossings are absent where DP stops the node short of the level.
.meas tran follower_1v8_v  find par('max(max(v(xdut.xbuffer.sfp),v(outp)),max(v(xdut.xbuffer.sfn),v(outn)))') when v(srcp)=1.8
.meas tran follower_1v9_v  find par('max(max(v(xdut.xbuffer.sfp),v(outp)),max(v(xdut.xbuffer.sfn),v(outn)))') when v(srcp)=1.9
.meas tran follower_2v0_v  find par('max(max(v(xdut.xbuffer.sfp),v(outp)),max(v(xdut.xbuffer.sfn),v(outn)))') when v(srcp)=2.0
.meas tran follower_2v1_v  find par('max(max(v(xdut.xbuffer.sfp),v(outp)),max(v(xdut.xbuffer.sfn),v(outn)))') when v(srcp)=2.1
.meas tran follower_2v2_v  find par('max(max(v(xdut.xbuffer.sfp),v(outp)),max(v(xdut.xbuffer.sfn),v(outn)))') when v(srcp)=2.2
.meas tran follower_vdd_v  find par('max(max(v(xdut.xbuffer.sfp),v(outp)),max(v(xdut.xbuffer.sfn),v(outn)))') at={tramp-1n}
.meas tran input_at_1v25   find v(srcp) when par('max(max(v(xdut.xbuffer.sfp),v(outp)),max(v(xdut.xbuffer.sfn),v(outn)))')=1.25 cross=1
.meas tran input_at_1v32   find v(srcp) when par('max(max(v(xdut.xbuffer.sfp),v(outp)),max(v(xdut.xbuffer.sfn),v(outn)))')=1.32 cross=1

.include benches/probes_top.inc
.include benches/lvstress.inc

.end
