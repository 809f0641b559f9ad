* ============================================================================
* top_rtl.inc
* caspian_top with caspian_ready co-simulated from its RTL
* ============================================================================

* Same ports and wire loads as caspian_top. caspian_ready drives no analog block, so
* its ideal bridges sit between the pins and READY alone. Its own devices are never
* stress-checked here, only in the runs that keep its transistors.

* Icarus's engine runs once a process, so a deck of several transients sets ready_rtl
* to 0 for every run but one, which parks READY low.
.param ready_rtl = 1

.subckt caspian_top_rtl INP INN IBIAS CLK SPEED PD OUTP OUTN READY VDD VDDL VSS

Xbuffer   INP INN IBIAS CLK SPEED PD OUTP OUTN VDD VDDL VSS caspian_buffer

* ---- caspian_ready in Icarus, compiled by make logic -------------------------------
* Inputs and output go in the module's port order.
.if (ready_rtl > 0.5)
Aready_in   [CLK SPEED PD]        [clk_d speed_d pd_d]  ready_in
Aready      [clk_d speed_d pd_d]  [ready_d]             ready_vvp
Aready_out  [ready_d]             [READY]               ready_out
.else
RREADY      READY  VSS  1meg
.endif

.model ready_in   adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=1p fall_delay=1p
.model ready_vvp  d_cosim    simulation="ivlng" sim_args=["$ROOT/build/caspian_ready.vvp"]
.model ready_out  dac_bridge out_low=0 out_high={vddl} t_rise=100p t_fall=100p

* ---- gate loads of the synthesised block, from the cells' pin capacitance ------------
* 14 flop clocks on CLK, an xor2 and a flop input on SPEED, an inverter and a nor2 on PD
Cclk      CLK   VSS  39f
Cspeed    SPEED VSS  7f
Cpd       PD    VSS  6f

* ---- wire loads of the pins that reach caspian_ready -------------------------------
Xw1       CLK   VSS  cparasitic c=5f
Xw2       SPEED VSS  cparasitic c=5f
Xw3       PD    VSS  cparasitic c=5f

.ends caspian_top_rtl
