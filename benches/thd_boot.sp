* caspian-driver thd_boot: 0.5 Vppd at 4.25 MHz through the tracking path after a hold phase
* ============================================================================
* thd_boot.sp
* Tracking-path THD at 4.25 MHz after a hold phase
* ============================================================================

.include spice/caspian_buffer.spice
.include benches/rails.inc

* ---- 17 cycles in 1024 points, 0.5 us settling --------------------------------
.param fin    = 4.25e6
.param settle = 0.5u
.param record = {17/fin}
.param thold  = 30n

* 500 ps moved thd_db by 0.001 dB against 50 ps (tt, ss_hot) and keeps the resampling
* error below -90 dBc, as in the transmission-gate bench (step sweep, doc/ci-time.rst)
.param tmax   = 500p

* reltol 1e-3 moved thd_db by under 0.001 dB (CI time note, section 1.5)
.options reltol=1e-3

.csparam settle = {settle}
.csparam record = {record}

* ---- differential input, 500 ohm per leg ---------------------------------------
VINP    SRCP  0     dc 1.4 sin(1.4  0.125 {fin})
VINN    SRCN  0     dc 1.4 sin(1.4 -0.125 {fin})
RSRCP   SRCP  INP   500
RSRCN   SRCN  INN   500

* ---- clock: tracking at the operating point, a hold phase, then held high ----------
* The clock is high at the operating point, because a held node floats at DC and at
* ss_cold the operating point then fails into a transient one that leaves GP off its
* DC level. The hold from 1 ns charges the bootstrap capacitors, which no operating
* point can.
VCLK    CLK_DRV 0   pwl(0 {vddl} 1n {vddl} 1.1n 0 {thold} 0 {thold+100p} {vddl})
RCLK    CLK_DRV CLK 100

XDUT    INP INN IBIAS CLK SPEED PD OUTP OUTN VDD VDDL 0 caspian_buffer

* The run passes the record's end by 2 ns, so the droop can be read at that instant.
.tran {tmax} {settle+record+2n} 0 {tmax}
.save v(outp) v(outn) v(xdut.sfp) v(xdut.sfn) v(xdut.xsampler.gp) v(xdut.xsampler.gn)

.control
set noaskquit
run
write thd.raw v(outp) v(outn)

* ---- switch gate droop over the record, same phase of the tone at both ends ---------
let vgsp = v(xdut.xsampler.gp) - v(xdut.sfp)
let vgsn = v(xdut.xsampler.gn) - v(xdut.sfn)
let last = settle + record
meas tran vgsp_start find vgsp at=$&settle
meas tran vgsp_end   find vgsp at=$&last
meas tran vgsn_start find vgsn at=$&settle
meas tran vgsn_end   find vgsn at=$&last
let droop_p = (vgsp_start - vgsp_end)*1000
let droop_n = (vgsn_start - vgsn_end)*1000
let droop = max(droop_p, droop_n)
echo "vgs_start_v = $&vgsp_start"
echo "gate_droop_mv = $&droop"
quit
.endc

.end
