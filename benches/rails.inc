* ============================================================================
* rails.inc
* Supplies, bias current and static pins
* ============================================================================

* ---- rails ---------------------------------------------------------------------
VDD     VDD        0  {vdd}
VDDL    VDDL       0  {vddl}

* ---- bias current, from a source tied to VDD -----------------------------------
* Its current falls to zero as IBIAS reaches VDD, as a real source's does, so IBIAS
* can never rise above VDD when the reference is off.
BIBIAS  VDD    IBIAS  i = 25u*tanh(v(VDD,IBIAS)/0.1)

* ---- static pins through their routes --------------------------------------------
.include benches/pins.inc

VSPEED  SPEED_DRV  0  {speed*vddl}
XSPEED  SPEED_DRV  SPEED  0  sar_route
VPD     PD_DRV     0  0
XPD     PD_DRV     PD     0  sar_route
