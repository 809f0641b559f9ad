* caspian-driver startup: rails up with PD high, then PD released until READY

.include spice/caspian_buffer.spice
.include spice/caspian_top.spice

* ============================================================================
* Timing and levels
* ============================================================================
* PD falls 5 us after the inputs settle. Until then the input step, coupled through
* Cc and the precharge switches, still pulls VB off its divider level.
.param fclk    = {speed > 0.5 ? 40e6 : 5e6}
.param period  = {1/fclk}
.param edge    = 100p
.param tramp   = 1u
.param tin     = 2u
.param tmove   = 200n
.param twait   = 5u
.param tpd     = {tin+tmove+twait}
.param tclk    = {tpd-4.25*period}
.param samples = 80
.param tstop   = {tclk+(samples+4.5)*period}

* highest input allowed while PD is high
.param vhigh   = 1.9

* quarter of full scale (0.5 Vppd) about the 1.4 V common mode
.param vinp    = {1.4+0.5/8}
.param vinn    = {1.4-0.5/8}

* ---- run selection --------------------------------------------------------------
* high starts the inputs at vhigh in place of 0 V. steady holds every source at its
* final level from the operating point on, for the settled reference.
.param high        = 0
.param steady      = 0
.param vstart      = {high > 0.5 ? vhigh : 0}
.param rail_first  = {steady > 0.5 ? vdd : 0}
.param low_first   = {steady > 0.5 ? vddl : 0}
.param speed_first = {steady > 0.5 ? speed*vddl : 0}
.param pd_level    = {steady > 0.5 ? 0 : vddl}
.param inp_first   = {steady > 0.5 ? vinp : 0}
.param inn_first   = {steady > 0.5 ? vinn : 0}
.param inp_start   = {steady > 0.5 ? vinp : vstart}
.param inn_start   = {steady > 0.5 ? vinn : vstart}
.param clock_start = {steady > 0.5 ? 0 : tclk}

.csparam period  = {period}
.csparam tpd     = {tpd}
.csparam tclk    = {tclk}
.csparam samples = {samples}
.csparam tstop   = {tstop}
.csparam lsb     = {0.5/1024}
.csparam vhalf   = {0.5*vddl}

* ============================================================================
* Stimulus
* ============================================================================

* ---- rails ramp together, PD follows VDDL until released ----------------------
VDD     VDD        0  pwl(0 {rail_first} {tramp} {vdd})
VDDL    VDDL       0  pwl(0 {low_first} {tramp} {vddl})
VPD     PD_DRV     0  pwl(0 0 {tramp} {pd_level} {tpd} {pd_level} {tpd+edge} 0)
RPD     PD_DRV     PD     1k
* PD's route from the SAR. With the gates alone on it, PD was so stiff a node that
* ngspice stopped at clock edges with timestep too small (ss_cold, low-power mode).
XWPD    PD         0      cparasitic c=50f

* the bias source saturates at VDD, as in rails.inc
BIBIAS  VDD    IBIAS  i = 25u*tanh(v(VDD,IBIAS)/0.1)

VSPEED  SPEED_DRV  0  pwl(0 {speed_first} {tramp} {speed*vddl})
RSPEED  SPEED_DRV  SPEED  1k

* ---- inputs: start level with the rails, then the settled level, 500 ohm per leg ------
VINP    SRCP  0  pwl(0 {inp_first} {tramp} {inp_start} {tin} {inp_start} {tin+tmove} {vinp})
VINN    SRCN  0  pwl(0 {inn_first} {tramp} {inn_start} {tin} {inn_start} {tin+tmove} {vinn})
RSRCP   SRCP  INP   500
RSRCN   SRCN  INN   500

* ---- sample clock from four periods before release, tracking while high -----------------
VCLK    CLK_DRV 0   pulse(0 {vddl} {clock_start} {edge} {edge} {0.5*period-edge} {period})
RCLK    CLK_DRV CLK 100

XDUT    INP INN IBIAS CLK SPEED PD OUTP OUTN READY VDD VDDL 0 caspian_top

* ---- highest follower-side node while PD is high --------------------------------------
.meas tran follower_pd_v max par('max(max(v(xdut.xbuffer.sfp),v(outp)),max(v(xdut.xbuffer.sfn),v(outn)))') from=0 to={tpd}

.include benches/probes_top.inc
.include benches/lvstress.inc

