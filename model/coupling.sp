* ============================================================================
* coupling.sp
* Coupling, follower noise and node capacitances of the model
* ============================================================================
* The bench sets vcm, ibias and rsource. Three separate fixtures share the
* rails, so one .ac run serves them all.

* ---- rails and static levels ------------------------------------------------------
VDD     VDD     0  {vdd}
VDDL    VDDL    0  {vddl}
VENLO   ENLO    0  {vddl}
VENHI   ENHI    0  {vddl}
VPRE    PRE     0  0
VHOLD   HOLD    0  0
VHOLDB  HOLDB   0  {vddl}

* ---- coupling, input admittance and follower noise ---------------------------------
* noiseless source resistors, so the noise is that of the core and the bias network
VINPA   SRCPA   0  dc {vcm} ac 0.5
VINNA   SRCNA   0  dc {vcm} ac 0.5 180
RSRCPA  SRCPA   INPA  {rsource} noisy=0
RSRCNA  SRCNA   INNA  {rsource} noisy=0
XBIASA  INPA INNA GPA GNA PRE VDD 0                caspian_bias
XCOREA  INPA INNA GPA GNA IBIASA ENLO ENHI SFPA SFNA VDD 0 caspian_core
BIBIASA VDD     IBIASA  i = {ibias}*tanh(v(VDD,IBIASA)/0.1)

* ---- sampler load, tracking and holding -------------------------------------------
* SFPD drives a tracking sampler, and OUTPC a holding one. Both sit at the
* follower's level, which the control block sets once the operating point is known.
VTRK    TRK     0  {vddl}
VTRKB   TRKB    0  0
VSFPD   SFPD    0  dc 0.5 ac 1
VSFND   SFND    0  dc 0.5
XSAMPD  SFPD SFND TRK TRKB OUTPD OUTND VDDL 0      caspian_sampler

VSFPC   SFPC    0  dc 0.5
VOUTPC  OUTPC   0  dc 0.5 ac 1
VOUTNC  OUTNC   0  dc 0.5
XSAMPC  SFPC SFPC HOLD HOLDB OUTPC OUTNC VDDL 0    caspian_sampler

.control
foreach mode fast low
  op
  let level = v(sfpa)
  alter vsfpd  dc = $&level
  alter vsfnd  dc = $&level
  alter vsfpc  dc = $&level
  alter voutpc dc = $&level
  alter voutnc dc = $&level
  op
  write coupling_op_{$mode}.raw v(sfpa) v(sfna) v(gpa) v(gna)

  ac dec 20 10 10g
  write coupling_ac_{$mode}.raw v(inpa) v(inna) v(gpa) v(gna) v(sfpa) v(sfna) i(vinpa) i(vsfpd) i(voutpc)

  noise v(sfpa,sfna) vinpa dec 20 1k 10g
  * the noise analysis leaves its integrated plot current, after the spectra
  setplot previous
  write coupling_noise_{$mode}.raw onoise_spectrum

  * the low-power mode comes next
  alter venhi dc = 0
end
.endc
