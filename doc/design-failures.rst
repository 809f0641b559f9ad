.. ============================================================================
.. design-failures.rst
.. Design failures met so far, with cause and fix
.. ============================================================================

================================
caspian-driver: design failures
================================

1. Failures
===========

Each failure below was met in a simulation while the first cut was built. It gives what was seen,
the cause, the fix and the run that shows the fix. Figures are from the schematic.

1.1 First-guess switch limited THD at ss_cold
---------------------------------------------

A first-guess transmission gate (NMOS 20/0.3 um, PMOS 10/0.3 um) was placed behind the follower
in an exploration deck at ss_cold. The tracking output gave -58.8 dBc THD at 4.25 MHz, while the
difference SFP - SFN gave -83.5 dBc in the same run. The cause was the gate's Ron, which peaks in
the middle of the ss_cold swing where both devices are weak, so the 1 pF load saw a
signal-dependent RC. The switch was then sized first, as the architecture asks (the sizing note,
section 2), with a 44/0.15 um PMOS whose well sits on the follower side. The thd bench at ss_cold
in the fast mode then gave -81.9 dBc.

1.2 Held output drifted in power-down
-------------------------------------

The powerdown bench asserts PD while CLK is held high. TRK fell at once, but the held output
moved 67 mV in the next microsecond at tt. With the legs off, M1 lifted SFP to 1.36 V, above
VDDL, and the switch PMOS, whose gate sits at VDDL and whose well is on SFP, conducted in weak
inversion. Two small LV PMOS keepers were added to caspian_mirror, one per side from SFP to VSS
with the gate on ENLO. They conduct only while ENLO is low and park SFP near 0.8 V, below VDDL.
The drift fell to 0.13 mV (powerdown bench, tt, fast mode).

1.3 Bench bias source without compliance
----------------------------------------

The first powerdown run stopped with a time step too small at IBIAS. In power-down the select
switch of the reference opens, and the bench's ideal 25 uA source had no path. A real source tied
to VDD saturates at VDD, so the shared bench rails carry a diode from IBIAS to VDD that models that
compliance. It carries no current while the reference conducts.

1.4 Comparisons in the operating-point bench
--------------------------------------------

The first op bench printed no figure at any corner. Inside an ngspice control block the
characters < and > redirect input and output, so the logic-level tests read files instead of
comparing. The bench now uses the operators gt, lt, and, or and not.

1.5 SFP capacitance read at 10 MHz
----------------------------------

The op bench first read the SFP capacitance at 10 MHz and gave 1.44 pF in the fast mode against
0.43 pF in the low-power mode. A sweep of the same admittance showed 1.6 pF at 1 MHz falling to
0.29 pF above 300 MHz. The mirror's bias nodes (IBIAS and the bottom gates) sit behind a few
kilohm and are seen through the devices' overlap at low frequency: with both nodes held by 1 nF
in an exploration deck, the reading was flat at 0.24 pF from 1 MHz to 1 GHz. The bench now reads
the capacitance at 300 MHz, near the bandwidth that it bears on.

1.6 Held output leaks after PD at the fast corners
--------------------------------------------------

With the keepers of section 1.2, the powerdown bench still moved the held differential output
by 0.56 mV at ff_cold and 1.06 mV at ff_hot in the microsecond after PD, against the project row
pd_hold of 0.5 mV. At ff_hot OUTN, the lower held node, rose 1.1 mV while OUTP moved 0.04 mV,
about 1 nA into 1 pF. Three attempts were run on the ff_hot powerdown deck:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - SFP in power-down (V)
     - pd_drift_mv
   * - 1
     - keepers 4/1 um in place of 1/1 um
     - 0.859
     - 1.08
   * - 2
     - keepers 10/0.5 um
     - 0.799
     - 1.10
   * - 3
     - NMOS charge dummies removed (a diagnosis, not a design)
     - 0.902
     - 0.40

Parking SFP lower changed nothing, so the leak is not through the open switches. Removing the
NMOS charge dummies, whose gates sit at VDDL over an inverted channel on the held node during
hold, removed most of it, so the cause is gate current of the thin-oxide devices on the held
node. The dummies stay, because they set the pedestal. The leak gives 0.1 mV over the 100 ns hold
of the 5 MS/s mode and 0.01 mV over the 12.5 ns hold of the 40 MS/s mode. The row stays unmet on
the pending list with its best figure of 1.06 mV.

1.7 Step tail of the follower below the coupling corner
-------------------------------------------------------

The step bench (benches/step.sp) applies a full-scale differential step (-250 mV to +250 mV
through 500 ohm per leg, 1 ns edge) to the tracking path with CLK held high and reads the error
against the end of a 300 us record. With M1 at 200/0.45 um it left 17.9 LSB at tt and 18.9 LSB
at ss_hot 1 us after the step, against the project row step_tail of 2 LSB. The cause is M1's
own output conductance. Above the coupling corner DP moves with the input and the gain is set
by gm and gmb alone. Below it DP is fixed, so the gain falls by about gds/(gm + gmb), and the
difference decays with Rb Cc (28 us). The error 1 us after the step is therefore nearly the
whole difference, and only M1's intrinsic gain can shrink it. Three attempts were run within the
technique, each with ``signoff sim signoff/caspian.toml step`` (and ``ac``, ``thd``) on the
schematic in the fast mode:

.. list-table::
   :header-rows: 1

   * - Attempt
     - M1 per side (um)
     - step_tail, tt (LSB)
     - bw_fast, tt (MHz)
     - thd_fast, tt (dBc)
     - Gate area per side (um2)
   * - as first built
     - 200 / 0.45
     - 17.9
     - 398
     - -85.1
     - 90
   * - 1
     - 400 / 0.9
     - 7.5
     - 298
     - -84.9
     - 360
   * - 2
     - 400 / 1.8
     - 4.1
     - 207
     - -81.2
     - 720
   * - 3
     - 800 / 1.8
     - 4.0
     - 161
     - -85.4
     - 1,440

The tail falls about as 1/L and does not move with W. Reaching 2 LSB would take an L near
3.6 um, and keeping gm at 500 uA there needs a width whose source junction and gate overlap
already took bw_fast to 161 MHz at tt in attempt 3, so the worst corners would fall below the
specification's 150 MHz. The row is out of reach within the technique and stays on the pending
list with its figure.

Attempt 1 also lowered SFP at ss_cold from 0.471 V to 0.450 V, where the transmission gate's
Ron rises steeply (129 ohm at 0.35 V, 342 ohm at 0.55 V in the switch bench), and thd_fast at
ss_cold went from -81.9 dBc to -73.1 dBc while SFP - SFN stayed at -83.3 dBc. A wider M1 lifts
SFP again: 560/0.9 um gave -81.4 dBc at ss_cold and 8.4 LSB of tail. That size was kept, with
bw_fast of 221 MHz at ss_hot and a tail of 8.5 LSB at ss_hot (schematic). The datasheet states
the tail.

1.8 Inputs above the common mode in power-down
----------------------------------------------

