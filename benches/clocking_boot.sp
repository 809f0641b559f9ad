* caspian-driver clocking_boot: clock stopped high and low, then a Nyquist tone, bootstrapped switches

.include spice/caspian_buffer.spice
.include benches/rails.inc

* ============================================================================
* Timing
* ============================================================================
* The clock is low at the operating point, so each CB starts charged to VDDL as in hold,
* and the held nodes start from .ic. It runs at 40 MHz from 30 ns, stops high for
* 5 us after nrun periods (the longest high stop of the operating rules), runs nmid
* periods, stops low for 2 us, runs nafter periods, and then samples a tone at 18.5 MHz
* for 20 periods. Each stop begins and ends in the middle of a phase, so the clock never
* steps.
.param period = 25n
.param tfirst = 30n
.param nrun   = 20
.param nmid   = 4
.param nafter = 4
.param stoph  = 200
.param stop   = 80
.param thigh  = {tfirst+(nrun+0.25)*period}
.param tresh  = {thigh+stoph*period}
.param tlow   = {tfirst+(nrun+nmid+stoph+0.75)*period}
.param tresl  = {tlow+stop*period}
.param ttone  = {tfirst+(nrun+nmid+stoph+stop+nafter)*period}
.param tend   = {ttone+20*period}
.param fin    = 18.5e6

* step limit from a sweep at ff_hot and ss_cold, where any reltol above signoff's 1e-4
* moved a figure past its rule (switch sizing, section 8.10)
.param tmax   = 10n

* ============================================================================
* Stimulus
* ============================================================================

* ---- full-scale differential input, still until the tone ----------------------------
* The operating point settles the coupling at the still level, so no step tail remains
* when the held samples are compared.
BINP    SRCP  0  v = time < ttone ? 1.525 : 1.4 + 0.125*cos(6.283185307*fin*(time - ttone))
BINN    SRCN  0  v = time < ttone ? 1.275 : 1.4 - 0.125*cos(6.283185307*fin*(time - ttone))
RSRCP   SRCP  INP   500
RSRCN   SRCN  INN   500

* ---- sample clock with its two stops ----------------------------------------------
VRAW    CLK_RAW 0   pulse(0 {vddl} {tfirst} 100p 100p {0.5*period-100p} {period})
BCLK    CLK_DRV 0   v = (time > thigh && time < tresh) ? vddl : ((time > tlow && time < tresl) ? 0 : v(clk_raw))
RCLK    CLK_DRV CLK 100

XDUT    INP INN IBIAS CLK SPEED PD OUTP OUTN VDD VDDL 0 caspian_buffer

* The held nodes float in hold, and without a start value ngspice falls back to its
* transient operating point.
.ic v(outp)=0.7 v(outn)=0.7

.tran 10p {tend} 0 {tmax}

.include benches/probes_buffer.inc
.include benches/probes_boot_buffer.inc
.include benches/lvstress_boot.inc

* ============================================================================
* Held samples around each stop
* ============================================================================
* A sample is read 0.1 period before the next track. The reference is the last sample
* before each stop. The sample held through the low stop drifts by leakage alone, and
* is printed apart.
Bheld   held  0  v=v(outp)-v(outn)
.save v(held) v(gate_high)
.param lsb = {0.5/1024}
.meas tran before_high find v(held) at={tfirst+(nrun-0.1)*period}
.meas tran end_high    find v(held) at={tfirst+(nrun+stoph+0.9)*period}
.meas tran after_high  find v(held) at={tfirst+(nrun+stoph+1.9)*period}
.meas tran before_low  find v(held) at={tfirst+(nrun+nmid+stoph+0.9)*period}
.meas tran held_low    find v(held) at={tfirst+(nrun+nmid+stoph+stop+0.9)*period}
.meas tran after_low   find v(held) at={tfirst+(nrun+nmid+stoph+stop+1.9)*period}
.meas tran next_low    find v(held) at={tfirst+(nrun+nmid+stoph+stop+2.9)*period}
.meas tran stop_high_error_lsb  param='abs(end_high-before_high)/lsb'
.meas tran after_high_error_lsb param='abs(after_high-before_high)/lsb'
.meas tran after_low_error_lsb  param='abs(after_low-before_low)/lsb'
.meas tran next_low_error_lsb   param='abs(next_low-before_low)/lsb'
.meas tran held_low_drift_lsb   param='abs(held_low-before_low)/lsb'
.meas tran restart_error_lsb    param='max(max(stop_high_error_lsb,after_high_error_lsb),max(after_low_error_lsb,next_low_error_lsb))'

* ---- gate droop while the clock stays high -----------------------------------------
Bgate_high gate_high 0 v=min(v(lv_gp)-v(lv_sfp),v(lv_gn)-v(lv_sfn))
.meas tran vgs_stop_start find v(gate_high) at={thigh+100n}
.meas tran vgs_stop_end   find v(gate_high) at={tresh-1n}
.meas tran droop_mv_per_us param='(vgs_stop_start-vgs_stop_end)*1e3/((tresh-1n)-(thigh+100n))*1e-6'

* ---- forward bias of the cell's junctions once the clock runs -------------------------
.meas tran boot_junction_forward_v max v(fw_all) from={tfirst}

* ---- switch Vgs 5 ns into each track ------------------------------------------------
* A 200 ps strobe 5 ns after each rising clock edge while the clock runs, so the stops
* are left out. Outside the strobe the figure reads a value above any Vgs.
VSTROBE strobe_raw 0 pulse(0 1 {tfirst+5n} 1p 1p 200p {period})
Bstrobe strobe 0 v = ((time > thigh && time < tresh) || (time > tlow && time < tresl)) ? 0 : v(strobe_raw)
Btrack_vgs track_vgs 0 v = v(strobe) > 0.5 ? min(v(lv_gp)-v(lv_sfp),v(lv_gn)-v(lv_sfn))/vddl : 2
.save v(track_vgs)
.meas tran boot_track_vgs min v(track_vgs) from={tfirst} to={tend}

.end
