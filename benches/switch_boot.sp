* caspian-driver switch_boot: bootstrapped switch Ron, gate drive and pedestal against voltage
* ============================================================================
* switch_boot.sp
* Bootstrapped sampling switch sweeps after a hold phase
* ============================================================================

.include benches/pins.inc

.param vin = 0.5

* ---- rail -----------------------------------------------------------------------------
VDDL     VDDL     0  {vddl}

* ---- timing: hold 0 to 30 ns, track 30 to 60 ns, hold again ---------------------------
* No operating point holds the bootstrap charge, so every sweep point starts in hold.
.param thold1 = 30n
.param thold2 = 60n
.param tedge  = 50p

VTRK     TRK_DRV   0  pwl(0 0 {thold1} 0 {thold1+tedge} {vddl} {thold2} {vddl} {thold2+tedge} 0)
RTRK     TRK_DRV   TRK    20
VTRKB    TRKB_DRV  0  pwl(0 {vddl} {thold1} {vddl} {thold1+tedge} 0 {thold2} 0 {thold2+tedge} {vddl})
RTRKB    TRKB_DRV  TRKB   20

* ---- follower stand-in: 150 ohm and 0.3 pF a side --------------------------------------
VSRC     SRC      0  {vin}
RSP      SRC      SFP   150
RSN      SRC      SFN   150
XWP      SFP      0  cparasitic c=300f
XWN      SFN      0  cparasitic c=300f

* ---- Ron: 100 uA drawn through the OUTP switch ------------------------------------------
IRON     OUTP     0  100u

XDUT     SFP SFN TRK TRKB OUTP OUTN VDDL 0 caspian_sampler

.control
set noaskquit
save v(sfp) v(sfn) v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.tp) v(xdut.bp)

let j       = 0
let volt    = 0
let ron     = 0
let vgs     = 0
let ped     = 0
let ronmax  = 0
let ronmin  = 1e9
let vgsmin  = 10
let pedmax  = 0
let gatemax = 0

foreach vcode v025 v030 v035 v040 v045 v050 v055 v060 v065 v070 v075 v080 v085 v090
  let volt = 0.25 + 0.05*j
  alterparam vin = $&volt
  reset
  tran 10p 64n
  meas tran sfpon  find v(sfp)      at=58n
  meas tran outpon find v(outp)     at=58n
  meas tran gpon   find v(xdut.gp)  at=58n
  meas tran sfnon  find v(sfn)      at=58n
  meas tran gnon   find v(xdut.gn)  at=58n
  meas tran onbefore find v(outn)   at=59.5n
  meas tran onafter  find v(outn)   at=63n
  meas tran gpeak  max v(xdut.gn)   from=30n to=64n
  let ron = (sfpon - outpon)/100u
  let vgs = gnon - sfnon
  let ped = (onafter - onbefore)*1000
  echo "ron_{$vcode} = $&ron"
  echo "vgs_{$vcode} = $&vgs"
  echo "pedestal_{$vcode} = $&ped"
  if ron > ronmax
    let ronmax = ron
  end
  if ron < ronmin
    let ronmin = ron
  end
  if vgs < vgsmin
    let vgsmin = vgs
  end
  if abs(ped) > pedmax
    let pedmax = abs(ped)
  end
  if gpeak > gatemax
    let gatemax = gpeak
  end
  let j = j + 1
end
echo "ron_max_ohm = $&ronmax"
echo "ron_min_ohm = $&ronmin"
echo "vgs_min_v = $&vgsmin"
echo "pedestal_max_mv = $&pedmax"
echo "gate_max_v = $&gatemax"
.endc

.end
