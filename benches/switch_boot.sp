* caspian-driver switch_boot: bootstrapped switch Ron, gate drive, pedestal, hold step, power and stress
* ============================================================================
* switch_boot.sp
* Bootstrapped sampling switch at each mode's swing
* ============================================================================

* ---- step limits and stimulus switches ------------------------------------------------
* Step limits from the recorded sweep of the switch sizing note, section 8.7. The
* control block sets ramp, stair and force for each analysis, and cmf and cml from
* the corner.
.param tmax  = 10p
.param tmaxc = 100p
.param cmf   = 0.529
.param cml   = 0.628
.param vpoint = 0
.param ramp  = 0
.param stair = 0
.param force = 0
.param ctrl  = 0

* ---- rails ---------------------------------------------------------------------------
* The cell draws from VDDL alone. The charge it takes from the follower side comes
* from VDD in the product, so the power figure weighs it with VDD, read from BVS.
VDDL     VDDL     0  {vddl}
BVS      VS       0  v={vdd}
RVS      VS       0  1meg

* ---- temperature and step limits, read by the control block ----------------------------
BTS      TS       0  v=temper
RTS      TS       0  1k
BTM      TM       0  v={tmax}
RTM      TM       0  1k
BTMC     TMC      0  v={tmaxc}
RTMC     TMC      0  1k

* ---- clock: 40 MS/s from 25 ns, tracking while high ----------------------------------
* Cycle k tracks from 25k ns to 25k + 12.5 ns. FHIGH holds TRK high from the 17th
* track (425 ns) to the fall at 2437.5 ns, a 2 us stop. FLOW holds it low from
* 2513.5 ns to 3543.5 ns, a 1 us stop, with the next track at 3550 ns.
VCLK     CLK      0  pulse(0 1 25n 50p 50p 12.45n 25n)
VFHIGH   FHIGH    0  pwl(0 0 426n 0 426.05n 1 2437.5n 1 2437.55n 0)
VFLOW    FLOW     0  pwl(0 0 2513.5n 0 2513.55n 1 3543.5n 1 3543.55n 0)
BTRK     TRK_DRV  0  v = {vddl}*min(max(v(CLK), {ramp}*v(FHIGH)), 1 - {ramp}*v(FLOW))
BTRKB    TRKB_DRV 0  v = {vddl} - v(TRK_DRV)
RTRK     TRK_DRV  TRK    {20 + 1e12*ctrl}
RTRKB    TRKB_DRV TRKB   {20 + 1e12*ctrl}

* ---- the product's drivers: caspian_ctrl from a 100 ps clock, switched in by ctrl ------
* With ctrl = 0 the clock waits a second, so its edges set no time steps.
VCLKC    CLKC     0  pulse(0 {vddl} {25n + (1 - ctrl)*1} 100p 100p 12.4n 25n)
Xctrl    CLKC VDDL 0 TRKC TRKBC ENLOC ENHIC PREC VDDL 0 caspian_ctrl
RTRKC    TRKC     TRK    {1e12 - (1e12 - 1m)*ctrl}
RTRKBC   TRKBC    TRKB   {1e12 - (1e12 - 1m)*ctrl}

