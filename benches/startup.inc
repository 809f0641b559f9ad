* ============================================================================
* startup.inc
* Rails, PD release and held samples of the start-up benches
* ============================================================================

* The deck instantiates XDUT, includes the probe and stress files of its level, sets rtl to 1 where
* caspian_ready runs in Icarus, and sets steps, the fewest time steps a clock period.

.include benches/pins.inc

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
.csparam twait   = {twait}
.csparam tpd     = {tpd}
.csparam tclk    = {tclk}
.csparam samples = {samples}
.csparam tstop   = {tstop}
.csparam lsb     = {0.5/1024}
.csparam vhalf   = {0.5*vddl}
.csparam fast    = {speed > 0.5 ? 1 : 0}

* ============================================================================
* Stimulus
* ============================================================================

* ---- rails ramp together, PD follows VDDL until released ----------------------
VDD     VDD        0  pwl(0 {rail_first} {tramp} {vdd})
VDDL    VDDL       0  pwl(0 {low_first} {tramp} {vddl})
VPD     PD_DRV     0  pwl(0 0 {tramp} {pd_level} {tpd} {pd_level} {tpd+pin_edge} 0)
XPD     PD_DRV     PD     0  sar_route

* the bias source saturates at VDD, as in rails.inc
BIBIAS  VDD    IBIAS  i = 25u*tanh(v(VDD,IBIAS)/0.1)

VSPEED  SPEED_DRV  0  pwl(0 {speed_first} {tramp} {speed*vddl})
XSPEED  SPEED_DRV  SPEED  0  sar_route

* ---- inputs: start level with the rails, then the settled level, 500 ohm per leg ------
VINP    SRCP  0  pwl(0 {inp_first} {tramp} {inp_start} {tin} {inp_start} {tin+tmove} {vinp})
VINN    SRCN  0  pwl(0 {inn_first} {tramp} {inn_start} {tin} {inn_start} {tin+tmove} {vinn})
RSRCP   SRCP  INP   500
RSRCN   SRCN  INN   500

* ---- sample clock from four periods before release, tracking while high -----------------
VCLK    CLK_DRV 0   pulse(0 {vddl} {clock_start} {edge} {edge} {0.5*period-edge} {period})
RCLK    CLK_DRV CLK 100

* ---- highest follower-side node while PD is high --------------------------------------
Bfollower follower 0  v=max(max(v(xdut.xbuffer.sfp),v(outp)),max(v(xdut.xbuffer.sfn),v(outn)))
.meas tran follower_pd_v max v(follower) from=0 to={tpd}

* ---- nets that the runs below read ------------------------------------------------------
.save v(follower) v(outp) v(outn) v(ready)
.save v(xdut.xbuffer.gp) v(xdut.xbuffer.gn) v(xdut.xbuffer.xbias.vb)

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
let tmax      = period/steps
let tready    = 0
let rose      = 0
let ready_at  = 0
let worst     = 0
let error     = 0
let shift     = 0
let run_pd    = 0
let run_clk   = 0
let run_stop  = 0
let short     = 0
let start     = 0
let case      = 0
let ready_on  = 0
* The 1 us case runs in the fast mode alone, where its figures were the larger at every
* corner, because a low-power run costs five times the clock edges.
let cases     = starts + rtl*fast
let rises     = starts - rtl*(starts - 1)
let short_cycles  = 0
let short_release = 0
let short_error   = 0
let short_gate    = 0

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
* Icarus runs once a process, so caspian_ready in Icarus is parked here and kept for
* the first start-up run alone.
if rtl eq 1
  alterparam ready_rtl = 0
end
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

* ---- from 0 V, then from the highest input allowed, then from 0 V after a 1 us wait ---
* The 1 us case runs only with caspian_ready in Icarus. No row judges it, and it shows
* the margin of the 5 us wait from the larger of the two input steps.
while case lt cases
  let start = case - 2*floor(case/2)
  let short = floor(case/2)
  let shift = short*(twait - 1e-6)
  let run_pd = tpd - shift
  let run_clk = tclk - shift
  let run_stop = tstop - shift
  alterparam high = $&start
  if short eq 1
    alterparam twait = 1u
  end
  if rtl eq 1
    let ready_on = (case eq 0)
    alterparam ready_rtl = $&ready_on
  end
  reset
  tran 10p $&run_stop 0 $&tmax
  let outdiff = v(outp) - v(outn)
  let gatevec = larger(abs(v(xdut.xbuffer.gp) - v(xdut.xbuffer.xbias.vb)), abs(v(xdut.xbuffer.gn) - v(xdut.xbuffer.xbias.vb)))
  meas tran gate_pd find gatevec at=$&run_pd > /dev/null

  * The held value is read 0.1 period before each track phase, and the run counts
  * the periods after release until every later sample is in band. A failed measure
  * keeps its old value, so each sample starts out of band.
  let lastbad = 0
  let index = 1
  while index le samples
    let instant = run_clk + (4 + index)*period - 0.1*period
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
  * settled value. caspian_ready in Icarus runs in the first case alone, and its
  * READY, which only CLK, SPEED and PD set, serves the second as well.
  if short eq 0
    if (rtl eq 0) or (case eq 0)
      let tready = 2*tstop
      meas tran tready when v(ready)=$&vhalf rise=1 > /dev/null
      if tready lt tstop
        let rose = rose + 1
        let ready_at = larger(ready_at, (tready - tpd)/period)
      end
    end
    if tready lt tstop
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
    let release = larger(release, gate_pd)
    let cycles = larger(cycles, done)
    if start eq 0
      echo "cycles_from_zero = $&done"
    else
      echo "cycles_from_limit = $&done"
    end
  else
    alterparam twait = 5u
    let short_release = larger(short_release, gate_pd)
    let short_cycles = larger(short_cycles, done)
    let short_error = larger(short_error, abs(held - settled)/lsb)
    let short_gate = larger(short_gate, gate)
  end
  let case = case + 1
end

* ---- figures ---------------------------------------------------------------------
let held_settled_mv = settled*1e3
let gate_settled_mv = gate_end*1e3
let gate_release_mv = release*1e3
echo "held_settled_mv = $&held_settled_mv"
echo "gate_settled_mv = $&gate_settled_mv"
echo "gate_release_mv = $&gate_release_mv"
echo "cycles = $&cycles"
if rose eq rises
  echo "ready_periods = $&ready_at"
  echo "ready_error_lsb = $&worst"
else
  echo "ready_rose = $&rose"
end

* Unjudged. A count of samples + 1 means that the last sample of the record was still
* out of band, and the last two figures are read at that sample.
if (rtl eq 1) and (fast eq 1)
  let short_release_mv = short_release*1e3
  let short_gate_mv = short_gate*1e3
  echo "wait_1us_cycles = $&short_cycles"
  echo "wait_1us_gate_release_mv = $&short_release_mv"
  echo "wait_1us_gate_last_mv = $&short_gate_mv"
  echo "wait_1us_error_last_lsb = $&short_error"
end

* Without quit, batch mode measures the last plot again and the param measures fail.
quit
.endc
