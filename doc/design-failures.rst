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

1.7 First core layouts failed three DRC rules
---------------------------------------------

The first drawn core passed LVS, but DRC in ``signoff run signoff/caspian_core.toml --only
drc,lvs`` found 24 TGO.e markers along the tops of the thick-oxide rows and one NW.e1 marker at
the well tap of XKR. The thick-oxide band of each row stopped 0.5 um below the next tap strip,
while the PCells' own ThickGateOx reaches 0.52 um past the gate ends, so slivers of 0.02 um stood
out between neighbouring islands. XKR's well enclosed its ntap by 0.4 um inside thick oxide,
where 0.62 um is needed. The row clearance below each tap strip was raised from 1.0 to 1.2 um and
the thick keeper's well margin was set to 0.62 um on every side. The next run found three NW.d
markers, because XKR's well then lay 0.18 um from the diffusion of XSR. Every keeper now has
1.5 um of space before its tap, and the same command reported no violation.

1.8 Buses short of their trunks after the trunks moved
------------------------------------------------------

The Metal3 trunks first stood in a channel left of the ring. Moving them over the right of the
array, where the cascode row leaves room, cut the area from 14,249 to 10,745 um2, but LVS then
found 38 nets in the layout against 22 in the schematic, and DRC found 160 V2.c1 markers at Via2
cuts with no Metal2 around them. Each Metal2 bus had been extended only leftwards to reach its
trunk. Every bus now spans its strips and its trunk, whichever side the trunk is on, and
``signoff run signoff/caspian_core.toml --only drc,lvs,pex`` matched 27 devices and 11 ports with
no DRC violation.