* ---- follower stand-in: 150 ohm and 0.3 pF a side -----------------------------------
* The Ron analysis drives both sides through 1 ohm instead.
* Each side is the sum of a level (vpoint, the Ron points), a staircase of samples
* (stair) and the ramp analysis's pattern (ramp).
*
* Staircase: 16 samples, the input moving 6 ns before each track. Samples 0 to 6 lie
* on the fast-mode swing, 7 lies below the low-power swing, 8 steps 0.36 V up to its
* top, and 8 to 15 lie on the low-power swing. SFN mirrors SFP about the mode's
* common mode.
VSTP     SP1      0  pwl(0 {cmf-0.15}
+ 44n {cmf-0.15}  45n {cmf+0.15}  69n {cmf+0.15}  70n {cmf-0.10}
+ 94n {cmf-0.10} 95n {cmf+0.10}  119n {cmf+0.10} 120n {cmf-0.05}
+ 144n {cmf-0.05} 145n {cmf+0.05} 169n {cmf+0.05} 170n {cmf}
+ 194n {cmf}      195n {cml-0.21} 219n {cml-0.21} 220n {cml+0.15}
+ 244n {cml+0.15} 245n {cml-0.15} 269n {cml-0.15} 270n {cml+0.10}
+ 294n {cml+0.10} 295n {cml-0.10} 319n {cml-0.10} 320n {cml+0.05}
+ 344n {cml+0.05} 345n {cml-0.05} 369n {cml-0.05} 370n {cml}
+ 394n {cml}      395n {cml+0.15})
VSTN     SN1      0  pwl(0 {cmf+0.15}
+ 44n {cmf+0.15}  45n {cmf-0.15}  69n {cmf-0.15}  70n {cmf+0.10}
+ 94n {cmf+0.10} 95n {cmf-0.10}  119n {cmf-0.10} 120n {cmf+0.05}
+ 144n {cmf+0.05} 145n {cmf-0.05} 169n {cmf-0.05} 170n {cmf}
+ 194n {cmf}      195n {cml+0.21} 219n {cml+0.21} 220n {cml-0.15}
+ 244n {cml-0.15} 245n {cml+0.15} 269n {cml+0.15} 270n {cml-0.10}
+ 294n {cml-0.10} 295n {cml+0.10} 319n {cml+0.10} 320n {cml-0.05}
+ 344n {cml-0.05} 345n {cml+0.05} 369n {cml+0.05} 370n {cml}
+ 394n {cml}      395n {cml-0.15})
*
* Ramp analysis pattern: the fast-mode common mode plus and minus 0.1 V, a full-scale
* step in each direction during the long hold, then back.
VRMP     SP2      0  pwl(0 {cmf+0.1} 2550n {cmf+0.1} 2551n {cmf-0.125} 2600n {cmf-0.125}
+ 2601n {cmf+0.125} 2700n {cmf+0.125} 2701n {cmf-0.125} 2800n {cmf-0.125} 2801n {cmf+0.1})
VRMN     SN2      0  pwl(0 {cmf-0.1} 2550n {cmf-0.1} 2551n {cmf+0.125} 2600n {cmf+0.125}
+ 2601n {cmf-0.125} 2700n {cmf-0.125} 2701n {cmf+0.125} 2800n {cmf+0.125} 2801n {cmf-0.1})
BSP      SP       0  v = {vpoint} + {stair}*v(SP1) + {ramp}*v(SP2)
BSN      SN       0  v = {vpoint} + {stair}*v(SN1) + {ramp}*v(SN2) + {force}*({cml}-{cmf})
VSFP     SP       SPI    0
VSFN     SN       SNI    0
RSP      SPI      SFP    {150 - 149*force}
RSN      SNI      SFN    {150 - 149*force}
XWP      SFP      0  cparasitic c=300f
XWN      SFN      0  cparasitic c=300f

* ---- Ron fixture: the held side forced 10 mV below the source through 1 ohm ----------
* With force = 0 the fixture is 1 Tohm and leaves the held nodes free.
BFP      FP       0  v = v(SP) - 10m
BFN      FN       0  v = v(SN) - 10m
RFP      FP       OUTP   {1 + (1 - force)*1e12}
RFN      FN       OUTN   {1 + (1 - force)*1e12}

XDUT     SFP SFN TRK TRKB OUTP OUTN VDDL 0 caspian_sampler

* The held nodes float while TRK is low at the operating point, and without a start value
* ngspice falls back to its transient operating point.
.ic v(outp)=0.5 v(outn)=0.5

.control
set noaskquit
* mx: larger of two vectors, point by point
define mx(a, b) (a + b + abs(a - b))/2

* ---- loop vectors, made in the const plot so that they survive each analysis ------------
let k      = 0
let x      = 0
let tempc  = 27
let lv     = 0
let cmfast = 0.529
let cmlow  = 0.628
let offsets = 0.05*vector(7) - 0.15
let ronf   = vector(7)
let ronl   = vector(7)
let vgsf   = vector(7)
let vgsl   = vector(7)
let sff    = vector(7)
let sfl    = vector(7)
let pedp   = vector(16)
let pedn   = vector(16)
let stgs   = vector(28)*0
let stgd   = vector(28)*0
let stds   = vector(28)*0
let cgs    = vector(28)*0
let cgd    = vector(28)*0
let cds    = vector(28)*0
let m      = 0
let fwd    = vector(4)*0
let junc   = vector(3)*0
let edge   = vector(3)*0
let tstep  = 10e-12
let tstepc = 100e-12
let tstepa = 40e-12

* ---- corner: the follower's common modes from the operating-point tables --------------
op
let tempc = v(ts)
let tstep = v(tm)
let tstepc = v(tmc)
let tstepa = 4*tstep
let lv = v(vddl)
if lv < 1.14
  if tempc < 27
    let cmfast = 0.466
    let cmlow  = 0.558
  else
    let cmfast = 0.510
    let cmlow  = 0.623
  end
end
if lv > 1.26
  if tempc < 27
    let cmfast = 0.557
    let cmlow  = 0.646
  else
    let cmfast = 0.600
    let cmlow  = 0.709
  end