The pdlimit bench holds PD high and ramps both inputs from 1.4 V to VDD over 200 us, slowly enough
that each instant stands for a DC input. With the inputs at VDD the highest follower-side node (SFP,
SFN, OUTP or OUTN) reached 1.44 V at tt, 1.67 V at ff_cold and 1.72 V at ff_hot, across the sampler
NMOS switches, their NMOS dummies and the keepers, whose other terminals sit at VSS. With the legs
off, M1 still conducts from DP, which the precharged GP holds one Vgs of M3 below VB, so SFP follows
the input about one threshold below it. At the slow corners DP stops SFP at 1.17 V (ss_cold) and
1.23 V (ss_hot).

No cheap mend was found. caspian_sampler sees no PD, because TRK and TRKB are the same in hold and
in power-down, and a lower GP in power-down would undo the precharge of the bootstrap gates. An
input limit of 1.9 V in power-down is taken instead. The highest follower-side node against the
input is given in the following table (`signoff sim signoff/caspian.toml pdlimit --corner C`,
schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - At 1.9 V (V)
     - At 2.0 V (V)
     - At VDD (V)
     - Input where it reaches 1.32 V (V)
   * - tt
     - 1.068
     - 1.145
     - 1.442
     - 2.23
   * - ss_cold
     - 0.999
     - 1.075
     - 1.174
     - never
   * - ss_hot
     - 1.071
     - 1.144
     - 1.231
     - never
   * - ff_cold
     - 1.080
     - 1.159
     - 1.674
     - 2.20
   * - ff_hot
     - 1.148
     - 1.226
     - 1.722
     - 2.12

At the limit the margin is 0.17 V at ff_hot, or 0.22 V of input. The start-up bench starts one of
its runs from the limit and prints the highest follower-side node before release (follower_pd_v,
1.149 V at ff_hot in `signoff sim signoff/caspian.toml startup --corner ff_hot --at speed=0,1`).

1.9 Bootstrap gates off VB after release
----------------------------------------

The first start-up runs (tt, fast mode) released PD 1 us after the inputs had settled. The held
differential output was within 0.1 mV of its settled value from the first sample, but GP stood 130
mV from VB after release at tt with the inputs from 0 V, and 75 mV with the inputs from the limit.
That offset decays with Rb Cc, so startup_cycles would have run to thousands of periods. While PD is
high the precharge switches tie both coupling capacitors to VB, so the 1.46 V input step moves VB
itself, which returns through the divider (about 18 kohm with 28 pF, 0.55 us). At release VB settles
to its divider level at once, while GP keeps the offset.

PD is now released 5 us after the inputs settle. GP is then within 0.053 mV of VB at release
(ss_hot), dips 1.1 to 1.7 mV at tt when the legs start, and startup_cycles is 1 period at every
corner in both modes (`signoff sim signoff/caspian.toml startup --corner C --at speed=0,1`,
schematic). The wait becomes an operating rule.

1.10 Start-up bench runs in ngspice
-----------------------------------

The first start-up run stopped with timestep too small on the VDDL branch at the first rising clock
edge (tt, fast mode), with a print step of 100 ps. A 10 ps print step clears it. After the control
block, batch mode measured the last plot once more and the param measures of the stress lines failed
with insertnumber errors, so the control block now ends with quit.

1.11 LV stress at the fast corners
----------------------------------

The largest voltage across an sg13_lv device stays within 1.32 V at tt and the slow corners, but
reaches 1.344 V (ff_cold) and 1.347 V (ff_hot) in the powerdown bench and 1.360 V (ff_cold) and
1.346 V (ff_hot) in the start-up bench. Every excess falls on a logic edge. At the fast corners VDDL
is 1.32 V, the row's own limit, so each LV device between the rails has no margin, and the Miller
kick of a switching cell takes its output a few tens of mV past a rail: PRE 40 mV above VDDL as PD
falls (sg13g2_buf_1 driving the gate of the level shift), track and TRKB 22 to 24 mV at each clock
edge, ENLO and TRK 13 mV. The static part is the rail itself (1.320 V). The sequencing bench, with
no edge on a powered cell, gives at most 0.873 V (ss_cold).

Three attempts were run on a copy of the ff_hot powerdown deck that signoff wrote (plain ngspice
with the kit's start-up file, schematic), each changing caspian_ctrl's netlist or the PD edge in the
copy only:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - lv_stress_v at ff_hot (V)
     - Largest device
   * - as built
     - none
     - 1.347
     - PRE's buffer, 27 mV below VSS as PD rises
   * - 1
     - PD edge of 2 ns in place of 100 ps, as an input filter would give
     - 1.332
     - TRKB's inverter
   * - 2
     - attempt 1 with 40 fF more on track and track_n
     - 1.330
     - TRKB's inverter
   * - 3
     - attempt 2 with TRKB driven by sg13g2_inv_8 in place of inv_16
     - 1.330
     - TRKB's inverter

A slower PD removes the buffer's kick, but every cell still overshoots its own rail through its
own gate-drain capacitance when its input switches, by about 1 % of the swing. At the fast
corners VDDL is itself 1.32 V, so any edge on a powered cell passes the row, and the sampler's
drivers need their 100 ps edges for the 12.5 ns tracking phase. The rows lv_stress_v and
lv_stress_startup_v are out of reach at ff_cold and ff_hot by this analysis and stay unmet on the
pending list with their figures, and none of the attempts was kept. The static stress is within
the row at every corner. Runs: `signoff sim signoff/caspian.toml powerdown --corner C` and
`signoff sim signoff/caspian.toml startup --corner C --at speed=0,1`, schematic.

1.12 Bench bias source above VDD
--------------------------------

The diode of section 1.3 let IBIAS rise a diode drop above VDD once the reference was off, where a
real source tied to VDD stops at VDD. The bench source is now a current of 25 uA times
tanh(V(VDD, IBIAS) / 0.1 V), which falls to zero as IBIAS reaches VDD and is 25 uA wherever the
reference conducts. The ac bench gave the same figures before and after at tt in both modes (bw_hz
122.67 MHz and 275.54 MHz, boot_corner_hz 5764 Hz and 5767 Hz, `signoff sim signoff/caspian.toml
ac --corner tt --at speed=0,1`, schematic).

1.13 First core layouts failed three DRC rules
----------------------------------------------

The first drawn core passed LVS, but DRC in ``signoff run signoff/caspian_core.toml --only
drc,lvs`` found 24 TGO.e markers along the tops of the thick-oxide rows and one NW.e1 marker at
the well tap of XKR. The thick-oxide band of each row stopped 0.5 um below the next tap strip,
while the PCells' own ThickGateOx reaches 0.52 um past the gate ends, so slivers of 0.02 um stood
out between neighbouring islands. XKR's well enclosed its ntap by 0.4 um inside thick oxide,
where 0.62 um is needed. The row clearance below each tap strip was raised from 1.0 to 1.2 um and
the thick keeper's well margin was set to 0.62 um on every side. The next run found three NW.d
markers, because XKR's well then lay 0.18 um from the diffusion of XSR. Every keeper now has
1.5 um of space before its tap, and the same command reported no violation.

1.14 Buses short of their trunks after the trunks moved
-------------------------------------------------------

The Metal3 trunks first stood in a channel left of the ring. Moving them over the right of the
array, where the cascode row leaves room, cut the area from 14,249 to 10,745 um2, but LVS then
found 38 nets in the layout against 22 in the schematic, and DRC found 160 V2.c1 markers at Via2
cuts with no Metal2 around them. Each Metal2 bus had been extended only leftwards to reach its
trunk. Every bus now spans its strips and its trunk, whichever side the trunk is on, and
``signoff run signoff/caspian_core.toml --only drc,lvs,pex`` matched 27 devices and 11 ports with
no DRC violation.

1.15 Stress probes floated on the extracted core
------------------------------------------------

The first sign-off run with the extracted core gave no value from the powerdown, start-up and
sequencing benches at any corner. The operating point failed with a singular matrix at
xdut.xcore.xmirror.selp1. Signoff names a net inside a subcircuit of the drawn cell xmirror_selp1
once the cell is extracted, so the stress measures of the select switches named a net that no
device touched, and ngspice made it a floating node. Each of the five select-switch nets is now
probed under both names, each name tied to ground through 1 Tohm, and the larger reading is
taken. The name that the netlist lacks reads 0 V, which every one of those stress measures
already includes as VSS. ``signoff sim signoff/caspian.toml powerdown --corner tt`` gave
lv_stress_v of 1.243 V extracted and 1.246 V with ``--schematic``.

1.16 Clock tree builder crashed on the switch drivers' clock
------------------------------------------------------------

The first run of the logic through the OpenROAD flow stopped at clock tree synthesis with a
segmentation fault in TritonCTS, after it had counted one macro sink and twelve register sinks on
CLK. The macro sink was the NAND gate of caspian_ctrl, whose input A sits on the same net as the
registers of caspian_ready. The fault stayed when a buffer was placed ahead of both blocks, and it
went away once the NAND gate was cut from the net in a test session. The flow's top now feeds
caspian_ready through a buffer of its own (u_clock), the tree is named by that buffer's net
(-clk_nets ready_clock), and the buffer is kept with set_dont_touch, because the floorplan's
timing repair had removed it. A dont_touch on the hand-sized cells of caspian_ctrl was tried as
well, but the timing-driven placement then stopped with RSZ-3006 on ENLO, so those cells stay
free. ``flow/run.sh`` then routed the logic in 48 s and kept every cell size of caspian_ctrl.

1.17 Router check found shorts after extraction
-----------------------------------------------

The first route check, run in the final report after OpenRCX, found 171 markers (42 shorts, 108
minimum areas, 20 spacings and one NS Metal), while the detailed router had reported none. The
same check on 6_final.odb in a session of its own found none, and moving one cell by 0.96 um in
such a session gave 7 markers, so the check itself works. Extraction reshapes the wires in the
database, and the router's check then reads them wrongly. The route and antenna checks now run
before extraction (PRE_FINAL_REPORT_TCL), and ``signoff sim signoff/caspian.toml flow --corner tt``
reported route_violations = 0.

1.18 Model bench wrote no noise spectrum
----------------------------------------

The first runs of the model bench (model/bench.py, its coupling deck) wrote no spectrum from the
second of its two .noise analyses, and the log showed only a warning that the vector was not
available. ngspice numbers all plots of a run in one sequence, so the spectra of the second
analysis were not in the plot named noise1. The deck now steps back from the integrated plot that
.noise leaves current to the spectra before it writes them, and the bench fails on any such
warning in an ngspice log. ``signoff sim signoff/caspian.toml model --corner tt`` then wrote
both spectra.

1.19 Model noise low against the noise bench
--------------------------------------------

The model first gave 67.2 uVrms of fast-mode output noise from 1 kHz to 1 GHz at tt, where the
noise bench gives 83.4 uVrms (``signoff sim signoff/caspian.toml noise --corner tt``). The model
had read the follower's noise density at SFP - SFN with ideal sources on INP and INN. The noise
bench's output density was 5 % above the model's at 10 MHz and 34 % above it at 300 MHz, where
the 500 ohm source no longer holds the follower gates. The model's fixture now drives the
inputs through noiseless 500 ohm resistors, as the noise bench does, and the model gave
87.7 uVrms at tt (``signoff sim signoff/caspian.toml model --corner tt``).

1.20 Start-up flag stayed unknown when PD was high from time zero
-----------------------------------------------------------------

The Icarus reset test holds PD high from time zero, as a pin tied high at power-up, and parks CLK
at 0, at 1 and at X, one copy of the logic for each. The first caspian_ready model left READY at X
after PD fell in all three copies, 480 unknown output samples (every sample of READY after the
release) when the test was compiled and run on that model as ``bash tb/run.sh`` does. Its
registers were cleared on ``posedge PD``, and a PD that is already high at time zero gives no
edge, so they stayed X until a clock edge came with PD high, which a parked clock never gives. The
counter's restart term then read X and kept the count at X. PD now reaches the flops through an
``always_comb`` assignment, which runs once at time zero and so gives them their clearing edge. It
is a plain wire in the netlist. The same command then gave no unknown output.

1.21 READY rose a clock earlier in the low-power mode
-----------------------------------------------------

The self-checking Icarus bench found READY high after the 66th rising clock edge after PD fell in
the low-power mode and after the 67th in the fast mode (4 failures, the bench run on the first
model as ``bash tb/run.sh`` runs it). The PD
release synchroniser and the SPEED synchroniser are cleared together and deliver on the same edge,
so the counter stored the cleared SPEED value as the current mode, and in the fast mode the pin's
real level arrived one edge later as a mode change that restarted the count. A third flop now
follows the release synchroniser, so the count starts once the SPEED synchroniser holds the pin's
level. READY rises on the 67th rising edge after PD falls in either mode, and on the 67th after a
mode change, and the same command gave no failure. The start-up bench reads 66.78 periods from
the PD edge to READY in the fast mode and 66.75 in the low-power mode at tt
(``signoff sim signoff/caspian.toml startup --corner tt``, schematic logic with the extracted core).

1.22 Start-up bench stopped at clock edges once caspian_ready was in
--------------------------------------------------------------------

With caspian_top in the start-up bench, the low-power run at ss_cold stopped with "timestep too
small, trouble with node pd" at a rising clock edge after PD had fallen (15.55 us in the run from
0 V, and 8.95 us in a later run), so startup_cycles, startup_ready and lv_stress_startup_v had no
value there. PD is driven through 1 kohm and carried only gate load and a 5 fF wire estimate,
which made it a very stiff node next to the switching flops. Raising ngspice's iteration limit
(itl4=100) did not help. The step is now held to 5 ns in the low-power mode, and PD carries 50 fF
for its route from the SAR. ``signoff sim signoff/caspian.toml startup --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`` then gave every figure at every corner in both modes, with
READY 66.75 to 66.80 periods after the PD edge and at most 0.0036 LSB of error in the samples held
after it (schematic logic, extracted core).

1.23 Chain runs slowed by every stored node
-------------------------------------------

The first CI run with caspian_ready in the chain and power benches was stopped after each chain
run had used 17 CPU minutes and about 1 GB of memory. Neither deck chose what to keep, so ngspice
stored every node of the whole IP, about 1,000 with the logic's transistors, at every time point.
The chain deck now saves only the vectors that it writes, and the power deck only those that its
measures read, which brought each run to about 67 MB. The next clean-clone CI run passed, with
each chain run taking 9 to 20 CPU minutes while eight ran at once, against about 4 minutes alone
(``signoff sim signoff/caspian.toml chain --corner tt``), so CI took 3,499 s in ``make check``.

1.24 READY came back without a count after a SPEED pulse
--------------------------------------------------------

The logic bench's new SPEED cases failed 329 checks on the first caspian_ready, compiled and run
as ``bash tb/run.sh`` does. A SPEED pulse of 9 ns or of 2 us with CLK parked low or high left
READY high again as soon as SPEED returned, and so did every pulse on a running clock that the
synchroniser missed. The count restarted only when the synchronised SPEED differed from the mode
last seen, and READY compared the pin with that mode, so a change that the synchroniser never
delivered left the count at 64. Any SPEED level other than the synchronised mode now clears the
release chain at once, and the chain holds the restart after SPEED returns. READY is a register
cleared with the count, so no gate can glitch it on the edge that restarts the count. When the
synchroniser delivers a held change, the restart ends on a clock edge and the next edge loads
the whole chain, so READY rises on the 67th rising edge after PD falls, after a held SPEED change
and after the last change of any SPEED pulse. ``signoff sim signoff/caspian.toml logic --corner
tt`` then gave failures = 0 in 14,101 checks. With the synthesised logic, the start-up bench read
READY 66.76 periods after the PD edge (``signoff sim signoff/caspian.toml startup --corner tt
--at speed=1``, schematic logic with the extracted core).

1.25 Reset test read an unknown clock through TRK
-------------------------------------------------

The reset test's new sample between PD release and the first clock edge counted 2 unknown
outputs, TRK and TRKB of the copy whose clock is parked at X. Once PD is low both are CLK gated
by PD (the architecture, section 5), so they copy the unknown clock, and nothing in the logic is
left unset. The test now judges TRK and TRKB only in copies whose clock is known once PD is low,
and every output while PD is high. The same run then gave unknown_outputs = 0.

1.26 Bound from PD to READY had no path to time
-----------------------------------------------

In the first flow run with READY from a register, the report listed no path to READY under the
20 ns bound from SPEED and PD, so that bound timed nothing. READY now falls through the clears of
released and of READY itself, and OpenSTA leaves clear arcs out of timing by default. The report
script now enables them before it reports. ``signoff sim signoff/caspian.toml flow --corner tt``
then timed PD to READY at 2.53 ns with the slow Liberty and 1.01 ns with the fast one, and every
flow figure stayed as before.

1.27 Row F beyond the substrate tap distance
--------------------------------------------

The design review (finding 26) found N+ active of the 70 um follower fingers 20 to 24 um from the
nearest ptap, although DRC passed. The layout script's new check, run on the GDS of that drawing,
gave 23.86 um and about 245 um2 beyond 20 um. The kit's deck flags LU.b only for islands lying
wholly outside the distance, and the ring's sides lie more than 20 um from the centre of the
array, so there only the tap strips above and below the row can reach. M1p and M1n are now drawn
in 16 fingers of 35 um, M3p and M3n in 8 fingers of 25 um with end dummies, in two halves of row F
about a tap strip across its middle, and each half has its gate buses on its outer side, two nets
a track. The script stops without writing the GDS if any N+ point lies beyond 20 um. ``make
layout`` printed 19.60 um, and ``signoff run signoff/caspian_core.toml -j 2`` ended SIGNOFF PASS
(figures from the drawing and the extracted core).

1.28 Metal1 of the core above its current density
-------------------------------------------------

The design review (finding 25) found XS9's centre VSS strip at 1.57 mA/um and the DP, DN and
select-switch strips at 0.8 mA/um in the fast mode, against the kit's 1 mA/um for Metal1 and the
project's half of it. XS9 was drawn in two fingers of 22.5 um a side, so its centre strip carried
both sides' weight-9 current, and the cascode and bootstrap strips were 0.26 um wide. XS9 is now
drawn in eight fingers of 5.625 um a side with 0.30 um strips, the cascode and bootstrap strips
are 0.40 um wide, and the cascode row's SFP and SFN buses cross its drain strips near their
middle. The script computes every strip, bus, trunk and via group from its drawn widths and the
op bench's drain currents at the highest corner, and stops if one exceeds half the kit's figure.
``make layout`` printed 0.357 mA/um on Metal1, 0.612 on Metal2, 0.596 on Metal3 and 0.060 mA a
cut on Via1 and Via2.

1.29 Substrate cut off from VSS after the port moved to its bus
---------------------------------------------------------------

The first LVS of the split row F, in ``signoff run signoff/caspian_core.toml -j 2 --only
drc,lvs``, found 23 nets in the layout against 22 in the schematic, with the bodies of 12 HV and
5 LV NMOS on an untied substrate. The VSS port had moved from the ring to the switch row's VSS
bus, and the script now placed Via1 per strip, so the bus's two landings on the ring lost their
cuts and the ring and tap strips were joined to no port. Every landing of a bus that is not on a
strip now gets its Via1, and the same command matched 33 devices and 11 ports.

1.30 Chain and step-tail runs simulated their record twice
----------------------------------------------------------

The first chain run with caspian_ready in Icarus stopped with the warnings "This VVP simulation
has already run and can not be reused" and "mismatched XSPICE/co-simulator input counts: 3/0",
which voided the run, although its record had been written and READY read 1.2 V. The log showed
a second transient after the control block. ngspice in batch mode runs the deck's .tran line once
more when a control block ends without quit, so every chain run had simulated its whole record
twice and thrown the second copy away. With transistors in caspian_ready the chain run at tt took
1,078 CPU seconds in the fast mode, about 650 of them for the first copy, and 1,113 in the
low-power mode (``signoff sim signoff/caspian.toml chain --corner tt --at speed=0,1 -j 1`` on the
design before this change). The chain, step-tail and THD-sweep decks now end their control blocks
with quit, which the start-up deck already did for another reason. With caspian_ready in Icarus
as well, the same chain run took about 95 CPU seconds in the fast mode, with sinad_db 84.91
against 84.84 dB and READY on the same clock edge (71.05 against 71.03 periods from the start).

1.31 Icarus runs once a process
-------------------------------

The same warnings come from any second analysis in one ngspice process, because Icarus's engine
can be started only once. The start-up bench runs five transients (the settled reference, the two
starts and the two starts after a 1 us wait). The co-simulated caspian_ready is therefore
placed in the circuit only for the first start, from 0 V (the parameter ready_rtl selects it by
.if), and READY is parked low in the other runs. READY depends on CLK, SPEED and PD alone, which
are the same in both starts, so its rise from the first start also marks the samples of the
second. ``signoff sim signoff/caspian.toml startup --corner tt --at speed=1`` then gave every
figure without a warning, with READY 66.79 periods after the PD edge and startup_ready 0.0040 LSB.

1.32 Stress measures failed once the decks saved only what they read
--------------------------------------------------------------------

With a .save list in the start-up deck, every measure written as ``max par('...')`` failed with
"no such vector as 'v(pa_00)'". ngspice turns each par() expression into a source on a net of
its own (pa_00, pa_01 and so on, in deck order), and a run that saves some vectors leaves those
nets out. The spans of lvstress.inc, the follower maximum of the start-up and pdlimit decks and
the held difference of the powerdown and holdstep decks are now named nets that the decks save.
The 16 par() measures of caspian_ready's devices in probes_top.inc remain, so that file saves
pa_00 to pa_15 by name. A change in their number makes the first missing net fail its measure,
which voids the run.

1.33 Held output drifts in power-down with the inputs held still
----------------------------------------------------------------

The powerdown bench of section 1.6 drove a 1 MHz tone through power-down, so SFP and SFN moved
under the open switches and pd_drift_mv depended on the tone's phase. The bench now holds a
full-scale differential input still (1.525 V and 1.275 V through 500 ohm) and drives PD with a
2 ns edge through its route. pd_drift_mv is then 1.195 mV at ff_hot and 0.667 mV at ff_cold,
against the project row pd_hold of 0.5 mV. OUTN, the lower held node, rises 1.40 mV (ff_hot)
and OUTP 0.20 mV. In hold and in power-down TRKB sits at VDDL over the inverted channel of each
NMOS charge dummy, and the thin oxide passes gate current into the held node, more on the lower
node. Three attempts were aimed at that current. The first and third changed caspian_sampler, and
the second was run on copies of the run folders that signoff wrote, with the same ngspice
command and start-up file, because caspian_sampler has no PD.

The following table gives each attempt at ff_hot, and pd_drift_mv at ff_cold.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change to XMNDP and XMNDN
     - pd_drift_mv ff_hot / ff_cold
     - OUTP, OUTN step at PD (mV)
     - hold_step_mv tt / ff_hot
     - sinad_db, chain, tt, fast
   * - as built
     - sg13_lv_nmos 12 / 0.3 um
     - 1.195 / 0.667
     - -4.53, -4.60
     - 0.0036 / 0.0342
     - 84.91
   * - 1
     - sg13_lv_nmos 17.5 / 0.13 um, width set between 12 and 27.7 um for OUTP's step
     - 0.658 / 0.340
     - -3.93, -8.21
     - 0.0022 / 0.0230
     - 84.02
   * - 2
     - gates driven by min(TRKB, VDDL - PD), ideal, so parked low in power-down
     - 0.386 / 0.130
     - -28.0, -35.1
     - 0.0036 / 0.0342
     - 85.22
   * - 3
     - sg13_hv_nmos 26.5 / 0.45 um, the same gate capacitance in the thick oxide
     - 0.364 / 0.123
     - -5.09, -5.96
     - 0.0016 / 0.0167
     - 63.16

A shorter thin-oxide dummy carries less gate current for its charge but not enough, and its
charge follows the held level differently on the two sides (the differential step at PD grew
from 0.06 to 4.3 mV). Parked gates meet the row but release the dummies' channel charge, or leave
the switches' charge uncompensated, as PD rises, a step of 7.0 mV (14 LSB) in the held
difference at ff_hot. This is far worse than the drift for a sample that is still being
converted. The thick-oxide dummy meets the row at both fast corners and halves hold_step, but its
high threshold leaves it without a channel over the upper part of the held range, so the
pedestal becomes signal-dependent and the chain falls 21.8 dB at tt. None of the three was kept.
pd_hold stays unmet on the pending list with these records. Runs: ``signoff sim
signoff/caspian.toml powerdown --corner ff_hot,ff_cold``, ``holdstep --corner tt,ff_hot`` and
``chain --corner tt --at speed=1`` (caspian_ready in Icarus), schematic sampler with the
extracted core.

1.34 Start-up with caspian_ready's transistors stopped at a clock edge
----------------------------------------------------------------------

The first run of startup_logic (tt, fast mode, caspian_ready as transistors, PD on its 2 ns
route) stopped in the run from the power-down input limit with "Timestep too small; time =
8.04375e-06, timestep = 3.125e-21: trouble with node xdut.xbuffer.enlo", at the 39th rising clock
edge after the clock started, so startup_ready_logic had no value. With the step held to a
twentieth of a period, the run from the limit passed alone on a copy of the run folder, but the
whole run then stopped in the run from 0 V at 8.11875 us, again on ENLO. The co-simulated deck
never stopped, and ngspice sets trtol to 1 (from 7) in any run that holds XSPICE A devices. With
trtol=1 in startup_logic.sp and the step back at a tenth of a period, every run finished, with
READY 66.78 periods after the PD edge, ready_error_lsb 0.0022 and startup_cycles 1, in 804 CPU
seconds (a copy of the run folder with the option added, then ``signoff sim signoff/caspian.toml
startup_logic --corner tt --at speed=1``).

With caspian_ready's repaired logic (section 1.24) and the run from 0 V alone, the same deck
stopped again, at 7.39 us, on ENLO at the 12th rising clock edge (``signoff sim
signoff/caspian.toml startup_logic --corner tt``). Four copies of that run folder were then run
with the same ngspice command and start-up file. trtol=1 with a step of a fifth or a twentieth of a
period finished in 480 and 546 s, and the default trtol of 7 with a tenth of a period finished in
325 s, each with READY 66.76 periods after the PD edge and ready_error_lsb of at most 0.0016. A
copy with rshunt=1e12 finished but lost the bootstrap gates' settling (cycles 81), so it was
dropped. The deck now keeps the default trtol and a tenth of a period. The stops move with small
changes of the logic or the step, so a change to caspian_ready must rerun this bench before it
lands.

1.35 LV stress with PD on a 2 ns edge
-------------------------------------

PD and SPEED are static pins driven from the SAR's logic, so every deck now drives them through
one route subcircuit (benches/pins.inc) with 2 ns edges, 1 kohm and 50 fF, in place of the
100 ps edges of section 1.11. The rows keep their 1.32 V limit and their instantaneous peak. The
following table gives the new figures at the fast corners (schematic sampler and logic, extracted
core, caspian_ready in Icarus in the start-up bench).

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Before (V)
     - With the 2 ns edge (V)
     - Largest device
   * - powerdown, ff_cold
     - 1.344
     - 1.335
     - TRKB's inverter as PD rises
   * - powerdown, ff_hot
     - 1.347
     - 1.332
     - TRKB's inverter as PD rises
   * - startup, ff_cold, both modes
     - 1.360
     - 1.345
     - track's and TRKB's inverters at a clock edge
   * - startup, ff_hot, both modes
     - 1.346
     - 1.340
     - track's and TRKB's inverters at a clock edge

PRE's buffer no longer kicks as PD moves, so what remains is the Miller overshoot of the switch
drivers, whose 100 ps edges the 12.5 ns tracking phase needs, on a VDDL that is itself 1.32 V at
the fast corners. lv_stress_v and lv_stress_startup_v stay unmet at ff_cold and ff_hot and on the
pending list. caspian_ready's own devices are stress-checked only where they are transistors,
judged by lv_stress_sequencing_v at every corner and printed by pdlimit and startup_logic. Runs: ``signoff sim signoff/caspian.toml powerdown
--corner ff_hot,ff_cold`` and ``signoff sim signoff/caspian.toml startup --corner C --at
speed=0,1`` for C in ff_hot and ff_cold.

1.36 Power bench stopped at a clock edge in the low-power mode
--------------------------------------------------------------

In the first clean-clone CI run after PD moved to its 2 ns route, the low-power power run at tt
stopped at 6.3 us with "Timestep too small ... trouble with node ibias", so the stretch row
power_low had no value. The step limit was then 1/10 of a period (20 ns), which had passed with
the 100 ps PD edge. A sweep of the step (``signoff sim signoff/caspian.toml power --corner tt
--at speed=0 --at tmax=4n,8n,10n``) finished at 4 ns and 10 ns with 0.34885 mW and stopped at
8 ns on CLK, so the stops depend on where the steps fall against the clock edges of
caspian_ready's transistors, not on the step's size alone. The bench now takes 1/50 of a period,
and both modes finished at tt (2.476 mW fast, 0.34885 mW low power). Like the transistor start-up
run (section 1.34), the bench must be rerun after any change to caspian_ready.


1.37 Decks outside CI lost their includes
-----------------------------------------

``make plots`` stopped on "unknown subckt: xdut.xbuffer ... caspian_buffer" in thdsweep.sp and
steptail.sp, which included spice/caspian_top.spice alone after caspian_top stopped including the
buffer. No CI row reads them, so CI never saw it. Both decks now include spice/caspian_buffer.spice
first, as the other decks do. The bootstrap comparison deck (bootstrap.sp) had lost the route of
its static pins the same way, "unknown subckt ... sar_route", since the pins moved to
benches/pins.inc, and now includes that file.

1.38 Start-up stress read lower once READY ran apart
----------------------------------------------------

An adc_bridge in the circuit makes ngspice take about 1.7 times the steps, so the start from 0 V,
the only start with caspian_ready in Icarus, cost more than the other two starts together. A trial
ran caspian_ready alone on the pins for READY's rise and parked READY in every start. The rows kept
their counts and READY its edge, but the track cell's stress in the low-power mode at ff_cold
(transmission-gate variant, reltol 3e-4) fell from 1.34440 V to 1.34309 V, because the peak after
release had been caught by the denser steps of the run with the bridge. The bench went back to
Icarus in the first start. Run: ``signoff sim signoff/caspian.toml startup --corner ff_cold --at
speed=0``.

2. Bootstrapped sampler
=======================

The notes below come from the sizing and integration of caspian_sampler's second variant
(spice/caspian_sampler_boot.spice). Each gives the failing case, its cause and the fix. Runs are
``signoff sim signoff/caspian.toml -D sampler=boot BENCH --corner C`` on the schematic sampler
with the extracted core.

2.1 Delay chain of the bottom-plate release overshot its rails
--------------------------------------------------------------

The first cut delayed TRK for the bottom-plate release with two inverters of 0.5 um length. Their
channel charge kicked TRKD past VDDL at each TRK edge, and XID2P saw 1.65 V at tt in the
clock-stop bench. A weak short first stage into a strong second stage brought the overshoot to
40 to 65 mV at the fast corners (section 2.7).

2.2 Cascode of the gate discharge saw 1.54 V
--------------------------------------------

With XM7 and XM8 both 4 um wide, XM7 pulled MIDP to VSS before the gate fell, and XM8's Vds
reached 1.54 V at tt. XM8 is now 8/0.3 um, for a lower threshold that keeps MIDP near VDDL less
a threshold, and XM7 1 um sets the current. XM8 peaks at 1.31 V at ff_hot.

2.3 Gate discharge drained the bootstrap capacitor
--------------------------------------------------

At turn-off the discharge path pulled the top plate down through XMPP before XM6 turned it off.
BP went to -0.27 V and the charger then forward-biased the top-plate well by 0.5 V. Making XM6
stronger and XM5B weaker left the gate stuck at VSS, because XM6 then beat XM5A at turn-on. XMPP
is now 0.5 um, so its current stays below the discharge current, XM5A (1 um) is stronger than XM6
(0.5 um), and XM5B is 0.5/0.5 um. The top-plate wells now see at most 0.115 V of forward bias.

2.4 Vgs fell short of 0.85 VDDL at ff_hot
-----------------------------------------

With MS 12 um and CB 20 um square, Vgs was 0.836 VDDL at ff_hot, where the bcs capacitor is about
10 % smaller. MS 10 um and CB 23 um square (0.79 pF) give 0.871 VDDL there and a charge ratio
CB/(Cg + Cx) of 11.3 at its lowest.

2.5 Switch bench drove the held node negative
---------------------------------------------

The first switch bench drew 100 uA from OUTP to read Ron, and in hold that current pulled OUTP to
-0.44 V. A 1 ohm fixture now holds the node 10 mV below SFP, switched off outside the Ron points.

2.6 Operating point failed at ss_cold and left GP off VB
--------------------------------------------------------

At ss_cold every deck of the variant lost its operating point, and ngspice fell back to its
transient operating point of 10 us. Rb Cc is 28 us, so GP and GN started up to 0.42 V below VB,
and the held output then crept by 0.76 mV over the next 5 us of the clock-stop bench as it then stood
(restart_error_lsb 1.56 LSB). The cause is a node that floats at DC: OUTP and OUTN in hold, and
the bottom plates while tracking with an uncharged capacitor, whose only conductance at -20 C is
sub-threshold leakage. A 1 Gohm resistor from each held node to VSS made the hold-state operating
point converge in a test deck, which shows the cause, but it would load the held samples, so it
was not kept. The variant's decks now track at the operating point and hold from 1 ns.

The configuration then let ngspice fall back to its transient operating point, 300 us in 50 ns
steps with every source at its DC value, wherever the DC solution failed. That was not a fix. It
hid the failure, left figures resting on the fallback's residue (GP - VB of 0.15 mV at ss_cold
was what remained after ten Rb Cc) and cost CPU time. Section 2.16 gives the fix that replaced
it.