* ============================================================================
* Runs
* ============================================================================
.control
define larger(a, b) (a + b + abs(a - b))/2

* ---- vectors kept across runs -------------------------------------------------
let settled   = 0
let gate_end  = 0
let cycles    = 0
let release   = 0
let lastbad   = 0
let index     = 0
let instant   = 0
let held      = 0
let gate      = 0
let gate_pd   = 0
let done      = 0
let tref      = 8.5*period
let tmax      = period/10
let tready    = 0
let rose      = 0
let ready_at  = 0
let worst     = 0
let error     = 0

* A 10 ps print step keeps the first clock edge from stopping the run with
* timestep too small. With caspian_ready in, the low-power mode stopped the same
* way at later clock edges (ss_cold), so no step is longer than 5 ns, and PD
* carries its route's capacitance.
if tmax gt 5e-9
  let tmax = 5e-9
end

* ---- settled held value, from the operating point with PD low --------------------
* Eight periods after the operating point carry the pedestal of a settled sample.
* caspian_ready starts this run from an undefined state, and nothing here reads it.
alterparam steady = 1
reset
tran 10p $&tref 0 $&tmax
let outdiff = v(outp) - v(outn)
let instant = 7.9*period
meas tran held find outdiff at=$&instant > /dev/null
let settled = held
let gatevec = larger(abs(v(xdut.xbuffer.gp) - v(xdut.xbuffer.xbias.vb)), abs(v(xdut.xbuffer.gn) - v(xdut.xbuffer.xbias.vb)))
meas tran gate find gatevec at=$&instant > /dev/null
let gate_end = gate
alterparam steady = 0

* ---- from 0 V, then from the highest input allowed --------------------------------
foreach start 0 1
  alterparam high = $start
  reset
  tran 10p $&tstop 0 $&tmax
  let outdiff = v(outp) - v(outn)
  let gatevec = larger(abs(v(xdut.xbuffer.gp) - v(xdut.xbuffer.xbias.vb)), abs(v(xdut.xbuffer.gn) - v(xdut.xbuffer.xbias.vb)))
  meas tran gate_pd find gatevec at=$&tpd > /dev/null
  let release = larger(release, gate_pd)

  * The held value is read 0.1 period before each track phase, and the run counts
  * the periods after release until every later sample is in band. A failed measure
  * keeps its old value, so each sample starts out of band.
  let lastbad = 0
  let index = 1
  while index le samples
    let instant = tclk + (4 + index)*period - 0.1*period
    let held = 1e9
    let gate = 1e9
    meas tran held find outdiff at=$&instant > /dev/null
    meas tran gate find gatevec at=$&instant > /dev/null
    if (abs(held - settled) gt lsb) or (gate gt 0.01)
      let lastbad = index
    end
    let index = index + 1
  end
  let done = lastbad + 1

  * READY must rise once, and every sample held after it must be within band of the
  * settled value. A run in which READY stays low leaves the error unprinted.
  let tready = 2*tstop
  meas tran tready when v(ready)=$&vhalf rise=1 > /dev/null
  if tready lt tstop
    let rose = rose + 1
    let ready_at = larger(ready_at, (tready - tpd)/period)
    let index = 1
    while index le samples
      let instant = tclk + (4 + index)*period - 0.1*period
      if instant gt tready
        let held = 1e9
        meas tran held find outdiff at=$&instant > /dev/null
        let error = abs(held - settled)/lsb
        let worst = larger(worst, error)
      end
      let index = index + 1
    end
  end
  if $start eq 0
    echo "cycles_from_zero = $&done"
  else
    echo "cycles_from_limit = $&done"
  end
  let cycles = larger(cycles, done)
end

* ---- figures ---------------------------------------------------------------------
let held_settled_mv = settled*1e3
let gate_settled_mv = gate_end*1e3
let gate_release_mv = release*1e3
echo "held_settled_mv = $&held_settled_mv"
echo "gate_settled_mv = $&gate_settled_mv"
echo "gate_release_mv = $&gate_release_mv"
echo "cycles = $&cycles"
if rose eq 2
  echo "ready_periods = $&ready_at"
  echo "ready_error_lsb = $&worst"
else
  echo "ready_rose = $&rose"
end

* Without quit, batch mode measures the last plot again and the param measures fail.
quit
.endc

.end