end
alterparam cmf = $&cmfast
alterparam cml = $&cmlow
echo "cm_fast_v = $&cmfast"
echo "cm_low_v = $&cmlow"

* ============================================================================
* Ron and Vgs: OUTP on the fast-mode swing, OUTN on the low-power swing
* ============================================================================
* Hold 25 ns, track 12.5 ns, hold 12.5 ns, then read 10 ns into the second track, so
* CB has recharged in the shortest hold.
save v(sfp) v(sfn) v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(fp) v(fn)
alterparam force = 1
let k = 0
while k < 7
  let x = cmfast + offsets[k]
  alterparam vpoint = $&x
  reset
  tran 10p 60n 0 $&tstepa
  meas tran a1 find v(sfp)      at=60n
  meas tran a2 find v(outp)     at=60n
  meas tran a3 find v(xdut.gp)  at=60n
  meas tran a4 find v(fp)       at=60n
  meas tran b1 find v(sfn)      at=60n
  meas tran b2 find v(outn)     at=60n
  meas tran b3 find v(xdut.gn)  at=60n
  meas tran b4 find v(fn)       at=60n
  * the fixture's 1 ohm reads the current as its voltage
  let ronf[k] = (a1 - a2)/(a2 - a4)
  let vgsf[k] = a3 - a1
  let sff[k]  = a1
  let ronl[k] = (b1 - b2)/(b2 - b4)
  let vgsl[k] = b3 - b1
  let sfl[k]  = b1
  let k = k + 1
end

let k = 0
while k < 7
  let x = ronf[k]
  echo "ron_fast_{$&k} = $&x"
  let x = ronl[k]
  echo "ron_low_{$&k} = $&x"
  let x = vgsf[k]
  echo "vgs_fast_{$&k} = $&x"
  let x = vgsl[k]
  echo "vgs_low_{$&k} = $&x"
  let k = k + 1
end

* ---- Ron over each mode's swing against Ron at its common mode ---------------------------
let ronmax  = vecmax(mx(ronf, ronl))
let flatf   = vecmax(abs(ronf/ronf[3] - 1))*100
let flatl   = vecmax(abs(ronl/ronl[3] - 1))*100
let ronflat = mx(flatf, flatl)
let vgsmin  = vecmin(-mx(-vgsf, -vgsl))
let vgsmin_ratio = vgsmin/lv
echo "ron_max_ohm = $&ronmax"
echo "ron_flat_fast_pct = $&flatf"
echo "ron_flat_low_pct = $&flatl"
echo "ron_flat_pct = $&ronflat"
echo "vgs_min_v = $&vgsmin"
echo "vgs_min_ratio = $&vgsmin_ratio"

* ---- Cg + Cx from the slope of Vgs against SFP ------------------------------------------
* By charge balance the slope is (Cx + Cg)/(CB + Cx + Cg), so CB/(Cx + Cg) is
* (1 - slope)/slope. The least-squares slope is taken over all 14 points.
let xall = vector(14)
let yall = vector(14)
let k = 0
while k < 7
  let xall[k] = sff[k]
  let yall[k] = vgsf[k]
  let xall[k+7] = sfl[k]
  let yall[k+7] = vgsl[k]
  let k = k + 1
end
let xm = mean(xall)
let ym = mean(yall)
let slope = -mean((xall - xm)*(yall - ym))/mean((xall - xm)*(xall - xm))
let cbratio = (1 - slope)/slope
echo "vgs_slope = $&slope"
echo "cb_ratio_slope = $&cbratio"
* The same charge balance read at each point with every charge that CB gives up put on
* the gate (Cx taken as 0), which also counts the channel charge of MS.
let cbq = vecmin((xall + yall)/(lv - yall))
echo "cb_ratio_charge = $&cbq"

