* caspian-driver noisesplit_boot: split-band check of the bootstrapped variant's noise estimate
* ============================================================================
* noisesplit_boot.sp
* .noise below 20 MHz, seeded transient noise above it
* ============================================================================

.include spice/caspian_buffer.spice
.include benches/rails.inc

* ---- timing: hold, track to settle, then a 0.5 us record -----------------------------
.param thold  = 30n
.param tcb    = {thold + 50n}
.param trec   = {thold + 200n}
.param tend   = {trec + 0.5u}
.param tmax   = 200p
.param fsplit = 20meg
.param tnoise = {thold + 100n}

* The check runs at tt alone, so kT is taken at 27 C. The bands take 200 points a decade,
* since 20 a decade from 20 MHz read 1.8 % low against 500.
.param tempk  = 300.15

* ---- differential input, noiseless 500 ohm per leg ------------------------------
* VINP's ac value only names it the .noise input, and is off while SFP's impedance is read.
VINP    SRCP  0     dc 1.4 ac 1
VINN    SRCN  0     dc 1.4
RSRCP   SRCP  INP   500 noisy=0
RSRCN   SRCN  INN   500 noisy=0

* ---- clock: high at the operating point, a hold phase, then high --------------------
VCLK    CLK_DRV 0   dc {vddl} pwl(0 {vddl} 1n {vddl} 1.1n 0 {thold} 0 {thold+100p} {vddl})
RCLK    CLK_DRV CLK 100 noisy=0

XDUT    INP INN IBIAS CLK SPEED PD OUTP OUTN VDD VDDL 0 caspian_buffer

* ---- bootstrap charge at DC, for the .noise only ----------------------------------------
VCBP    CBP   XDUT.XSAMPLER.BP  dc 0
RCBP    CBP   XDUT.XSAMPLER.TP  1e12 noisy=0
VCBN    CBN   XDUT.XSAMPLER.BN  dc 0
RCBN    CBN   XDUT.XSAMPLER.TN  1e12 noisy=0

* ---- test current into SFP, for its impedance ----------------------------------------
IPROBE  0     XDUT.SFP  dc 0 ac 1

* ---- seeded noise currents for the transient ---------------------------------------------
* Unit Gaussian values held for one step limit, scaled by the DC level of a gain node that
* the control block sets from the .noise: the follower's noise as a white current into
* SFP, and MS's channel noise (4kT gds) across it. Every gain is zero until then, and the
* values start once the track has settled, because their steps against the clock's edges
* stopped the first transient with "timestep too small".
VRFP    RFP   0  dc 0 trrandom(2 {tmax} {tnoise} 1)
VRFN    RFN   0  dc 0 trrandom(2 {tmax} {tnoise} 1)
VRMP    RMP   0  dc 0 trrandom(2 {tmax} {tnoise} 1)
VRMN    RMN   0  dc 0 trrandom(2 {tmax} {tnoise} 1)
VGF     GF    0  dc 0
VGM     GM    0  dc 0
BNFP    0         XDUT.SFP  i = v(gf)*v(rfp)
BNFN    0         XDUT.SFN  i = v(gf)*v(rfn)
BNMP    XDUT.SFP  OUTP      i = v(gm)*v(rmp)
BNMN    XDUT.SFN  OUTN      i = v(gm)*v(rmn)

.csparam tmax   = {tmax}
.csparam tcb    = {tcb}
.csparam trec   = {trec}
.csparam tend   = {tend}
.csparam fsplit = {fsplit}
.csparam tempk  = {tempk}
.csparam supply = {vdd}

.control
set noaskquit

* ---- charge of each CB after a hold phase ----------------------------------------------
save v(xdut.xsampler.tp) v(xdut.xsampler.bp) v(xdut.xsampler.tn) v(xdut.xsampler.bn)
tran $&tmax $&tcb 0 $&tmax
let last = length(time) - 1
let vcbp = v(xdut.xsampler.tp)[last] - v(xdut.xsampler.bp)[last]
let vcbn = v(xdut.xsampler.tn)[last] - v(xdut.xsampler.bn)[last]
set vcbp = $&vcbp
set vcbn = $&vcbn

