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

* ---- static pins, driven through 1 kohm -----------------------------------------
VSPEED  SPEED_DRV  0  {speed*vddl}
RSPEED  SPEED_DRV  SPEED  1k
VPD     PD_DRV     0  0
RPD     PD_DRV     PD     1k