* ============================================================================
* Staircase and long-stop analyses
* ============================================================================
* m = 0: 16 samples at 40 MS/s over both modes' swings (pedestal, turn-on with the
* held side 0.36 V away). m = 1: DC inputs, power over eight periods, a 2 us stop
* with TRK high, a 1 us stop with TRK low holding full-scale steps of the input.
* m = 2: the staircase again with TRK and TRKB from caspian_ctrl, whose edges and
* TRKB's lag the ideal drive leaves out. Its stress is kept apart from the cell's own.
save v(sfp) v(sfn) v(outp) v(outn) v(trk) v(trkb) v(vddl) v(trk_drv) v(trkb_drv) v(vs)
+ v(xdut.trkn) v(xdut.trkd) v(xdut.bot) v(xdut.nora)
+ v(xdut.gp) v(xdut.tp) v(xdut.xp) v(xdut.bp) v(xdut.midp)
+ v(xdut.gn) v(xdut.tn) v(xdut.xn) v(xdut.bn) v(xdut.midn)
+ i(vddl) i(vsfp) i(vsfn)
alterparam force = 0
alterparam vpoint = 0
while m < 3
  if m eq 0
    alterparam stair = 1
    alterparam ramp = 0
    reset
    tran 10p 426n 0 $&tstep
  end
  if m eq 1
    alterparam stair = 0
    alterparam ramp = 1
    reset
    tran 10p 3575n 0 $&tstepc
  end
  if m eq 2
    * cell's own stress kept, driver run counted from zero
    let k = 0
    while k < 28
      let cgs[k] = stgs[k]
      let cgd[k] = stgd[k]
      let cds[k] = stds[k]
      let stgs[k] = 0
      let stgd[k] = 0
      let stds[k] = 0
      let k = k + 1
    end
    alterparam stair = 1
    alterparam ramp = 0
    alterparam ctrl = 1
    reset
    tran 10p 426n 0 $&tstep
  end

  * ---- stress of every sg13_lv device, largest |Vgs|, |Vgd| and |Vds| --------------
  let stgs[0] = mx(stgs[0], vecmax(abs(v(trk)-0)))
  let stgd[0] = mx(stgd[0], vecmax(abs(v(trk)-v(xdut.trkn))))
  let stds[0] = mx(stds[0], vecmax(abs(v(xdut.trkn)-0)))
  let stgs[1] = mx(stgs[1], vecmax(abs(v(trk)-v(vddl))))
  let stgd[1] = mx(stgd[1], vecmax(abs(v(trk)-v(xdut.trkn))))
  let stds[1] = mx(stds[1], vecmax(abs(v(xdut.trkn)-v(vddl))))
  let stgs[2] = mx(stgs[2], vecmax(abs(v(xdut.trkn)-0)))
  let stgd[2] = mx(stgd[2], vecmax(abs(v(xdut.trkn)-v(xdut.trkd))))
  let stds[2] = mx(stds[2], vecmax(abs(v(xdut.trkd)-0)))
  let stgs[3] = mx(stgs[3], vecmax(abs(v(xdut.trkn)-v(vddl))))
  let stgd[3] = mx(stgd[3], vecmax(abs(v(xdut.trkn)-v(xdut.trkd))))
  let stds[3] = mx(stds[3], vecmax(abs(v(xdut.trkd)-v(vddl))))
  let stgs[4] = mx(stgs[4], vecmax(abs(v(trk)-0)))
  let stgd[4] = mx(stgd[4], vecmax(abs(v(trk)-v(xdut.bot))))
  let stds[4] = mx(stds[4], vecmax(abs(v(xdut.bot)-0)))
  let stgs[5] = mx(stgs[5], vecmax(abs(v(xdut.trkd)-0)))
  let stgd[5] = mx(stgd[5], vecmax(abs(v(xdut.trkd)-v(xdut.bot))))
  let stds[5] = mx(stds[5], vecmax(abs(v(xdut.bot)-0)))
  let stgs[6] = mx(stgs[6], vecmax(abs(v(trk)-v(vddl))))
  let stgd[6] = mx(stgd[6], vecmax(abs(v(trk)-v(xdut.nora))))
  let stds[6] = mx(stds[6], vecmax(abs(v(xdut.nora)-v(vddl))))
  let stgs[7] = mx(stgs[7], vecmax(abs(v(xdut.trkd)-v(xdut.nora))))
  let stgd[7] = mx(stgd[7], vecmax(abs(v(xdut.trkd)-v(xdut.bot))))
  let stds[7] = mx(stds[7], vecmax(abs(v(xdut.bot)-v(xdut.nora))))
  let stgs[8] = mx(stgs[8], vecmax(abs(v(xdut.gp)-v(sfp))))
  let stgd[8] = mx(stgd[8], vecmax(abs(v(xdut.gp)-v(outp))))
  let stds[8] = mx(stds[8], vecmax(abs(v(outp)-v(sfp))))
  let stgs[9] = mx(stgs[9], vecmax(abs(v(xdut.gp)-v(vddl))))
  let stgd[9] = mx(stgd[9], vecmax(abs(v(xdut.gp)-v(xdut.tp))))
  let stds[9] = mx(stds[9], vecmax(abs(v(xdut.tp)-v(vddl))))
  let stgs[10] = mx(stgs[10], vecmax(abs(v(xdut.xp)-v(xdut.tp))))
  let stgd[10] = mx(stgd[10], vecmax(abs(v(xdut.xp)-v(xdut.gp))))
  let stds[10] = mx(stds[10], vecmax(abs(v(xdut.gp)-v(xdut.tp))))
  let stgs[11] = mx(stgs[11], vecmax(abs(v(xdut.gp)-v(xdut.tp))))
  let stgd[11] = mx(stgd[11], vecmax(abs(v(xdut.gp)-v(xdut.xp))))
  let stds[11] = mx(stds[11], vecmax(abs(v(xdut.xp)-v(xdut.tp))))
  let stgs[12] = mx(stgs[12], vecmax(abs(v(trk)-v(xdut.bp))))
  let stgd[12] = mx(stgd[12], vecmax(abs(v(trk)-v(xdut.xp))))
  let stds[12] = mx(stds[12], vecmax(abs(v(xdut.xp)-v(xdut.bp))))
  let stgs[13] = mx(stgs[13], vecmax(abs(v(xdut.gp)-v(xdut.bp))))
  let stgd[13] = mx(stgd[13], vecmax(abs(v(xdut.gp)-v(xdut.xp))))
  let stds[13] = mx(stds[13], vecmax(abs(v(xdut.xp)-v(xdut.bp))))
  let stgs[14] = mx(stgs[14], vecmax(abs(v(xdut.gp)-v(sfp))))
  let stgd[14] = mx(stgd[14], vecmax(abs(v(xdut.gp)-v(xdut.bp))))
  let stds[14] = mx(stds[14], vecmax(abs(v(xdut.bp)-v(sfp))))
  let stgs[15] = mx(stgs[15], vecmax(abs(v(xdut.bot)-0)))
  let stgd[15] = mx(stgd[15], vecmax(abs(v(xdut.bot)-v(xdut.bp))))
  let stds[15] = mx(stds[15], vecmax(abs(v(xdut.bp)-0)))
  let stgs[16] = mx(stgs[16], vecmax(abs(v(vddl)-v(xdut.midp))))
  let stgd[16] = mx(stgd[16], vecmax(abs(v(vddl)-v(xdut.gp))))
  let stds[16] = mx(stds[16], vecmax(abs(v(xdut.gp)-v(xdut.midp))))
  let stgs[17] = mx(stgs[17], vecmax(abs(v(trkb)-0)))
  let stgd[17] = mx(stgd[17], vecmax(abs(v(trkb)-v(xdut.midp))))
  let stds[17] = mx(stds[17], vecmax(abs(v(xdut.midp)-0)))
  let stgs[18] = mx(stgs[18], vecmax(abs(v(xdut.gn)-v(sfn))))
  let stgd[18] = mx(stgd[18], vecmax(abs(v(xdut.gn)-v(outn))))
  let stds[18] = mx(stds[18], vecmax(abs(v(outn)-v(sfn))))
  let stgs[19] = mx(stgs[19], vecmax(abs(v(xdut.gn)-v(vddl))))
  let stgd[19] = mx(stgd[19], vecmax(abs(v(xdut.gn)-v(xdut.tn))))
  let stds[19] = mx(stds[19], vecmax(abs(v(xdut.tn)-v(vddl))))
  let stgs[20] = mx(stgs[20], vecmax(abs(v(xdut.xn)-v(xdut.tn))))
  let stgd[20] = mx(stgd[20], vecmax(abs(v(xdut.xn)-v(xdut.gn))))
  let stds[20] = mx(stds[20], vecmax(abs(v(xdut.gn)-v(xdut.tn))))
  let stgs[21] = mx(stgs[21], vecmax(abs(v(xdut.gn)-v(xdut.tn))))
  let stgd[21] = mx(stgd[21], vecmax(abs(v(xdut.gn)-v(xdut.xn))))
  let stds[21] = mx(stds[21], vecmax(abs(v(xdut.xn)-v(xdut.tn))))
  let stgs[22] = mx(stgs[22], vecmax(abs(v(trk)-v(xdut.bn))))
  let stgd[22] = mx(stgd[22], vecmax(abs(v(trk)-v(xdut.xn))))
  let stds[22] = mx(stds[22], vecmax(abs(v(xdut.xn)-v(xdut.bn))))
  let stgs[23] = mx(stgs[23], vecmax(abs(v(xdut.gn)-v(xdut.bn))))
  let stgd[23] = mx(stgd[23], vecmax(abs(v(xdut.gn)-v(xdut.xn))))
  let stds[23] = mx(stds[23], vecmax(abs(v(xdut.xn)-v(xdut.bn))))
  let stgs[24] = mx(stgs[24], vecmax(abs(v(xdut.gn)-v(sfn))))
  let stgd[24] = mx(stgd[24], vecmax(abs(v(xdut.gn)-v(xdut.bn))))
  let stds[24] = mx(stds[24], vecmax(abs(v(xdut.bn)-v(sfn))))
  let stgs[25] = mx(stgs[25], vecmax(abs(v(xdut.bot)-0)))
  let stgd[25] = mx(stgd[25], vecmax(abs(v(xdut.bot)-v(xdut.bn))))
  let stds[25] = mx(stds[25], vecmax(abs(v(xdut.bn)-0)))
  let stgs[26] = mx(stgs[26], vecmax(abs(v(vddl)-v(xdut.midn))))
  let stgd[26] = mx(stgd[26], vecmax(abs(v(vddl)-v(xdut.gn))))
  let stds[26] = mx(stds[26], vecmax(abs(v(xdut.gn)-v(xdut.midn))))
  let stgs[27] = mx(stgs[27], vecmax(abs(v(trkb)-0)))
  let stgd[27] = mx(stgd[27], vecmax(abs(v(trkb)-v(xdut.midn))))
  let stds[27] = mx(stds[27], vecmax(abs(v(xdut.midn)-0)))

  * ---- top-plate wells: forward bias of each p+ diffusion and of the well ---------
  let fwd[0] = mx(fwd[0], vecmax(mx(v(vddl) - v(xdut.tp), v(vddl) - v(xdut.tn))))
  let fwd[1] = mx(fwd[1], vecmax(mx(v(xdut.gp) - v(xdut.tp), v(xdut.gn) - v(xdut.tn))))
  let fwd[2] = mx(fwd[2], vecmax(mx(v(xdut.xp) - v(xdut.tp), v(xdut.xn) - v(xdut.tn))))
  let fwd[3] = mx(fwd[3], vecmax(mx(-v(xdut.tp), -v(xdut.tn))))

  * ---- boosted nodes: reverse bias of their junctions to the substrate -------------
  let junc[0] = mx(junc[0], vecmax(mx(v(xdut.gp), v(xdut.gn))))
  let junc[1] = mx(junc[1], vecmax(mx(v(xdut.tp), v(xdut.tn))))
  let junc[2] = mx(junc[2], vecmax(mx(v(xdut.xp), v(xdut.xn))))

  * ---- edge order ----------------------------------------------------------------------
  * edge 0: largest Vgs of the input-side NMOS while BOT is above VDDL/2
  * edge 1: lowest BP or BN while its gate is above VDDL/2 (kept as a negative)
  * edge 2: lowest BP or BN at any time (kept as a negative)
  let bothigh = v(xdut.bot) gt lv/2
  let vgs4p = v(xdut.gp) + mx(-v(xdut.bp), -v(sfp))
  let vgs4n = v(xdut.gn) + mx(-v(xdut.bn), -v(sfn))
  let edge[0] = mx(edge[0], vecmax(mx(vgs4p, vgs4n)*bothigh))
  let gphigh = v(xdut.gp) gt lv/2
  let gnhigh = v(xdut.gn) gt lv/2
  let edge[1] = mx(edge[1], vecmax(mx(-v(xdut.bp)*gphigh, -v(xdut.bn)*gnhigh)))
  let edge[2] = mx(edge[2], vecmax(mx(-v(xdut.bp), -v(xdut.bn))))

  if m eq 2
    * ---- drivers: overshoot of TRK and TRKB and Vgs 10 ns into each track ----------
    let trkover = (vecmax(mx(v(trk), v(trkb))) - lv)*1000
    let trkunder = vecmax(mx(-v(trk), -v(trkb)))*1000
    let vgc = vector(16)
    let vgsp = v(xdut.gp) - v(sfp)
    let vgsn = v(xdut.gn) - v(sfn)
    let k = 0
    while k < 16
      let x = 25e-9*(k + 1) + 10e-9
      meas tran vcp find vgsp at=$&x
      meas tran vcn find vgsn at=$&x
      let vgc[k] = mx(-vcp, -vcn)
      let k = k + 1
    end
    let vgsctrl = -vecmax(vgc)/lv
    echo "ctrl_trk_overshoot_mv = $&trkover"
    echo "ctrl_trk_undershoot_mv = $&trkunder"
    echo "ctrl_vgs_min_ratio = $&vgsctrl"
  end
  if m eq 0
    * ---- pedestal of each sample: 50 ps before TRK falls to 1.5 ns after ---------
    let k = 0
    while k < 16
      let x = 37.5e-9 + 25e-9*k - 50e-12
      meas tran pa find v(outp) at=$&x
      meas tran na find v(outn) at=$&x
      let x = 37.5e-9 + 25e-9*k + 1.5e-9
      meas tran pb find v(outp) at=$&x
      meas tran nb find v(outn) at=$&x
      let pedp[k] = (pb - pa)*1000
      let pedn[k] = (nb - na)*1000
      let k = k + 1
    end
  end
  if m eq 1
    * ---- power over periods 9 to 16 -------------------------------------------------
    let vsf = v(vs)[0]
    let itrk  = (v(trk_drv) - v(trk))/20
    let itrkb = (v(trkb_drv) - v(trkb))/20
    let qtrk  = integ((itrk + abs(itrk))/2 + (itrkb + abs(itrkb))/2)
    let qsf   = integ(i(vsfp) + i(vsfn))
    let qvddl = integ(-i(vddl))
    meas tran qd1 find qtrk  at=225n
    meas tran qd2 find qtrk  at=425n
    meas tran qs1 find qsf   at=225n
    meas tran qs2 find qsf   at=425n
    meas tran ql1 find qvddl at=225n
    meas tran ql2 find qvddl at=425n
    let pvddl  = lv*(ql2 - ql1)/200e-9*1000
    let psf    = vsf*(qs2 - qs1)/200e-9*1000
    let pdrive = lv*(qd2 - qd1)/200e-9*1000
    let power  = pvddl + psf + pdrive
    echo "power_vddl_mw = $&pvddl"
    echo "power_follower_mw = $&psf"
    echo "power_drive_mw = $&pdrive"
    echo "switch_power_mw = $&power"

    * ---- gate droop while TRK stays high ---------------------------------------------
    meas tran dgp1 find v(xdut.gp) at=525n
    meas tran dsp1 find v(sfp)     at=525n
    meas tran dgp2 find v(xdut.gp) at=2425n
    meas tran dsp2 find v(sfp)     at=2425n
    meas tran dgn1 find v(xdut.gn) at=525n
    meas tran dsn1 find v(sfn)     at=525n
    meas tran dgn2 find v(xdut.gn) at=2425n
    meas tran dsn2 find v(sfn)     at=2425n
    let droopp = ((dgp1 - dsp1) - (dgp2 - dsp2))/1.9*1000
    let droopn = ((dgn1 - dsn1) - (dgn2 - dsn2))/1.9*1000
    let droop  = mx(droopp, droopn)
    echo "droop_mv_per_us = $&droop"

    * ---- held samples before and after the stop with TRK high -----------------------
    * Each is read 11.5 ns after its fall. The reference is the last sample before the
    * stop, S0 ends the stop, S1 to S3 follow at 40 MS/s.
    let held = v(outp) - v(outn)
    meas tran href find held at=424n
    meas tran hs0  find held at=2449n
    meas tran hs1  find held at=2474n
    meas tran hs2  find held at=2499n
    meas tran hs3  find held at=2524n
    let herr = vector(4)*0
    let herr[0] = abs(hs0 - href)*1000
    let herr[1] = abs(hs1 - href)*1000
    let herr[2] = abs(hs2 - href)*1000
    let herr[3] = abs(hs3 - href)*1000
    let first = 4
    let k = 3
    while k >= 0
      if herr[k] <= 0.24
        let first = k
      end
      let k = k - 1
    end
    let x = herr[0]
    echo "stop_high_s0_error_mv = $&x"
    let x = herr[1]
    echo "stop_high_s1_error_mv = $&x"
    echo "stop_high_first_right = $&first"

    * ---- stop with TRK low: gate at VSS, hold step, first sample after --------------
    meas tran gplow max v(xdut.gp) from=2530n to=3540n
    meas tran gnlow max v(xdut.gn) from=2530n to=3540n
    let gatelow = mx(gplow, gnlow)*1000
    echo "gate_stopped_low_mv = $&gatelow"
    * The change is read as a vector difference from the held value at the last step
    * before each input step, so a meas result's 7 digits never meet the 0.2 V level.
    let nu = mean(time le 2599e-9)*length(time) - 1
    let nd = mean(time le 2699e-9)*length(time) - 1
    let dhu = held - held[nu]
    let dhd = held - held[nd]
    meas tran hu2 find dhu at=2621n
    meas tran hd2 find dhd at=2721n
    let holdstep = mx(abs(hu2), abs(hd2))*1000
    echo "hold_change_mv = $&holdstep"
    meas tran hlow find held at=3574n
    let x = abs(hlow - href)*1000
    echo "stop_low_s0_error_mv = $&x"
  end
  let m = m + 1
