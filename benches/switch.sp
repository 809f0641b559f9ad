* caspian-driver switch: Ron and held pedestal against follower-side voltage
* ============================================================================
* switch.sp
* Sampling switch Ron and pedestal sweeps
* ============================================================================

* ---- candidate gate, equal L for both devices -------------------------------------
* Widths and fingers per L are set in the control block. Dummies are 0.6 of the
* switch width, as in caspian_sampler.
.param lgate=0.3u wn=18u ngn=4 wp=48u ngp=10 vin=0.5

.subckt candidate_gate in out trk trkb vss
.param wnd='wn*0.6' wpd='wp*0.6' ngnd='ngn/2' ngpd='ngp/2'
+ adn='wn*0.19u'   asn='(wn/ngn)*(0.68u+(ngn-2)/2*0.38u)'
+ pdn='(wn/ngn+0.38u)*ngn'   psn='2*((wn/ngn)*(2+(ngn-2)/2)+0.68u+(ngn-2)/2*0.38u)'
+ adp='wp*0.19u'   asp='(wp/ngp)*(0.68u+(ngp-2)/2*0.38u)'
+ pdp='(wp/ngp+0.38u)*ngp'   psp='2*((wp/ngp)*(2+(ngp-2)/2)+0.68u+(ngp-2)/2*0.38u)'
+ adnd='wnd*0.19u' asnd='(wnd/ngnd)*(0.68u+(ngnd-2)/2*0.38u)'
+ pdnd='(wnd/ngnd+0.38u)*ngnd' psnd='2*((wnd/ngnd)*(2+(ngnd-2)/2)+0.68u+(ngnd-2)/2*0.38u)'
+ adpd='wpd*0.19u' aspd='(wpd/ngpd)*(0.68u+(ngpd-2)/2*0.38u)'
+ pdpd='(wpd/ngpd+0.38u)*ngpd' pspd='2*((wpd/ngpd)*(2+(ngpd-2)/2)+0.68u+(ngpd-2)/2*0.38u)'
XMN   out trk  in  vss sg13_lv_nmos w={wn}  l={lgate} ng={ngn}  ad={adn}  as={asn}  pd={pdn}  ps={psn}
XMP   out trkb in  in  sg13_lv_pmos w={wp}  l={lgate} ng={ngp}  ad={adp}  as={asp}  pd={pdp}  ps={psp}
XMND  out trkb out vss sg13_lv_nmos w={wnd} l={lgate} ng={ngnd} ad={adnd} as={asnd} pd={pdnd} ps={psnd}
XMPD  out trk  out out sg13_lv_pmos w={wpd} l={lgate} ng={ngpd} ad={adpd} as={aspd} pd={pdpd} ps={pspd}
.ends candidate_gate

* ---- rail and static gate levels ---------------------------------------------------
VDDL     VDDL     0  {vddl}
VON      TRKON    0  {vddl}
VONB     TRKBON   0  0

* ---- Ron fixtures ---------------------------------------------------------------------
* The far side is forced 1 mV below the near side and the current is read.
VRON     RA       0  dc 0.5
EFAR     RBX      0  RA 0 1
VDROPC   RBX      RBC  dc 1m
VDROPP   RBX      RBP  dc 1m
VDROPN   RBX      RBN  dc 1m
XRONC    RA RBC TRKON TRKBON 0 candidate_gate
XRON     RA RA TRKON TRKBON RBP RBN VDDL 0 caspian_sampler

* ---- pedestal fixtures ----------------------------------------------------------------
* 150 ohm with 0.3 pF stands in for the follower output node. The held value is
* read at 0.95 ns and again at 2.5 ns.
VPED     PS       0  {vin}
RSC      PS       PC   150
RSP      PS       SP   150
RSN      PS       SN   150
XWC      PC       0  cparasitic c=300f
XWP      SP       0  cparasitic c=300f
XWN      SN       0  cparasitic c=300f
XPEDC    PC OC TRKC TRKBC 0 candidate_gate
XCC      OC       0  cap_cmim w=25.8u l=25.8u
XPED     SP SN TRK TRKB OP ON VDDL 0 caspian_sampler

* ---- gate edges, 50 ps through 20 ohm, opening at 1 ns --------------------------------
VTRKC    TRKC_DRV  0  pwl(0 {vddl} 1n {vddl} 1.05n 0)
RTRKC    TRKC_DRV  TRKC   20
VTRKBC   TRKBC_DRV 0  pwl(0 0 1n 0 1.05n {vddl})
RTRKBC   TRKBC_DRV TRKBC  20
VTRK     TRK_DRV   0  pwl(0 {vddl} 1n {vddl} 1.05n 0)
RTRK     TRK_DRV   TRK    20
VTRKB    TRKB_DRV  0  pwl(0 0 1n 0 1.05n {vddl})
RTRKB    TRKB_DRV  TRKB   20

.control
set noaskquit
save v(op) v(on) v(oc) i(VDROPP) i(VDROPN) i(VDROPC)

