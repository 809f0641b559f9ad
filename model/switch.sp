* ============================================================================
* switch.sp
* Ron sweeps of the sampler and the mirror unit's gm/I
* ============================================================================
* The bench sets dgate, ibias and vunit. It also adds copies of the mirror's
* reference branch (nets RIBIAS, RBOTTOM) and of one leg unit made from the same
* three devices, whose bottom gate sits VSHIFT above RBOTTOM and whose drain is
* held at vunit through VUNIT.

* ---- rails and gate levels ------------------------------------------------------------
VDDL    VDDL    0  {vddl}
VTRK    TRK     0  {vddl}
VTRKB   TRKB    0  0
VTRKN   TRKN    0  {vddl+dgate}
VTRKBP  TRKBP   0  {-dgate}

* ---- Ron: far side forced 1 mV below the near side -------------------------------------
* XSW2 has dgate more NMOS drive and XSW3 dgate more PMOS drive, which stand
* for thresholds lower by dgate.
VRON    RA      0  dc 0.5
EFAR    RBX     0  RA 0 1
VDROPP1 RBX     RBP1  dc 1m
VDROPN1 RBX     RBN1  dc 1m
VDROPP2 RBX     RBP2  dc 1m
VDROPN2 RBX     RBN2  dc 1m
VDROPP3 RBX     RBP3  dc 1m
VDROPN3 RBX     RBN3  dc 1m
XSW1    RA RA TRK  TRKB  RBP1 RBN1 VDDL 0   caspian_sampler
XSW2    RA RA TRKN TRKB  RBP2 RBN2 VDDL 0   caspian_sampler
XSW3    RA RA TRK  TRKBP RBP3 RBN3 VDDL 0   caspian_sampler

* ---- mirror unit beside its reference -----------------------------------------------------
* The unit's bottom device sees the reference's gate and nearly its Vds, so
* its gm/I is that of the legs.
VDD     VDD     0  {vdd}
BRIBIAS VDD     RIBIAS  i = {ibias}*tanh(v(VDD,RIBIAS)/0.1)
VSHIFT  UGATE   RBOTTOM dc 0
VUNIT   UDRAIN  0  dc {vunit}

.control
dc vron 0.1 1.0 0.01
write switch_ron.raw i(vdropp1) i(vdropn1) i(vdropp2) i(vdropn2) i(vdropp3) i(vdropn3)
dc vshift -5m 5m 1m
write switch_unit.raw i(vunit)
.endc