end

* ---- pedestal: common part and the signal-dependent part of the differential -----------
* Samples 0 to 6 lie on the fast-mode swing at the offsets below, and 8 to 14 on the
* low-power swing at the same offsets with their signs turned. Sample 7 lies below
* the swing and 15 repeats 8.
let xoff = vector(7)*0
let xoff[0] = -0.15
let xoff[1] = 0.15
let xoff[2] = -0.10
let xoff[3] = 0.10
let xoff[4] = -0.05
let xoff[5] = 0.05
let pedcm = (pedp + pedn)/2
let peddf = pedp - pedn
let k = 0
while k < 16
  let x = pedcm[k]
  echo "pedestal_common_{$&k}_mv = $&x"
  let x = peddf[k]
  echo "pedestal_diff_{$&k}_mv = $&x"
  let k = k + 1
end
let dfast = vector(7)
let dlow  = vector(7)
let k = 0
while k < 7
  let dfast[k] = peddf[k]
  let dlow[k]  = peddf[k+8]
  let k = k + 1
end
let pcm = vecmax(abs(pedcm))
let spanf = vecmax(dfast) - vecmin(dfast)
let spanl = vecmax(dlow) - vecmin(dlow)
let xm = mean(xoff)
let bf = mean((xoff - xm)*(dfast - mean(dfast)))/mean((xoff - xm)*(xoff - xm))
let bl = -mean((xoff - xm)*(dlow - mean(dlow)))/mean((xoff - xm)*(xoff - xm))
let rf = dfast - bf*xoff
let rl = dlow + bl*xoff
let residf = vecmax(rf) - vecmin(rf)
let residl = vecmax(rl) - vecmin(rl)
echo "pedestal_common_max_mv = $&pcm"
echo "pedestal_diff_span_fast_mv = $&spanf"
echo "pedestal_diff_span_low_mv = $&spanl"
echo "pedestal_diff_slope_fast_mv_per_v = $&bf"
echo "pedestal_diff_slope_low_mv_per_v = $&bl"
echo "pedestal_diff_less_line_fast_mv = $&residf"
echo "pedestal_diff_less_line_low_mv = $&residl"

