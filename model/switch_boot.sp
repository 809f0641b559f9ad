* ============================================================================
* switch_boot.sp
* Bootstrapped switch Ron and load after a hold phase
* ============================================================================
* The bench sets thold, tstop and tstep, and adds the samplers: two per swept
* level with each load side forced 1 mV below it (one nominal, one with more
* drive on its switches), one sampler whose SFP steps at the follower's level,
* and the .save line.

* ---- rail and clocks: hold from the operating point, then track -------------------------
* The bootstrap capacitors charge only in hold, so the run starts there.
VDDL    VDDL      0  {vddl}
VTRK    TRK_DRV   0  pwl(0 0 {thold} 0 {thold+50p} {vddl})
RTRK    TRK_DRV   TRK   20
VTRKB   TRKB_DRV  0  pwl(0 {vddl} {thold} {vddl} {thold+50p} 0)
RTRKB   TRKB_DRV  TRKB  20

.csparam tstep = {tstep}
.csparam tstop = {tstop}

.control
tran $&tstep $&tstop 0 $&tstep
write switch_ron.raw
.endc
