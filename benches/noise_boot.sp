* caspian-driver noise_boot: tracking path with the bootstrap charge set at DC, 1 kHz to 1 GHz
* ============================================================================
* noise_boot.sp
* Output noise of the bootstrapped variant while tracking
* ============================================================================

.include spice/caspian_buffer.spice
.include benches/rails.inc

* ---- timing: hold, then track until the read ----------------------------------------
.param thold  = 30n
.param tend   = {thold + 50n}

* 200 ps moved the CB voltage by 0.1 mV and the figure by under 0.001 uV against 10 ps
* at tt and ff_hot (caspian-driver: noise, section 1)
.param tmax   = 200p

* ---- differential input, noiseless 500 ohm per leg ------------------------------
VINP    SRCP  0     dc 1.4 ac 0.5
VINN    SRCN  0     dc 1.4 ac 0.5 180
RSRCP   SRCP  INP   500 noisy=0
RSRCN   SRCN  INN   500 noisy=0

* ---- clock: high at the operating point, a hold phase, then high --------------------
VCLK    CLK_DRV 0   dc {vddl} pwl(0 {vddl} 1n {vddl} 1.1n 0 {thold} 0 {thold+100p} {vddl})
RCLK    CLK_DRV CLK 100 noisy=0

XDUT    INP INN IBIAS CLK SPEED PD OUTP OUTN VDD VDDL 0 caspian_buffer

* ---- bootstrap charge at DC ---------------------------------------------------------
* No operating point holds the charge that the hold phase puts on each CB, so a source
* sets it across the capacitor for the .noise. Its resistor is open during the transient
* and 1 kohm after it, 14 uV against the island's 14 nA leakage at ff_hot, and noiseless.
VCBP    CBP   XDUT.XSAMPLER.BP  dc 0
RCBP    CBP   XDUT.XSAMPLER.TP  1e15 noisy=0
VCBN    CBN   XDUT.XSAMPLER.BN  dc 0
RCBN    CBN   XDUT.XSAMPLER.TN  1e15 noisy=0

.csparam tmax = {tmax}
.csparam tend = {tend}

.control
set noaskquit

* ---- charge of each CB after a hold phase ----------------------------------------------
save v(xdut.xsampler.tp) v(xdut.xsampler.bp) v(xdut.xsampler.tn) v(xdut.xsampler.bn)
save v(xdut.xsampler.gp) v(xdut.xsampler.gn) v(xdut.sfp) v(xdut.sfn)
tran $&tmax $&tend 0 $&tmax
let last = length(time) - 1
let vcbp = v(xdut.xsampler.tp)[last] - v(xdut.xsampler.bp)[last]
let vcbn = v(xdut.xsampler.tn)[last] - v(xdut.xsampler.bn)[last]
let vgs_tran_p = v(xdut.xsampler.gp)[last] - v(xdut.sfp)[last]
let vgs_tran_n = v(xdut.xsampler.gn)[last] - v(xdut.sfn)[last]
print vcbp vcbn vgs_tran_p vgs_tran_n
set vcbp = $&vcbp
set vcbn = $&vcbn

* ---- the same charge at DC ---------------------------------------------------------------
alter VCBP dc = $vcbp
alter VCBN dc = $vcbn
alter RCBP = 1k
alter RCBN = 1k
delete all

* ---- tracking state of the operating point ------------------------------------------------
* MS must be on with its gate a CB above SFP and the top plate above VDDL, so that XMTP
* is off. A figure from any other state is refused.
op
let vgs_ms_p = v(xdut.xsampler.gp) - v(xdut.sfp)
let vgs_ms_n = v(xdut.xsampler.gn) - v(xdut.sfn)
let tp_v     = v(xdut.xsampler.tp)
let tn_v     = v(xdut.xsampler.tn)
let cb_p_v   = v(xdut.xsampler.tp) - v(xdut.xsampler.bp)
let cb_n_v   = v(xdut.xsampler.tn) - v(xdut.xsampler.bn)
let vddl_v   = v(vddl)
let tracking = (vgs_ms_p gt 0.8*vddl_v) and (vgs_ms_n gt 0.8*vddl_v)
let tracking = tracking and (tp_v gt vddl_v) and (tn_v gt vddl_v)
let tracking = tracking and (abs(cb_p_v - $vcbp) lt 1m) and (abs(cb_n_v - $vcbn) lt 1m)
print vgs_ms_p vgs_ms_n tp_v tn_v
set tracking = $&tracking

* ---- output noise while tracking ----------------------------------------------------------
* The figure is an estimate from .noise with the bootstrap charge set at DC.
noise v(outp,outn) VINP dec 20 1k 1g
setplot noise2
let noise_uvrms = onoise_total*1e6
if $tracking
  print noise_uvrms
else
  echo "noise_boot: operating point not in the tracking state; no figure printed"
end
quit
.endc

.end
