* ============================================================================
* follower.sp
* Static transfer sweeps of the follower stack
* ============================================================================
* The bench sets vcm, ibias, alpha_fast, alpha_low, shift, inject_fast and
* inject_low. GP and GN follow the input with the coupling's measured ratio, as
* they do above the coupling corner.

* ---- rails and static levels ------------------------------------------------------
VDD     VDD     0  {vdd}
VDDL    VDDL    0  {vddl}
VENLO   ENLO    0  {vddl}
VENHI   ENHI    0  {vddl}
VPRE    PRE     0  0

* ---- VB from the bias network ---------------------------------------------------------
VINB    INB     0  {vcm}
XBIASF  INB INB GPB GNB PRE VDD 0                  caspian_bias

* ---- follower under a differential sweep ----------------------------------------------
* OFF1 moves both M1 gates, OFF3 both M3 gates and the injection sources both
* follower outputs, each alone, for the mismatch sensitivities.
VSIG    SIG     0  dc 0
VALPHA  ALPHA   0  dc {alpha_fast}
VOFF1   OFF1    0  dc 0
VOFF3   OFF3    0  dc 0
BINPF   INPF    0  v = {vcm} + v(sig)/2 + v(off1)
BINNF   INNF    0  v = {vcm} - v(sig)/2 + v(off1)
BGPF    GPF     0  v = v(gpb) + v(alpha)*v(sig)/2 + v(off3)
BGNF    GNF     0  v = v(gnb) - v(alpha)*v(sig)/2 + v(off3)
VDDF    VDDF    0  {vdd}
XCOREF  INPF INNF GPF GNF IBIASF ENLO ENHI SFPF SFNF VDDF 0 caspian_core
BIBIASF VDD     IBIASF  i = {ibias}*tanh(v(VDD,IBIASF)/0.1)
IINJP   0       SFPF  dc 0
IINJN   0       SFNF  dc 0

.csparam alpha_low   = {alpha_low}
.csparam shift       = {shift}
.csparam inject_fast = {inject_fast}
.csparam inject_low  = {inject_low}

.control
* ---- fast mode ----
dc vsig -0.28 0.28 0.01
write follower_fast.raw v(sfpf) v(sfnf) i(vddf)
alter voff1 dc = $&shift
dc vsig -0.28 0.28 0.01
write follower_fast_m1.raw v(sfpf) v(sfnf)
alter voff1 dc = 0
alter voff3 dc = $&shift
dc vsig -0.28 0.28 0.01
write follower_fast_m3.raw v(sfpf) v(sfnf)
alter voff3 dc = 0
alter iinjp dc = $&inject_fast
alter iinjn dc = $&inject_fast
dc vsig -0.28 0.28 0.01
write follower_fast_injected.raw v(sfpf) v(sfnf)
alter iinjp dc = 0
alter iinjn dc = 0
alter valpha dc = 0
dc vsig -0.28 0.28 0.01
write follower_fast_plain.raw v(sfpf) v(sfnf)

* ---- low-power mode ----
alter venhi dc = 0
alter valpha dc = $&alpha_low
dc vsig -0.28 0.28 0.01
write follower_low.raw v(sfpf) v(sfnf) i(vddf)
alter iinjp dc = $&inject_low
alter iinjn dc = $&inject_low
dc vsig -0.28 0.28 0.01
write follower_low_injected.raw v(sfpf) v(sfnf)
.endc