2.7 Stress at the fast corners, three attempts
----------------------------------------------

At ff_cold and ff_hot, where VDDL is itself 1.32 V, the cell's largest abs(Vgs), abs(Vgd) or abs(Vds) is
1.387 V on the switch bench: XID2P's Vds as TRKD dips below VSS, XNRP2's Vgs, and the Vgd of XMPP,
XM6P and XM5BP as XM5A kicks XP above VDDL, each through gate-drain capacitance at a 50 ps clock
edge. Three attempts were made at ff_cold and none was kept (doc/attempts/boot_stress-1.rst to -3).
caspian_ctrl's own drivers pass 1.32 V there by 14 to 26 mV in either variant (section 1.35), so
the rows boot_stress_pd_v, boot_stress_startup_v, boot_stress_clocking_v and boot_switch_lv_stress
stay unmet at the fast corners. MS itself peaks at 1.18 to 1.20 V.

Design review finding 41 later traced the excess to nodes that these attempts did not touch, so
the three records no longer stand as the rows' out_of_reach. They are kept as history. Section
2.10 gives the repaired release chain and section 2.14 the drivers, each with its own records.

2.8 Measurement faults found while sizing
-----------------------------------------

Three faults of the switch bench's control code were caught before its final runs. ngspice's
compose read negative values as arithmetic and placed the low Ron points wrong, the droop missed
its factor of 1000 and printed V/us, and the low-power pedestal offsets had their signs turned,
which flipped only the printed slope.

