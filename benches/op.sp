* caspian-driver op: node voltages, logic levels and SFP capacitance

.include spice/caspian_buffer.spice
.include benches/rails.inc

* ---- input at its common mode, 500 ohm per leg ----------------------------------
VINP    SRCP  0     dc 1.4
VINN    SRCN  0     dc 1.4
RSRCP   SRCP  INP   500
RSRCN   SRCN  INN   500

* ---- clock held high, tracking ---------------------------------------------------
VCLK    CLK_DRV 0   {vddl}
RCLK    CLK_DRV CLK 100

XDUT    INP INN IBIAS CLK SPEED PD OUTP OUTN VDD VDDL 0 caspian_buffer

* ---- test current into SFP, zero at the operating point ----------------------------
IPROBE  0     XDUT.SFP  dc 0 ac 1

.control
op
let rail = v(vddl)
let high = 0.9*rail
let low  = 0.1*rail
let want_enhi = v(speed) gt 0.5*rail

* ---- logic levels: CLK high, PD low -------------------------------------------------
* ngspice reads < and > as redirection here, so the comparisons are spelt out
let levels_ok = (v(xdut.trk) gt high) and (v(xdut.trkb) lt low) and (v(xdut.enlo) gt high) and (v(xdut.pre) lt low)
let enhi_ok   = (want_enhi and (v(xdut.enhi) gt high)) or (not want_enhi and (v(xdut.enhi) lt low))
let levels_ok = levels_ok and enhi_ok

* ---- bootstrap gates at VB ---------------------------------------------------------
let gp_vb_mv = 1e3*max(abs(v(xdut.gp)-v(xdut.xbias.vb)), abs(v(xdut.gn)-v(xdut.xbias.vb)))

let sfp_v     = v(xdut.sfp)
let sfn_v     = v(xdut.sfn)
let dp_v      = v(xdut.xcore.dp)
let vds_m1_v  = min(v(xdut.xcore.dp)-v(xdut.sfp), v(xdut.xcore.dn)-v(xdut.sfn))
let vb_v      = v(xdut.xbias.vb)
let trk_v     = v(xdut.trk)
let trkb_v    = v(xdut.trkb)
let enlo_v    = v(xdut.enlo)
let enhi_v    = v(xdut.enhi)
let pre_v     = v(xdut.pre)
let idd_ma    = -1e3*i(vdd)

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
.endc

.end
