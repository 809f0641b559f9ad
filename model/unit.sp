* ============================================================================
* unit.sp
* Mirror unit's gm/I beside its reference branch
* ============================================================================
* The bench sets ibias and vunit and adds the copies of the reference branch
* and of one leg unit that switch.sp describes. The boot variant runs this
* alone, because beside many bootstrapped samplers the operating point at
* ff_hot needed source stepping.

VDD     VDD     0  {vdd}
VDDL    VDDL    0  {vddl}
BRIBIAS VDD     RIBIAS  i = {ibias}*tanh(v(VDD,RIBIAS)/0.1)
VSHIFT  UGATE   RBOTTOM dc 0
VUNIT   UDRAIN  0  dc {vunit}

.control
dc vshift -5m 5m 1m
write switch_unit.raw i(vunit)
.endc
