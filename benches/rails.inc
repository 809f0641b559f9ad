* ============================================================================
* rails.inc
* Supplies, bias current and static pins
* ============================================================================

* ---- rails ---------------------------------------------------------------------
VDD     VDD        0  {vdd}
VDDL    VDDL       0  {vddl}

* ---- bias current, from a source tied to VDD -----------------------------------
IBIAS   VDD    IBIAS  25u
* the source's compliance: with the reference off in power-down it saturates at VDD
DIBIAS  IBIAS  VDD    compliance
.model compliance d(is=1e-15 n=1)

* ---- static pins, driven through 1 kohm -----------------------------------------
VSPEED  SPEED_DRV  0  {speed*vddl}
RSPEED  SPEED_DRV  SPEED  1k
VPD     PD_DRV     0  0
RPD     PD_DRV     PD     1k

* ---- READY has no driver yet, so a leakage path keeps it defined ---------------
RREADY  READY      0  10meg