2.9 Model bench lost its operating point with 39 samplers
---------------------------------------------------------

With the mirror unit in the same deck as the variant's 39 samplers, the model bench's operating
point needed source stepping at ff_hot, and its "singular matrix" warning was caught as a
failure. The mirror unit now runs in its own deck (model/unit.sp). At ff_hot the window of the
switch run also failed its settling test, because hot junctions leak 21 to 25 nA through the
tracking sampler. A straight line through the window's end currents is now taken off, with 2 %
of the peak allowed.

2.10 Clock edges kicked every node of the release chain past its rail
----------------------------------------------------------------------

Design review finding 41 traced the 1.387 V of the switch bench at ff_cold to XID2P, XNRP2 and
the devices on XP. Below those, about twenty further devices stood at 1.33 to 1.35 V on the same
bench: BOT, TRKN, TRKD, NORA and XP each passed their rail by 20 to 67 mV through the gate-drain
capacitance of the devices that drive them or that they drive, at a 50 ps edge, and the gate and
MIDP fell 19 mV below VSS as TRKB's fall released XM7's channel charge. The review's three changes
were tried on the staircase part of the switch bench alone, run by ngspice with signoff's start-up
file at ff_cold (schematic sampler), and the following table gives the cell's largest figure.

.. list-table::
   :header-rows: 1

   * - Change
     - Largest abs(Vgs), abs(Vgd) or abs(Vds) (V)
     - Largest device and cause
   * - as built
     - 1.387
     - XID2P, TRKD below VSS as BOT falls
   * - XID1N 1/0.13 um, the NOR's TRKD-gated PMOS at VDDL, 5 fF from XP to TP
     - 1.596
     - XNRP1, NORA floats once TRKD rises and takes XNRP2's channel charge
   * - XID1N 1/0.13 um and 5 fF from XP to TP, NOR as built
     - 1.424
     - XID2P, TRKN falls sooner, so XID2N lets go of TRKD while BOT still falls
   * - an inverter from TRKD in place of the NOR
     - 1.404
     - XID3N, BOT above VDDL as TRKD rises
   * - 20 kohm in series with TRK inside the cell
     - 1.422
     - XID1N, the slowed TRK kicked by BP through XM5A's channel
   * - hold capacitors, NOR and XID1N as built (kept)
     - 1.345
     - XNRP2 and the devices on the gate, a few mV each past the rail