* ---- candidates: L, widths and fingers ----------------------------------------------
* Each L is sized for about 360 ohm at its worst corner, so the pedestals compare
* at equal Ron.
compose lgates values 0.13u 0.2u 0.3u 0.5u 0.75u 1u
compose wns    values 60u   24u  18u  18u  24u   30u
compose ngns   values 12    4    4    4    4     6
compose wps    values 84u   50u  48u  56u  72u   88u
compose ngps   values 16    10   10   12   14    18

* ---- loop vectors ------------------------------------------------------------------
* Vectors made before the first analysis live in the const plot and so survive
* every reset and new analysis below.
let j       = 0
let k       = 0
let r       = 0
let volt    = 0
let value   = 0
let ped     = 0
let pedp    = 0
let pedn    = 0
let ronmax  = 0
let pedmax  = 0
let pedhigh = 0
let pedlow  = 0
let pedspan = 0
let ronp    = 0
let ronn    = 0
let ronc    = 0

* ---- chosen size: Ron of caspian_sampler ------------------------------------------------
dc VRON 0.2 0.9 0.05
let ronp = 1m/abs(i(VDROPP))
let ronn = 1m/abs(i(VDROPN))
let ronmax = 0
let j = 0
foreach vcode v020 v025 v030 v035 v040 v045 v050 v055 v060 v065 v070 v075 v080 v085 v090
  let r = ronp[j]
  if ronn[j] > r
    let r = ronn[j]
  end
  echo "ron_cell_{$vcode} = $&r"
  if j > 0 and r > ronmax
    let ronmax = r
  end
  let j = j + 1
end
echo "ron_max_ohm = $&ronmax"

* ---- chosen size: held pedestal of caspian_sampler ----------------------------------------
let pedmax = 0
let pedhigh = -1e9
let pedlow = 1e9
let j = 0
foreach vcode v020 v025 v030 v035 v040 v045 v050 v055 v060 v065 v070 v075 v080 v085 v090
  let volt = 0.2 + 0.05*j
  alterparam vin = $&volt
  reset
  tran 10p 2.5n
  meas tran opbefore find v(op) at=0.95n
  meas tran opafter  find v(op) at=2.5n
  meas tran onbefore find v(on) at=0.95n
  meas tran onafter  find v(on) at=2.5n
  let pedp = (opafter - opbefore)*1000
  let pedn = (onafter - onbefore)*1000
  echo "pedestal_cell_{$vcode} = $&pedp"
  if j > 0
    if abs(pedp) > pedmax
      let pedmax = abs(pedp)
    end
    if abs(pedn) > pedmax
      let pedmax = abs(pedn)
    end
    if pedp > pedhigh
      let pedhigh = pedp
    end
    if pedn > pedhigh
      let pedhigh = pedn
    end
    if pedp < pedlow
      let pedlow = pedp
    end
    if pedn < pedlow
      let pedlow = pedn
    end
  end
  let j = j + 1
end
let pedspan = pedhigh - pedlow
echo "pedestal_max_mv = $&pedmax"
echo "pedestal_span_mv = $&pedspan"

* ---- candidates: Ron and pedestal against voltage -------------------------------------
let k = 0
foreach lcode l013 l020 l030 l050 l075 l100
  let value = lgates[k]
  alterparam lgate = $&value
  let value = wns[k]
  alterparam wn = $&value
  let value = ngns[k]
  alterparam ngn = $&value
  let value = wps[k]
  alterparam wp = $&value
  let value = ngps[k]
  alterparam ngp = $&value

  reset
  dc VRON 0.2 0.9 0.05
  let ronc = 1m/abs(i(VDROPC))
  let ronmax = 0
  let j = 0
  foreach vcode v020 v025 v030 v035 v040 v045 v050 v055 v060 v065 v070 v075 v080 v085 v090
    let r = ronc[j]
    echo "ron_{$lcode}_{$vcode} = $&r"
    if j > 0 and r > ronmax
      let ronmax = r
    end
    let j = j + 1
  end
  echo "ron_max_{$lcode} = $&ronmax"

  let pedmax = 0
  let pedhigh = -1e9
  let pedlow = 1e9
  let j = 0
  foreach vcode v020 v025 v030 v035 v040 v045 v050 v055 v060 v065 v070 v075 v080 v085 v090
    let volt = 0.2 + 0.05*j
    alterparam vin = $&volt
    reset
    tran 10p 2.5n
    meas tran ocbefore find v(oc) at=0.95n
    meas tran ocafter  find v(oc) at=2.5n
    let ped = (ocafter - ocbefore)*1000
    echo "pedestal_{$lcode}_{$vcode} = $&ped"
    if j > 0
      if abs(ped) > pedmax
        let pedmax = abs(ped)
      end
      if ped > pedhigh
        let pedhigh = ped
      end
      if ped < pedlow
        let pedlow = ped
      end
    end
    let j = j + 1
  end
  let pedspan = pedhigh - pedlow
  echo "pedestal_max_{$lcode} = $&pedmax"
  echo "pedestal_span_{$lcode} = $&pedspan"
  let k = k + 1
end
.endc

.end
