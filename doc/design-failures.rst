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