The kept cell holds TRKN (20 fF) and BOT and TRKD (40 fF each) to VSS, NORA to VDDL (20 fF) and XP
to TP (15 fF), and cancels XM7's charge with 1 fF from TRK to MIDP, so the gate no longer falls
below VSS at turn-on (-5 mV). Each kick is a share of a 1.32 V edge set by a capacitance ratio, so a
larger hold capacitor makes it smaller but never zero, and at ff, where VDDL is itself 1.32 V, any
kick past a rail exceeds the limit. Even TRK, driven by the bench's ideal source through 20 ohm,
passes VDDL by 0.2 mV. boot_switch_lv_stress is 1.3448 V at ff_cold and 1.3436 V at ff_hot
(``signoff sim signoff/caspian.toml -D sampler=boot switch --corner ff_cold``, and ``--corner
ff_hot``, schematic sampler), and the four stress rows stay unmet without out_of_reach. The same
bench's run through caspian_ctrl gives 1.3468 V at ff_cold, with TRK and TRKB 26.8 mV above VDDL
and 23.3 mV below VSS. On the clocking bench at ff_hot the drivers give 1.3807 V in both modes and
the cell's own devices 1.3529 V (``clocking --corner ff_hot --at speed=0`` and ``speed=1``,
schematic sampler with the extracted core).

