* caspian-driver op: node voltages, logic levels and SFP capacitance

.include spice/caspian_buffer.spice
.include benches/rails.inc

* ---- timing: a hold phase, then tracking to the end -----------------------------------
.param thold = 30n
.param tend  = 1u

* 1, 5, 20 and 50 ns gave the same figures at ss_cold (caspian-driver: design
* failures, section 2.16)
.param tmax  = 20n

* ---- input at its common mode, 500 ohm per leg ----------------------------------
VINP    SRCP  0     dc 1.4
VINN    SRCN  0     dc 1.4
RSRCP   SRCP  INP   500
RSRCN   SRCN  INN   500

* ---- clock: high at the operating point, a hold phase, then high --------------------
* The hold phase charges the bootstrapped variant's capacitors, which no operating point
* can, so the figures at the transient's end are those of a switch that tracks.
VCLK    CLK_DRV 0   dc {vddl} pwl(0 {vddl} 1n {vddl} 1.1n 0 {thold} 0 {thold+100p} {vddl})
RCLK    CLK_DRV CLK 100

XDUT    INP INN IBIAS CLK SPEED PD OUTP OUTN VDD VDDL 0 caspian_buffer

* ---- test current into SFP, zero at the operating point ----------------------------
IPROBE  0     XDUT.SFP  dc 0 ac 1

.csparam tend = {tend}
.csparam tmax = {tmax}
.save v(vddl) v(speed) v(xdut.gp) v(xdut.gn) v(xdut.xbias.vb) v(xdut.sfp) v(xdut.sfn)
+     v(xdut.xcore.dp) v(xdut.xcore.dn) v(xdut.trk) v(xdut.trkb) v(xdut.enlo) v(xdut.enhi)
+     v(xdut.pre) i(vdd)

.control
set noaskquit

* ---- tracking transient, every figure read at its end ------------------------------
tran $&tmax $&tend 0 $&tmax
let last = length(time) - 1
let rail = v(vddl)[last]
let high = 0.9*rail
let low  = 0.1*rail
let want_enhi = v(speed)[last] gt 0.5*rail

let sfp_v     = v(xdut.sfp)[last]
let sfn_v     = v(xdut.sfn)[last]
let dp_v      = v(xdut.xcore.dp)[last]
let vds_m1_v  = min(v(xdut.xcore.dp)[last]-sfp_v, v(xdut.xcore.dn)[last]-sfn_v)
let vb_v      = v(xdut.xbias.vb)[last]
let trk_v     = v(xdut.trk)[last]
let trkb_v    = v(xdut.trkb)[last]
let enlo_v    = v(xdut.enlo)[last]
let enhi_v    = v(xdut.enhi)[last]
let pre_v     = v(xdut.pre)[last]
let idd_ma    = -1e3*i(vdd)[last]

* ---- logic levels: CLK high, PD low -------------------------------------------------
* ngspice reads < and > as redirection here, so the comparisons are spelt out
let levels_ok = (trk_v gt high) and (trkb_v lt low) and (enlo_v gt high) and (pre_v lt low)
let enhi_ok   = (want_enhi and (enhi_v gt high)) or (not want_enhi and (enhi_v lt low))
let levels_ok = levels_ok and enhi_ok

* ---- bootstrap gates at VB ---------------------------------------------------------
* The difference is taken on the vectors, since VB is a large level and GP - VB small.
let gp_vb = v(xdut.gp) - v(xdut.xbias.vb)
let gn_vb = v(xdut.gn) - v(xdut.xbias.vb)
let gp_vb_mv = 1e3*max(abs(gp_vb[last]), abs(gn_vb[last]))

if levels_ok and (gp_vb_mv lt 10)
  print sfp_v sfn_v dp_v vds_m1_v vb_v gp_vb_mv idd_ma
  print trk_v trkb_v enlo_v enhi_v pre_v
  set op_good = 1
else
  echo "op: logic level or bootstrap gate wrong; no figure printed"
  echo "op: trk $&trk_v trkb $&trkb_v enlo $&enlo_v enhi $&enhi_v pre $&pre_v gp-vb $&gp_vb_mv mV"
  set op_good = 0
end

* ---- SFP capacitance, switch open, inputs at an ideal ac ground ----------------------
* Taken at 300 MHz, near the bandwidth, because the mirror's bias nodes add an RC below
* 50 MHz. M1's gate-source capacitance is counted, although the input bootstraps it in use.
alter VCLK dc = 0
alter RSRCP = 1m
alter RSRCN = 1m
ac lin 1 300meg 300meg
let csfp_ff = 1e15*imag(1/v(xdut.sfp))/(2*pi*300e6)
if $op_good
  print csfp_ff
end
quit
.endc

.end