* ---- stress report ------------------------------------------------------------------------
let k = 0
foreach dev xid1n xid1p xid2n xid2p xnrn1 xnrn2 xnrp1 xnrp2 xmsp xmtp xmpp xm6p xm5ap xm5bp xm4p xmbp xm8p xm7p xmsn xmtn xmpn xm6n xm5an xm5bn xm4n xmbn xm8n xm7n
  let x = cgs[k]
  echo "vgs_{$dev}_v = $&x"
  let x = cgd[k]
  echo "vgd_{$dev}_v = $&x"
  let x = cds[k]
  echo "vds_{$dev}_v = $&x"
  let k = k + 1
end
let lvctrl = vecmax(mx(mx(stgs, stgd), stds))
let k = 0
foreach dev xid1n xid1p xid2n xid2p xnrn1 xnrn2 xnrp1 xnrp2 xmsp xmtp xmpp xm6p xm5ap xm5bp xm4p xmbp xm8p xm7p xmsn xmtn xmpn xm6n xm5an xm5bn xm4n xmbn xm8n xm7n
  let x = mx(mx(stgs[k], stgd[k]), stds[k])
  echo "ctrl_{$dev}_v = $&x"
  let k = k + 1
end
echo "lv_stress_ctrl_v = $&lvctrl"
let lvstress = vecmax(mx(mx(cgs, cgd), cds))
echo "lv_stress_v = $&lvstress"

* Each p+ diffusion in the top-plate well, and the well itself to the substrate.
let x = fwd[0]
echo "well_fwd_vddl_v = $&x"
let x = fwd[1]
echo "well_fwd_gate_v = $&x"
let x = fwd[2]
echo "well_fwd_xp_v = $&x"
let x = fwd[3]
echo "well_fwd_substrate_v = $&x"

* Gate to bulk of MS, the input-side NMOS and XM5B, whose channels are inverted while
* tracking, is the gate voltage itself. It exceeds VDDL by the follower voltage by
* design, as do the junctions of the gate, the top plate and XP to the substrate.
let x = junc[0]
echo "gate_bulk_ms_v = $&x"
echo "junction_gate_v = $&x"
let x = junc[1]
echo "junction_top_plate_v = $&x"
let x = junc[2]
echo "junction_xp_v = $&x"

let x = edge[0]
echo "input_nmos_vgs_bot_high_v = $&x"
let x = -edge[1]
echo "bp_low_gate_high_v = $&x"
let x = -edge[2]
echo "bp_low_v = $&x"
.endc

.end