2.11 Parked clock drained the boosted island
--------------------------------------------

With the clock parked high at ff_hot the island lost about 14 nA (design review, finding 42), most
of it through the 4/0.13 um charger. The charger is now 8/0.4 um, and the droop of Vgs falls from
18.1 to 11.0 mV/us (switch bench, ff_hot) and is 10.5 mV/us on the clocking bench at ff_hot. A
longer XM7 was tried and leaks more in this kit, whose short devices have the higher threshold.
With TRK parked, SFP at 0.7 V and the device currents read at the end of 3 us at ff_hot (a deck of
the sampler alone, run by ngspice with signoff's start-up file), XM7 at 1 um wide carried 1.86 nA
at 0.13 um, 5.3 nA at 0.2 um, 12.7 nA at 0.5 um and 11.7 nA at 1 um, so it stays 1/0.13 um. The
rest of the loss is the charger (2.3 nA), XM7 and MS's own gate current (1.2 nA). A 4/0.4 um
charger leaked half as much but refilled the top plate too slowly at turn-on, and BP fell 0.1 V below
VSS (XM5A's Vgs 1.418 V at ff_hot). The longest high clock stop is set at 5 us, where the clocking
bench at ff_hot gives restart_error_lsb 0.052 LSB (fast mode) and 0.068 LSB (low-power mode), and the
largest forward bias of any junction of the cell 0.151 V and 0.145 V.

2.12 Turn-on race and the gate load of the charger
--------------------------------------------------

XM4 is now 1/0.13 um in place of 4/0.13 um, so the bottom plate rises slower than XMPP lifts the
gate (design review, finding 43). A stronger XMPP (1 um) was tried instead and pulled BP to
-0.15 V at turn-on at ff_hot (staircase deck as in section 2.10), so it was not kept. The longer
charger adds its gate to the gate node, and the charge ratio CB/(Cg + Cx) falls from 11.3 to 9.8
at ff_hot. boot_switch_vgs is 0.860 VDDL at ff_hot (switch bench), and the lowest Vgs 5 ns into a
track through caspian_ctrl is 0.865 VDDL in the fast mode and 0.861 VDDL in the low-power mode
(clocking bench, ff_hot). The charge that a turn-on returns to VDDL was not measured.

2.13 Hold rows with the switch's drain-source coupling
------------------------------------------------------

The kit's MOS model has no drain-source capacitance, so both samplers now carry an estimated
0.2 fF from each follower node to its held node (design review, finding 44), and the switch bench
reads the change of OUTP - OUTN as a vector difference. boot_switch_hold is 0.097 mV at ff_cold
(from 0.0001 mV), and hold_step on the bootstrapped variant 0.0788 mV at ff_hot and 0.0787 mV at
tt (``signoff sim signoff/caspian.toml -D sampler=boot holdstep --corner tt,ff_hot``, schematic
sampler with the extracted core).

2.14 caspian_ctrl's drivers pass the rails at ff
------------------------------------------------

With the cell repaired, TRK and TRKB from caspian_ctrl pass VDDL and VSS by up to 27 mV at ff,
through the gate-drain capacitance of the last inverters against their own on-resistance. Three
changes aimed at the drivers were each run on the switch bench's run through caspian_ctrl
(lv_stress_ctrl_v, ``signoff sim signoff/caspian.toml -D sampler=boot switch --corner ff_cold``)
and on the clocking bench (``clocking --corner ff_hot --at speed=1``), on copies of the tree with
the change, schematic sampler and caspian_ctrl with the extracted core. The following table gives
the figures. The clocking figures are the drivers' own devices, from the bench with its 10 ns step
limit and shortened run, before its operating point was given a start state.

.. list-table::
   :header-rows: 1

   * - Change
     - lv_stress_ctrl_v, ff_cold (V)
     - TRK above VDDL and below VSS, ff_cold (mV)
     - Drivers on the clocking bench, ff_hot (V)
   * - as built
     - 1.3468
     - 26.8 and 23.3
     - 1.3400
   * - u_gate sg13g2_nand2_1 in place of sg13g2_nand2_2
     - 1.3368
     - 16.1 and 13.5
     - 1.3338
   * - 500 ohm of rppd in series with TRK and TRKB inside caspian_buffer
     - 1.3419
     - 21.9 and 20.0
     - 1.339
   * - 40 fF from each of TRK and TRKB to VSS inside caspian_buffer
     - 1.3463
     - 26.3 and 23.6
     - 1.3398

None was kept. The weaker first stage gains 10 mV but still passes 1.32 V, because VDDL is itself
1.32 V at ff, and it moves the sampling edges of both variants, whose rows were not rerun with it.
The series resistor filters only the sampler's side, and the load does not change the ratio of
gate-drain current to on-resistance that sets the overshoot. The records are boot_drivers-1 to -3
among the attempt records.

The 1.3807 V of the clocking bench in section 2.10 came from its clock, which fell at 1 ns in one
step from an operating point that tracked with CB uncharged. That first hold edge also took the
gate 30 mV below VSS (XMTP and XM8P at 1.3518 V at ff_hot). The bench now starts in hold with CB
charged and runs its clock on 100 ps edges only. The row is then set by caspian_ctrl's TRKB
inverter and the XM7 that TRKB drives, 1.3466 V at ff_cold and 1.3401 V at ff_hot over both
modes, with the cell's own devices at 1.3414 V at most (XNRP2, ff_cold) (``signoff sim
signoff/caspian.toml -D sampler=boot clocking --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at
speed=0,1``, schematic sampler with the extracted core). The start-up bench, whose rails ramp with
PD high, gives 1.3471 V at ff_cold in the fast mode (``startup --corner ff_cold --at speed=1``),
set by the same inverters, with the cell's own devices at 1.3426 V (XNRP2). Its ff_hot and
low-power runs were not made. The powerdown bench still starts by tracking with CB uncharged and
gives 1.3495 V at ff_hot and 1.3492 V at ff_cold (``powerdown --corner ff_cold,ff_hot --at
speed=1``), set by XMTP and XM8P at that first hold edge, with the drivers at 1.3463 V.

boot_switch_lv_stress is out of reach with the records of section 2.10, and
boot_stress_clocking_v and boot_stress_startup_v with the driver records, because the drivers set
them and the cell's own share is the kick of that row. boot_stress_pd_v was left without
out_of_reach while the first hold edge from its bench's start state set it, and section 2.15
gives it the driver records once that start was mended.

2.15 Power-down bench tracked with CB uncharged
-----------------------------------------------

The powerdown bench of the variant held CLK high at its operating point, where no clock edge had
charged either CB, and its hold from 1 ns then took XMTP and XM8P to 1.3495 V at ff_hot at the
first hold edge. No product state gives that edge, because PD holds the switches in hold while the
rails come up, and the charger fills CB then. The bench now starts in hold with CLK low, so each CB
starts charged to VDDL, and the held nodes start from .ic. boot_stress_pd_v is then 1.3466 V at
ff_cold and 1.3400 V at ff_hot, set by caspian_ctrl's TRKB inverter and the XM7 that it drives on
the first rise of TRK, with the cell's own devices at 1.3411 V (XNRP2). pd_hold is 0.0081 mV at
ff_hot (``signoff sim signoff/caspian.toml -D sampler=boot powerdown --corner ff_cold,ff_hot,tt``,
schematic sampler with the extracted core, with ngspice's rshunt at 1e12 ohm).


2.16 Operating points that only a fallback found
------------------------------------------------

The fallback of section 2.6 ran wherever the DC solution failed: at ss_cold in most of the
variant's decks, and at tt in the switch bench's two hold-state runs. ngspice 45 runs its
transient operating point even without an optran line, so removing the line was not enough. The
configuration now gives every node 1e12 ohm to ground (rshunt, 1 pA/V) and sets optran with a
step of zero, which turns the transient operating point off, so a DC solution that fails stops
the run with "The operating point could not be simulated successfully". At 1e13 ohm the op
bench's hold-state operating point (its SFP capacitance) failed at ss_cold.

pdlimit_boot.sp, which set its own transient operating point at 20 ns steps, still failed at
ss_cold with rshunt alone: source stepping stopped at VDD 1.56 V on OUTP, a held node in
power-down whose only conductance at -20 C is leakage. Its held nodes now start at VSS by .ic,
which the figure does not see, since SFP sets it (0.998 V at ss_cold), and its ss_cold run fell
from 132 to 7 CPU seconds.

The op bench now reads every figure at the end of its own 1 us tracking transient, after a hold
phase from 1.1 to 30 ns. Step limits of 1, 5, 20 and 50 ns gave the same figures within 1e-6 mV
and 1e-5 mA at ss_cold, so it takes 20 ns. rshunt moves GP - VB from about 1e-5 mV to 0.049 mV
at every corner (the shunts on the nodes of Rb and GP draw about 25 pA through 2 Mohm), the same
on both sides, so it does not reach OUTP - OUTN. At ss_cold the fallback had left 0.153 mV.

rshunt also moved the steps of the power bench, and its low-power run on the transmission-gate
variant then stopped at 6.1 us at tt with "Timestep too small ... trouble with node ibias",
where it had passed. With trtol=1 in the deck both modes finished at tt on both variants: 2.47601
and 0.348909 mW against 2.47604 and 0.34885 mW before on the transmission gate, 2.49042 and
0.350982 mW against 2.48969 and 0.35082 mW on the bootstrapped variant (``signoff sim
signoff/caspian.toml -D sampler=S power --corner tt``). The cost rose from 506 to 722 CPU
seconds for the two runs of the transmission gate and from 554 to 953 for the bootstrapped
variant, so the power bench's step and trtol are worth a sweep of their own. These runs kept the
configuration's reltol of 1e-4, ahead of the deck's own 3e-4.
Outside the rows' corners, the bootstrapped variant's low-power power run and its startup_logic
run at ss_cold stopped the same way (at 9.3 us on IBIAS and at 8.39 us on ENLO) without trtol=1.

No run log of either variant held "Transient op" after the change. Every bench of both variants
was run at tt, and at ss_cold every bench but the transmission-gate variant's startup,
startup_logic, power, chain and model (``signoff sim signoff/caspian.toml -D sampler=S BENCH
--corner C``, mismatch with ``--samples 2``, schematic blocks with the extracted core). At tt
the row figures moved by at most 0.03 dB and 0.003 LSB, but for the transmission-gate variant's
chain SINAD (-0.32 dB in the low-power mode, +0.18 dB in the fast mode), which scatters by up to
0.35 dB between neighbouring steps at tt (caspian-driver: CI time, section 1.5).

2.17 Split-band transient stopped at the clock's edge
-----------------------------------------------------

The split-band check of the noise estimate (caspian-driver: noise, section 2) first started its
seeded noise sources at time zero. Their steps every 100 ps fell against the clock's edge at 1 ns
and the run stopped with "Timestep too small ... trouble with node vcbn#branch". The sources now
start 100 ns into the track. The follower's noise current was first sized from the single-ended
density at SFP at 20 MHz alone and read 205 uV above 20 MHz against 81.5 uV from .noise, because
that density falls by half up to 100 MHz and the independent currents of the two sides counted
the shared bias's noise as differential. The current is now sized so that SFP's impedance turns
it into the .noise of SFP - SFN over the band above 20 MHz.