* ---- the same charge at DC, tracking state ------------------------------------------------
alter VCBP dc = $vcbp
alter VCBN dc = $vcbn
alter RCBP = 1k
alter RCBN = 1k
delete all
op
let vgs_ms_p = v(xdut.xsampler.gp) - v(xdut.sfp)
let tp_v     = v(xdut.xsampler.tp)
let gds_ms   = @n.xdut.xsampler.xmsp.nsg13_lv_nmos[gds]
let tracking = (vgs_ms_p gt 0.8*v(vddl)) and (tp_v gt v(vddl)) and ($&supply eq 2.5)
print vgs_ms_p tp_v gds_ms
set tracking = $&tracking
set gds_ms = $&gds_ms

* ---- the follower's noise as a current into SFP ------------------------------------------------
* The current is sized so that SFP's impedance turns it into the .noise of SFP - SFN above
* the split. The two sides' currents are independent, so the differential figure sizes them,
* since the shared bias's noise cancels there.
alter VINP ac = 0
ac dec 200 $&fsplit 1g
let zsq   = mag(v(xdut.sfp))^2
let count = length(frequency)
let width = frequency[1,count-1] - frequency[0,count-2]
let zint  = mean(width*(zsq[1,count-1] + zsq[0,count-2])/2)*(count - 1)
set zint = "$&zint"
alter VINP ac = 1
noise v(xdut.sfp,xdut.sfn) VINP dec 200 $&fsplit 1g
let white = onoise_total^2/(2*$zint)
print white
set white = "$&white"

* ---- .noise below and above the split ----------------------------------------------------------
noise v(xdut.sfp,xdut.sfn) VINP dec 200 1k $&fsplit
set low_sf = "$&onoise_total"
noise v(outp,outn) VINP dec 200 1k $&fsplit
set low_out = "$&onoise_total"
noise v(outp,outn) VINP dec 200 $&fsplit 1g
set high_noise = "$&onoise_total"

* ---- seeded transient, charge from the clock alone --------------------------------------------
alter RCBP = 1e12
alter RCBN = 1e12
let gain_f = sqrt($white/(2*$&tmax))
let gain_m = sqrt(4*1.380649e-23*$&tempk*$gds_ms/(2*$&tmax))
alter VGF dc = $&gain_f
alter VGM dc = $&gain_m
print gain_f gain_m
save v(outp) v(outn)
tran $&tmax $&tend $&trec $&tmax
linearize v(outp) v(outn)

* ---- power above the split, line taken off ----------------------------------------------------
let out = v(outp) - v(outn)
let tm = mean(time)
let om = mean(out)
let slope = mean((time - tm)*(out - om))/mean((time - tm)^2)
let flat = out - om - slope*(time - tm)
let var_flat = mean(flat^2)
set var_flat = "$&var_flat"
set specwindow = hanning
fft flat
let power = mag(flat)^2
let band = (frequency ge $&fsplit) and (frequency le 1e9)
let above = (frequency gt 0)

* A value held for one step has a density falling as sinc^2, 12 % down at 1 GHz, so each
* bin of the band is raised by it to stand for a white source.
let arg = pi*(frequency + 1)*$&tmax
let held = (sin(arg)/arg)^2
let fraction = mean(band*power/held)/mean(above*power)
let high_tran = sqrt($var_flat*fraction)

* ---- figures --------------------------------------------------------------------------------------
let noise_low_sf_uvrms   = 1e6*$low_sf
let noise_low_out_uvrms  = 1e6*$low_out
let noise_high_uvrms     = 1e6*$high_noise
let noise_high_tran_uvrms = 1e6*high_tran
let noise_uvrms          = sqrt(noise_low_out_uvrms^2 + noise_high_uvrms^2)
let noise_split_uvrms    = sqrt(noise_low_sf_uvrms^2 + noise_high_tran_uvrms^2)
if $tracking
  print noise_low_sf_uvrms noise_low_out_uvrms noise_high_uvrms noise_high_tran_uvrms
  print noise_uvrms noise_split_uvrms
else
  echo "noisesplit_boot: operating point not in the tracking state, or not at tt; no figure printed"
end
quit
.endc

.end
