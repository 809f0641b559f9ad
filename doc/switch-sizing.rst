.. ============================================================================
.. switch-sizing.rst
.. Sampling switch sizes and the runs behind them
.. ============================================================================

=======================
Sampling switch sizing
=======================

1. Design
=========

Each side of caspian_sampler connects its follower output (SFP, SFN) to a 1 pF cap_cmim load
(OUTP, OUTN) through a CMOS transmission gate of sg13_lv devices. The NMOS gate is driven by TRK
and the PMOS gate by TRKB, so the gate tracks while TRK is high. The switch PMOS well is tied to
its own follower node and never to VDDL, so no junction can feed VDDL from the follower stack
when VDDL is absent. Every figure in this note comes from the schematic with estimated wire and
well loads.

The devices of the OUTP side are listed in the following table. The OUTN side is its mirror
image (XMNN, XMPN, XMNDN, XMPDN, XMRN, XCN).

.. list-table::
   :header-rows: 1
   :widths: 8 14 14 5 22 37

   * - Device
     - Type
     - W / L (um)
     - ng
     - d g s b
     - Purpose
   * - XMNP
     - sg13_lv_nmos
     - 20 / 0.3
     - 4
     - OUTP TRK SFP VSS
     - Switch NMOS. At 0.3 um the reverse short-channel effect lowers its threshold, so it
       carries the lower half of the ss_cold range with less gate area than at 0.13 um.
   * - XMPP
     - sg13_lv_pmos
     - 44 / 0.15
     - 8
     - OUTP TRKB SFP SFP
     - Switch PMOS, sized for the Ron peak at ss_cold where both devices are weak.
   * - XMNDP
     - sg13_lv_nmos
     - 12 / 0.3
     - 2
     - OUTP TRKB OUTP VSS
     - Charge dummy, 0.6 of the switch width.
   * - XMPDP
     - sg13_lv_pmos
     - 26.4 / 0.15
     - 4
     - OUTP TRK OUTP OUTP
     - Charge dummy, 0.6 of the switch width, in its own well on the held node.
   * - XMRN
     - sg13_lv_pmos
     - 44 / 0.15
     - 8
     - OUTP VDDL SFN SFN
     - Well replica of XMPN, held off by VDDL, cancelling the hold-step coupling (section 5).
   * - XCP
     - cap_cmim
     - 25.8 x 25.8
     - 
     - OUTP VSS
     - Sampling capacitor, top plate on OUTP.

Every switch and replica has its held-node side on the inner diffusions, so the junction on the
held node is the smaller one. The dummies are 0.6 of the switch width rather than half, because at a 50 ps edge
the 1 pF load takes more than half of the channel charge (section 3). The PMOS dummy well sits on
the held node, so a follower step cannot reach the held charge through it. The estimated loads
are 20 fF of top plate and routing on each output, 12 fF of dummy well on each output, 20 fF of
switch and replica well plus 5 fF of routing on each follower node, and 10 fF on each of TRK and
TRKB.

2. Ron and pedestal against voltage
===================================

The switch bench measures Ron by forcing the output side 1 mV below the
follower side, from 0.2 V to 0.9 V in 50 mV steps, with TRK at VDDL and TRKB at 0 V. The held
pedestal is measured with the follower side driven from 150 ohm with 0.3 pF to ground, which
stands in for the follower output node. TRK and TRKB switch with 50 ps edges through 20 ohm, and
the pedestal is the change of the held voltage from 50 ps before the edge to 1.45 ns after it.
For the chosen size the bench simulates caspian_sampler itself. It prints ron_max_ohm, the
largest Ron from 0.25 V to 0.90 V on either side, and pedestal_max_mv and pedestal_span_mv, the
largest magnitude and the max minus min of the pedestal over the same range.

The chosen size gave the following figures (signoff sim, switch bench, at each corner,
schematic).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ron_max_ohm
     - 115.9
     - 342.4
     - 234.3
     - 64.3
     - 77.5
   * - pedestal_max_mv
     - 5.77
     - 4.79
     - 4.74
     - 7.12
     - 7.98
   * - pedestal_span_mv
     - 0.50
     - 0.53
     - 0.47
     - 0.94
     - 1.94

Ron stays under the 400 ohm budget at every corner. The 50 mV grid misses the top of the ss_cold
peak, which a 5 mV sweep of the same cell put at 348 ohm at 0.57 V (plain ngspice, ss_cold,
schematic). The single-ended pedestal span misses the 0.3 mV target at every corner over this
wide range. Its differential effect over each corner's own swing is given in section 4.

The bench also sweeps a candidate gate with equal L for both devices, with widths chosen at each
L for about 360 ohm at the worst corner, so that the pedestals compare at equal Ron. The
candidate has the same 0.6 dummies but no well replicas or estimated loads. Its sizes are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - L (um)
     - NMOS W (um), ng
     - PMOS W (um), ng
     - Gate area per side (um2)
     - Bench names
   * - 0.13
     - 60, 12
     - 84, 16
     - 18.7
     - l013
   * - 0.2
     - 24, 4
     - 50, 10
     - 14.8
     - l020
   * - 0.3
     - 18, 4
     - 48, 10
     - 19.8
     - l030
   * - 0.5
     - 18, 4
     - 56, 12
     - 37.0
     - l050
   * - 0.75
     - 24, 4
     - 72, 14
     - 72.0
     - l075
   * - 1.0
     - 30, 6
     - 88, 18
     - 118.0
     - l100
   * - 0.3 / 0.15 (chosen)
     - 20, 4
     - 44, 8
     - 12.6
     - cell

The candidates' largest Ron from 0.25 V to 0.90 V is given in ohm in the following table
(signoff sim, switch bench, at each corner, schematic).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - L (um)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 0.13
     - 61.1
     - 361.7
     - 148.5
     - 30.9
     - 28.7
   * - 0.2
     - 123.3
     - 346.4
     - 233.0
     - 73.4
     - 75.4
   * - 0.3
     - 165.7
     - 364.1
     - 291.8
     - 104.2
     - 113.3
   * - 0.5
     - 204.0
     - 374.3
     - 346.3
     - 133.5
     - 153.0
   * - 0.75
     - 216.3
     - 355.2
     - 353.0
     - 142.6
     - 168.7
   * - 1.0
     - 228.4
     - 359.9
     - 366.1
     - 150.1
     - 180.0

The candidates' pedestal from 0.25 V to 0.90 V is given in mV as largest magnitude / span in
the following table (signoff sim, switch bench, at each corner, schematic).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - L (um)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 0.13
     - 7.8 / 2.3
     - 5.9 / 1.1
     - 6.5 / 2.0
     - 9.4 / 3.0
     - 10.1 / 4.2
   * - 0.2
     - 13.4 / 4.0
     - 9.9 / 2.3
     - 11.0 / 3.4
     - 16.2 / 4.9
     - 18.0 / 6.8
   * - 0.3
     - 24.2 / 7.7
     - 17.6 / 4.3
     - 19.6 / 6.2
     - 29.9 / 10.2
     - 33.5 / 13.6
   * - 0.5
     - 49.5 / 17.6
     - 35.5 / 9.6
     - 39.8 / 13.4
     - 61.6 / 24.7
     - 69.4 / 31.5
   * - 0.75
     - 86.7 / 33.9
     - 62.5 / 18.3
     - 70.5 / 25.0
     - 106.9 / 47.9
     - 120.9 / 59.8
   * - 1.0
     - 126.8 / 54.4
     - 92.2 / 29.5
     - 104.2 / 39.5
     - 155.0 / 76.0
     - 175.4 / 93.3

3. Choice of size
=================

Ron at ss_cold peaks near 0.57 V, where the NMOS has little overdrive left and the PMOS, even
with its well on the follower side, has barely more. The peak lies inside the ss_cold low-power
range, so it sets the widths whichever voltage range is assumed for the other corners. A sweep
of each device alone (10 um, L from 0.13 um to 1 um, 25 mV steps, plain ngspice at the five
corners, schematic) was used to find the widths of least gate area that hold Ron under 370 ohm
at every corner from 0.25 V to 0.90 V. The least area, about 11.7 um2 per side, came with the
NMOS at 0.25 um to 0.3 um and the PMOS at 0.13 um to 0.15 um. The NMOS gains from its reverse
short-channel effect up to about 0.3 um, while the PMOS gains little from a longer L and loses
drive. An NMOS-dominant split does not close the window, because above about 0.6 V at ss_cold
only the PMOS conducts, so the PMOS width is fixed by the peak. The chosen 20/0.3 um NMOS and
44/0.15 um PMOS (12.6 um2 per side) leave about 13 % of Ron margin at ss_cold. Among the
equal-L candidates, 0.13 um and 0.2 um need more gate area for the same Ron, and L of 0.5 um or
more gives pedestal spans of 10 mV to 93 mV, so no long-L gate was taken.

The dummy width was set by a sweep of the gate alone (chosen sizes without replicas and
estimated loads, 150 ohm with 0.3 pF, plain ngspice, schematic). Over 0.25 V to 0.90 V, dummies
of half the switch width gave pedestal spans of 4.8 mV at tt, 2.8 mV at ss_cold and 7.6 mV at
ff_hot, and dummies of 0.6 gave 0.7 mV, 0.5 mV and 2.4 mV. At tt the 0.6 dummies gave spans of
0.5 mV to 1.3 mV with 0.2 pF to 0.4 pF on the follower node and with 30 ps to 150 ps edges, so the
choice holds over the likely range of the follower node and the logic's drivers.

4. Differential pedestal over the swing
=======================================

Only the part of the pedestal that differs between the two sides reaches the differential
sample. It was measured with a plain ngspice deck outside the project that drives SFP to the
common mode plus x and SFN to the common mode minus x, with x from -125 mV to +125 mV in 25 mV
steps, each through 150 ohm with 0.3 pF, and records the change of the held differential output
(schematic). The slope is given per volt of differential input.
The common modes are those of the architecture, section 3. The results are given in the
following table, with the straight-line part of the pedestal removed in the last column.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 18 16 18

   * - Corner
     - Mode
     - Common mode (V)
     - Span over the swing (mV)
     - Slope (mV/V)
     - Span less the line (mV)
   * - tt
     - fast
     - 0.55
     - 0.49
     - -1.13
     - 0.069
   * - tt
     - low power
     - 0.62
     - 0.66
     - -1.47
     - 0.077
   * - ss_cold
     - fast
     - 0.40
     - 0.47
     - -0.99
     - 0.028
   * - ss_cold
     - low power
     - 0.47
     - 0.79
     - -1.61
     - 0.014
   * - ff_hot
     - fast
     - 0.70
     - 0.38
     - 0.57
     - 0.092
   * - ff_hot
     - low power
     - 0.77
     - 0.87
     - 1.61
     - 0.065

The raw differential span misses the 0.3 mV target in every case. Most of it is a straight line,
a gain error of at most 0.16 %, which does not distort. The remainder is at most 0.092 mV.

5. Hold-step coupling
=====================

During a fast-mode hold the next pixel can step SFP by +250 mV and SFN by -250 mV. The switch
PMOS drain junction and its off-state capacitance couple the well step into the held node. Each
side therefore carries a copy of the other side's switch PMOS in the same well (XMRP in the SFP
well with its drain on OUTN, XMRN in the SFN well with its drain on OUTP), held off by VDDL.
The step then reaches both held nodes equally and cancels in the difference. The PMOS dummies
have no path to the follower nodes, because their wells and diffusions all sit on the held node.

The coupling was measured with a plain ngspice deck outside the project: the sampler alone, SFP
and SFN each driven through 150 ohm, track, hold, then a step of 250 mV per side with 1 ns
edges, in both directions. The figure is the change of the held differential output from just
before the step to 20 ns after it (schematic). Half an LSB is about 0.24 mV. The results are
given in the following table, the larger of the two step directions in each case.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Corner
     - Common mode (V)
     - With replicas (mV)
     - Without replicas (mV)
   * - tt
     - 0.55
     - 0.0037
     - 3.81
   * - tt
     - 0.62
     - 0.0031
     - not run
   * - ss_cold
     - 0.40
     - 0.0005
     - 3.66
   * - ss_cold
     - 0.47
     - 0.0005
     - not run
   * - ss_hot
     - 0.40
     - 0.017
     - not run
   * - ff_cold
     - 0.70
     - 0.012
     - not run
   * - ff_hot
     - 0.70
     - 0.044
     - not run

The architecture gives no common mode at ss_hot or ff_cold, so those runs used the ss_cold and
ff_hot values. The replicas also add their gates to VDDL. With VDDL at 0 V, TRK and TRKB at 0 V
and both follower nodes at 1.0 V, the current in VDDL was 0.86 nA at tt and 3.7 nA at ff_hot
(plain ngspice operating point, schematic), which is gate leakage.

6. Loads on the neighbouring blocks
===================================

The loads that the sampler presents are given in the following table, both sides together for
TRK and TRKB and one side for SFP (plain ngspice deck outside the project, schematic). The gate
figures are the charge drawn by one full edge through 20 ohm divided by VDDL, with the follower
nodes at the fast-mode common mode. The SFP figures are the imaginary admittance at 10 MHz,
with the held node held by an ideal source while tracking, so the 1 pF load is excluded.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Load (fF)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - TRK, charge per edge over VDDL
     - 132
     - 128
     - 132
     - 137
     - 141
   * - TRKB, charge per edge over VDDL
     - 145
     - 137
     - 140
     - 155
     - 159
   * - SFP, tracking, without Cs
     - 139
     - 133
     - 140
     - 137
     - 140
   * - SFP, holding
     - 118
     - 120
     - 127
     - 110
     - 117

At tt the small-signal capacitance at 10 MHz is 206 fF on TRK while it is high and 143 fF while
it is low, and 183 fF on TRKB while it is low and 180 fF while it is high. The sampler adds
about 0.14 pF to each follower node, which leaves about 0.26 pF of the 0.4 pF line of the
architecture, section 4, to the follower and the mirror.

7. What was not run
===================

The sampler stays schematic, so no layout, extraction or LVS exists for it, and the well and wire
loads are estimates. No mismatch run was made on the switch, and the Ron margin at the ss_cold
peak does not include threshold mismatch. The pedestal was measured with an ideal 150 ohm source
and 0.3 pF, not with the follower and mirror, and with ideal 50 ps edges, not with the logic's
drivers. The bench sweeps only equal-L candidates besides the chosen size. The swing analysis of
section 4 covers tt, ss_cold and ff_hot only, because the architecture gives no common mode at
ss_hot or ff_cold. The hold-step runs without replicas were made at tt and ss_cold in the fast
mode only. Bandwidth, THD and the held-sample figures of the whole chain are left to their own
benches.

8. Bootstrapped switch
======================

8.1 Design
----------

The second variant of caspian_sampler connects each follower output to its 1 pF load through
one sg13_lv NMOS (MS) whose gate is lifted above its source by a bootstrap capacitor (CB)
charged to VDDL during hold. While TRK is low, the charger XMTP joins CB's top plate to VDDL, XMBP
pulls its bottom plate to VSS, and the cascoded pair XM8/XM7 holds the gate at VSS. While TRK is
high, XM5A pulls the gate of XMPP down, XMPP places the top plate on the gate, and XM4 lifts the
bottom plate onto SFP, so the gate follows SFP at a nearly constant Vgs. XM6 and XM5B form an
inverter between the two plates that keeps XMPP on while the gate is high and turns it off once
the gate falls. BOT, the bottom plates' release, is the NOR of TRK and TRK delayed by two
inverters, so it falls with TRK's rise and rises only after the gates have fallen. Every figure
in this section comes from the schematic with estimated wire and well loads.

The devices of the OUTP side and the shared release are listed in the following table. The OUTN
side repeats the OUTP side with N names (GN, TN, BN, XN, MIDN).

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 5 24 33

   * - Device
     - Type
     - W / L (um)
     - ng
     - d g s b
     - Purpose
   * - XMSP
     - sg13_lv_nmos
     - 10 / 0.13
     - 2
     - OUTP GP SFP VSS
     - Switch, held node on the inner drains.
   * - XCBP
     - cap_cmim
     - 23 x 23
     -
     - TP BP
     - Bootstrap capacitor, 0.79 pF typical, top plate on TP.
   * - XMTP
     - sg13_lv_pmos
     - 8 / 0.4
     - 2
     - TP GP VDDL TP
     - Charger, on while the gate is low. Long for little leakage with the clock parked high.
   * - XMPP
     - sg13_lv_pmos
     - 0.5 / 0.13
     - 1
     - GP XP TP TP
     - Top plate onto the gate. Its current stays below the discharge current.
   * - XM6P
     - sg13_lv_pmos
     - 0.5 / 0.13
     - 1
     - XP GP TP TP
     - Turns XMPP off once the gate falls.
   * - XM5AP
     - sg13_lv_nmos
     - 1 / 0.13
     - 1
     - XP TRK BP VSS
     - Turns XMPP on at TRK's rise, stronger than XM6P.
   * - XM5BP
     - sg13_lv_nmos
     - 0.5 / 0.5
     - 1
     - XP GP BP VSS
     - Keeps XMPP on while the gate is high, weaker than XM6P.
   * - XM4P
     - sg13_lv_nmos
     - 1 / 0.13
     - 1
     - BP GP SFP VSS
     - Bottom plate onto SFP, narrow so that BP rises slower than the gate.
   * - XMBP
     - sg13_lv_nmos
     - 2 / 0.13
     - 1
     - BP BOT VSS VSS
     - Bottom plate to VSS in hold.
   * - XM8P
     - sg13_lv_nmos
     - 8 / 0.3
     - 2
     - GP VDDL MIDP VSS
     - Cascode of the gate discharge, gate on the inner drains.
   * - XM7P
     - sg13_lv_nmos
     - 1 / 0.13
     - 1
     - MIDP TRKB VSS VSS
     - Gate discharge, sets the discharge current.
   * - XID1N, XID1P
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.3 / 0.3, 0.3 / 0.13
     - 1
     - TRKN TRK
     - First delay inverter, weak.
   * - XID2N, XID2P
     - sg13_lv_nmos, sg13_lv_pmos
     - 2 / 0.13, 4 / 0.13
     - 1
     - TRKD TRKN
     - Second delay inverter, strong.
   * - XNRN1, XNRN2
     - sg13_lv_nmos
     - 1 / 0.13
     - 1
     - BOT TRK, BOT TRKD
     - NOR pull-downs.
   * - XNRP1, XNRP2
     - sg13_lv_pmos
     - 2 / 0.13
     - 1
     - NORA TRK, BOT TRKD
     - NOR pull-ups in series.
   * - XCTN, XCTD, XCBT
     - cap_cmim
     - 3.65 x 3.65, 5.16 x 5.16, 5.16 x 5.16
     -
     - TRKN, TRKD, BOT to VSS
     - Hold capacitors against clock-edge kicks, 20, 40 and 40 fF.
   * - XCNA
     - cap_cmim
     - 3.65 x 3.65
     -
     - NORA VDDL
     - Hold capacitor, 20 fF.
   * - XCXP
     - cap_cmim
     - 3.16 x 3.16
     -
     - XP TP
     - Holds XP against XM5AP's kick at TRK's rise, 15 fF.
   * - XCKP
     - cap_cmim
     - 0.82 x 0.82
     -
     - TRK MIDP
     - Cancels the charge that XM7P leaves on the gate as TRKB falls, 1 fF.

The estimated loads are those of the first cut with the bottom-plate load raised to 5 % of the
larger CB (40 fF on each of BP and BN), 12 fF on each top plate, 3 fF on each gate line, 20 fF on
each held node, 5 fF on each follower node and 10 fF on each of TRK and TRKB. The kit's MOS model
has no drain-source capacitance, so 0.2 fF from each follower node to its held node stands for
it until the switch cells are drawn and extracted.

8.2 Switch bench
----------------

The switch bench of the variant simulates caspian_sampler alone. TRK and TRKB are complementary
ideal sources with 50 ps edges through 20 ohm, and the clock runs at 40 MS/s with 12.5 ns of
track and of hold. Every tracking run starts with at least 20 ns of hold, because no operating
point holds CB's charge. The bench reads the corner from VDDL and the temperature and takes the
follower's common modes from the operating-point tables (caspian-driver: operating point,
section 1). Each mode's swing is its common mode plus and minus 0.15 V, which is the full-scale
125 mV with 25 mV of margin for mismatch and the input network. The bench holds three kinds of
run.

- Ron and Vgs. Each side is driven through 1 ohm, and its held node is forced 10 mV lower
  through 1 ohm. OUTP is placed on the fast-mode swing and OUTN on the low-power swing, at seven
  points each. The figures are read 10 ns into the second track, after a 12.5 ns hold, so they
  include any charge that CB has not recovered in the shortest hold. Ron is the voltage across
  the switch over its current, and Vgs is the gate over SFP.
- Staircase. 16 samples at 40 MS/s through the follower stand-in of section 2 (150 ohm with
  0.3 pF), SFP on the swing of each mode in turn and SFN mirrored about the common mode. One
  sample lies 0.36 V below the top of the low-power swing, so the next turn-on finds each held
  node 0.36 V away from its source. The pedestal is the change of each held node from 50 ps
  before TRK falls to 1.5 ns after it.
- Stops. DC inputs at the fast-mode common mode plus and minus 0.1 V, eight periods for the
  power, then TRK held high for 2 us, four samples at 40 MS/s, and TRK held low for 1 us. During
  the low stop SFP and SFN take a full-scale step of 0.25 V each with a 1 ns edge in each
  direction, and the held difference is read before each step and 20 ns after it.

The gate node and top plate load CB through Cg + Cx. By charge balance the slope of Vgs against
SFP is (Cx + Cg)/(CB + Cx + Cg), so the bench fits a line to the 14 points of both sides and
prints CB/(Cg + Cx) as (1 - slope)/slope. The slope sees the incremental capacitances only. The
channel charge of MS, which Vgs holds nearly constant, shows as an offset instead, so the bench
also prints the same ratio with every charge that CB gives up placed on the gate, (SFP + Vgs)/
(VDDL - Vgs), at its lowest point. The second figure is the stricter one.

Power is the VDDL power of the cell, the charge drawn from the follower side times VDD, and the
charge that TRK and TRKB take from their drivers times VDDL, over eight periods. Stress is the
largest magnitude of Vgs, Vgd and Vds of each sg13_lv device over the staircase and the stops, read from
its node voltages at every step.

8.3 Figures
-----------

The figures of the first cut, before the repairs of section 8.9, are given in the following
table (signoff sim signoff/caspian.toml -D sampler=boot switch --corner C, schematic).

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Ron, largest over both swings (ohm)
     - 86.2
     - 111.5
     - 125.2
     - 68.3
     - 83.0
   * - Ron departure from its common-mode value (%)
     - 4.8
     - 7.1
     - 5.8
     - 3.8
     - 3.3
   * - Vgs, lowest (V)
     - 1.089
     - 0.997
     - 0.991
     - 1.175
     - 1.150
   * - Vgs, lowest over VDDL
     - 0.908
     - 0.923
     - 0.918
     - 0.890
     - 0.871
   * - Slope of Vgs against SFP
     - 0.045
     - 0.039
     - 0.041
     - 0.052
     - 0.064
   * - CB/(Cg + Cx), from the slope
     - 21.2
     - 24.3
     - 23.6
     - 18.1
     - 14.7
   * - CB/(Cg + Cx), every charge on the gate
     - 16.1
     - 19.5
     - 19.0
     - 12.9
     - 11.3
   * - Pedestal, common part, largest (mV)
     - 12.5
     - 9.3
     - 9.4
     - 16.4
     - 16.2
   * - Differential pedestal span, fast / low power (mV)
     - 1.42 / 1.54
     - 1.53 / 1.61
     - 1.52 / 1.61
     - 1.24 / 1.39
     - 1.13 / 1.33
   * - Differential pedestal less its line, fast / low power (mV)
     - 0.047 / 0.007
     - 0.031 / 0.009
     - 0.035 / 0.007
     - 0.071 / 0.009
     - 0.068 / 0.010
   * - Held change after a full-scale step in hold (mV)
     - below 0.0001
     - below 0.0001
     - below 0.0001
     - 0.0001
     - 0.0002
   * - Power, VDDL / follower side / drive (uW)
     - 13.4 / 15.5 / 2.1
     - 10.0 / 12.5 / 1.7
     - 10.3 / 13.3 / 1.7
     - 17.4 / 18.9 / 2.5
     - 18.4 / 22.1 / 2.5
   * - Power of both switches at 40 MS/s (mW)
     - 0.031
     - 0.024
     - 0.025
     - 0.039
     - 0.043
   * - Gate droop with TRK held high (mV/us)
     - 0.94
     - 0.35
     - 0.64
     - 2.7
     - 18.1
   * - Held error of the sample that ends a 2 us stop (mV)
     - 0.0059
     - 0.0008
     - 0.0002
     - 0.0137
     - 0.0116
   * - Held error of the first sample after a 1 us stop with TRK low (mV)
     - 0.0001
     - 0.0002
     - 0.0011
     - 0.0003
     - 0.0001
   * - Gate during the stop with TRK low, highest (mV)
     - 1.4
     - 1.7
     - 2.0
     - 1.2
     - 1.5
   * - Stress, largest of any sg13_lv device (V)
     - 1.295
     - 1.256
     - 1.276
     - 1.387
     - 1.384

Ron, its flatness, Vgs, both CB ratios, the hold change and the power meet their budgets at every
corner. Ron rises by 7 % at most over a swing at ss_cold because Vgs falls with SFP at the slope
above and the body effect raises the threshold. The first cut's hold change had no drain-source
coupling of MS in it, which the device model lacks (section 8.9 gives the figure with it). The sample that ends a 2 us stop with TRK high
is already right, within 0.014 mV of the sample before the stop, although the gate droops by up to
18 mV/us at ff_hot, 36 mV over the stop. With TRK held low the gate stays within 2 mV of VSS, as it does while PD
is high. The stress figure misses the 1.32 V limit at ff_cold and ff_hot (section 8.5).

8.4 Choice of sizes
-------------------

MS was sized first. The first cut's 12 um switch gave 62 to 76 ohm at tt, half the budget, so it
was narrowed to 10 um, which leaves 125 ohm at ss_hot and lowers Cg and the pedestal. CB was then
set from the gate node it drives. At 20 um square with the 12 um switch, Vgs at ff_hot was only
0.836 VDDL, because the bcs corner makes CB 10 % smaller while the gate node is not. The narrower
switch and a 22 um CB gave 0.885 VDDL, and 23 um brings the charge-based ratio above 11 at
ff_hot (11.3). A larger CB raises the gate and the stress, so no more was taken.

The gate's edges set the next sizes. At turn-off XMPP must not keep the top plate joined to the
falling gate, or the gate discharge drains CB, pulls the floating bottom plate below VSS and
forward-biases the charger's source into the top-plate well. XMPP is therefore kept weak (0.5 um)
so that its current is smaller than the discharge current set by XM7 (1 um), and XM5B is long and
narrow so that XM6 turns XMPP off as soon as the gate leaves the top plate. XM6 in turn must lose
to XM5A at turn-on, when both are on. With these sizes the gate falls to 0.3 V above SFP within
0.12 ns (ff_cold) to 0.21 ns (ss_cold) of TRK's fall, and reaches 90 % of its Vgs within 0.83 ns
(ff_cold) to 1.8 ns (ss_cold) of TRK's rise, which is inside the 12.5 ns track (plain ngspice, a
staircase deck outside the project with the bench's edges and follower stand-in, schematic). A weak XMPP also lets XM4 keep up with the rising gate, so the
bottom plate dips at most 31 mV below VSS at turn-on at the fast corners, against 88 mV at ff_cold
with a 1 um XMPP (switch bench, schematic).

XM8 is wide and 0.3 um long, where the reverse short-channel effect lowers its threshold, so that
MIDP stays high while XM7 discharges the gate. Its Vds then peaks at 1.31 V at ff_hot at the top of
the low-power swing, where the gate starts from 2.07 V. With the first cut's equal 4 um pair, XM7
pulled MIDP down before the gate fell and XM8 saw 1.54 V at tt (plain ngspice, the staircase deck,
schematic).

The release must rise after the gate has fallen. The first cut's 0.5 um long inverters overshot
their outputs by up to 0.47 V at tt, through the channel charge of the long devices (plain ngspice,
the staircase deck, schematic). The chosen chain has
a weak first stage whose output rises slowly into the strong second stage's gates, and BOT crosses
VDDL/2 when the gate is 0.06 V (ff_cold) to 0.21 V (ss_cold) below SFP (plain ngspice, the
staircase deck, schematic). The bench prints the largest Vgs of the input-side NMOS while BOT is
above VDDL/2, 0.12 V at tt and 0.27 V at ff_hot, below that device's threshold at every corner.
It occurs at turn-off, where BOT already pulls the bottom plate down while the gate is still
falling.

The top-plate wells are forward-biased by at most 0.115 V by the charger's VDDL source (ff_hot),
by 0.045 V by XP and by 0.003 V by the gate, and the well never falls below VSS. The bottom plate
falls at most 81 mV below VSS (ss_cold), at the start of a track.

8.5 Stress
----------

At tt, ss_cold and ss_hot every sg13_lv device of the cell stays within 1.32 V, the largest being
XM8's Vds (1.295 V at tt). At ff_cold and ff_hot, where VDDL is itself 1.32 V, the limit is
exceeded by 37 mV to 67 mV at the clock edges, by the largest devices in the following table
(signoff sim signoff/caspian.toml -D sampler=boot switch --corner ff_cold,ff_hot, schematic).

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 56

   * - Device and voltage
     - ff_cold (V)
     - ff_hot (V)
     - Cause
   * - XID2P, Vds
     - 1.387
     - 1.384
     - TRKD dips below VSS at TRK's rise, through the second inverter's gate-drain capacitance.
   * - XNRP2, Vgs
     - 1.362
     - 1.359
     - NORA and BOT rise above VDDL at TRK's rise, through the NOR's gate-drain capacitance.
   * - XMPP, XM6P, XM5BP, Vgd
     - 1.358
     - 1.357
     - XP rises above VDDL at TRK's rise while the gate is at VSS, through XM5A's gate-drain
       capacitance.
   * - MS, Vgs and Vgd
     - 1.197
     - 1.178
     - Largest at turn-on with the held node 0.36 V away; within the limit.

Each is a Miller overshoot of a node that a device holds at a rail while a 50 ps clock edge
passes it, by 3 % to 5 % of the swing. Every static voltage is within the limit. The analysis and
the attempts behind this miss are given in the design failures.

The gate of MS, and with it the gates of XM4 and XM5B, rises to SFP plus Vgs while their channels
are inverted, so their gate-to-bulk voltage reaches 2.07 V at ff_hot by design. The junctions of
the gate line, the top-plate well and XP to the substrate are reverse-biased by up to 2.07 V,
2.07 V and 1.35 V. The bench prints these beside the stress figure and does not judge them.

8.6 Charge dummies
------------------

Because Vgs is nearly constant, the pedestal of MS is mostly common-mode, 9 mV to 16 mV. The
differential pedestal changes by 1.1 mV to 1.6 mV over a swing, almost all of it a straight line
of -3.9 mV/V to -5.4 mV/V against SFP less its common mode (a gain error of 0.27 % at most), which
does not distort. Less its line it is at most 0.071 mV, below the 0.3 mV target of the held-sample budget,
so no charge dummies were added.

8.7 Step limits
---------------

The bench takes a 10 ps step limit on the staircase (tmax, four times as much on the Ron runs) and
100 ps on the stops (tmaxc). The figures that moved are given in the following table
(signoff sim signoff/caspian.toml -D sampler=boot switch --corner C --at tmax=... or
--at tmaxc=..., schematic, two runs at once, seconds of wall time a run).

.. list-table::
   :header-rows: 1

   * - Step limits
     - Corner
     - Pedestal span, fast (mV)
     - Less its line (mV)
     - Stress (V)
     - Power (mW)
     - Seconds
   * - tmax 5 ps
     - tt
     - 1.4164
     - 0.0468
     - 1.2967
     - 0.03104
     - 41
   * - tmax 10 ps (chosen)
     - tt
     - 1.4192
     - 0.0467
     - 1.2949
     - 0.03104
     - 28
   * - tmax 20 ps
     - tt
     - 1.4366
     - 0.0432
     - 1.2952
     - 0.03104
     - 21
   * - tmax 5 ps
     - ff_hot
     - 1.1242
     - 0.0684
     - 1.3837
     - 0.04292
     - 42
   * - tmax 10 ps (chosen)
     - ff_hot
     - 1.1291
     - 0.0682
     - 1.3837
     - 0.04292
     - 29
   * - tmax 20 ps
     - ff_hot
     - 1.1795
     - 0.0674
     - 1.3837
     - 0.04292
     - 23
   * - tmaxc 50 ps
     - tt
     - 1.4192
     - 0.0467
     - 1.2949
     - 0.03116
     - 38
   * - tmaxc 200 ps
     - tt
     - 1.4192
     - 0.0467
     - 1.2949
     - 0.03091
     - 25
   * - tmaxc 50 ps
     - ff_hot
     - 1.1291
     - 0.0682
     - 1.3837
     - 0.04305
     - 41
   * - tmaxc 200 ps
     - ff_hot
     - 1.1291
     - 0.0682
     - 1.3837
     - 0.04270
     - 24

A 20 ps limit moved the fast pedestal span by 4.5 % at ff_hot and its residue by 7.5 % at tt,
while 10 ps stayed within 0.5 % of 5 ps. On the stops 100 ps moved the power by at most 0.4 %
against 50 ps, and 200 ps moved it by up to 0.5 % more, so the bench keeps 10 ps and 100 ps. Ron, Vgs and the
CB ratios moved by under 0.2 % over the sweep. A run takes 26 s to 30 s at each corner, two at once.

8.8 What was not run
--------------------

The switch bench judges the cell on ideal 50 ps edges. Its run through caspian_ctrl's drivers is
printed apart and judged by no row, and ss_hot was not run after the repairs. The follower is
the stand-in of section 2, and the common modes come from the operating-point tables, not from a
follower in the bench. No mismatch run was made, so the 25 mV margin on each swing is an
allowance, not a result. The slope-based CB ratio assumes both sides equal, because it fits the
points of both. The cell's layout is not drawn, so every load on its nodes is an estimate. THD,
bandwidth and the held samples of the whole chain are left to their own benches.

8.9 Repaired cell
-----------------

After the design review (findings 41 to 44) the release chain and XP carry hold capacitors, the
charger is 8/0.4 um, XM4 is 1/0.13 um and 1 fF from TRK cancels XM7's charge at turn-on
(design failures, sections 2.10 to 2.13). The figures are given in the following table
(signoff sim signoff/caspian.toml -D sampler=boot switch --corner C, schematic, no transient
operating point in any run). The driver rows come from the bench's run through caspian_ctrl.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ff_cold
     - ff_hot
   * - Ron, largest over both swings (ohm)
     - 90.4
     - 119.5
     - 70.6
     - 84.6
   * - Ron departure from its common-mode value (%)
     - 5.1
     - 7.6
     - 4.0
     - 3.2
   * - Vgs, lowest over VDDL
     - 0.887
     - 0.902
     - 0.872
     - 0.860
   * - CB/(Cg + Cx), every charge on the gate
     - 12.4
     - 14.5
     - 10.5
     - 9.8
   * - Pedestal, common part, largest (mV)
     - 11.2
     - 8.5
     - 14.7
     - 14.7
   * - Held change after a full-scale step in hold (mV)
     - 0.097
     - 0.097
     - 0.097
     - 0.097
   * - Power of both switches at 40 MS/s (mW)
     - 0.043
     - 0.034
     - 0.051
     - 0.055
   * - Gate droop with TRK held high (mV/us)
     - 0.82
     - 0.37
     - 2.1
     - 11.0
   * - Stress, largest of any sg13_lv device, ideal drive (V)
     - 1.264
     - 1.225
     - 1.345
     - 1.344
   * - Stress through caspian_ctrl (V)
     - 1.256
     - 1.213
     - 1.347
     - 1.341
   * - TRK or TRKB past VDDL through caspian_ctrl (mV)
     - 30.1
     - 60.6
     - 26.8
     - 20.6
   * - Vgs 10 ns into each track through caspian_ctrl, lowest over VDDL
     - 0.885
     - 0.899
     - 0.870
     - 0.858
   * - Gate to bulk of MS, largest (V)
     - 1.90
     - 1.74
     - 2.01
     - 2.05

The held change is now set by the estimated 0.2 fF across each switch and is the same at every
corner. The longer charger adds gate area to the gate node, so Vgs at ff_hot is 0.860 VDDL
against 0.871 for the first cut. The stress still passes 1.32 V at ff_cold and ff_hot by up to
25 mV, each figure a clock-edge kick through a capacitance ratio on a node held at a rail that is
itself 1.32 V. The largest gate-to-bulk figure of the variant is 2.05 V on this bench at ff_hot.
Each run takes 71 s to 87 s of CPU, against 31 s at ff_cold before the run through caspian_ctrl
was added, whose cells stay in the deck for every analysis.

8.10 Clocking bench step limit and reltol
-----------------------------------------

The clocking bench had run at a 1 ns step limit with signoff's reltol of 1e-4, and cost about
150 s of CPU a run at ff_hot. Its clock had fallen at 1 ns in one step, and the sweep below
ran with that edge on 100 ps, as every later edge is. After the low stop it runs 4 periods before the tone (nafter), where the
timing had run 71, and 4 between the stops (nmid, was 12) and 20 before the high stop (nrun, was
60). The 5 us high stop, the 2 us low stop and the 20 periods of the tone are unchanged. A
deck's own ``.options reltol`` after signoff's line takes effect, as the CPU seconds below show.

The sweep is given in the following table (``signoff sim signoff/caspian.toml -D sampler=boot
clocking --corner C --at speed=1``, schematic sampler and caspian_ctrl with the extracted core, on
copies of the tree with the step limit and reltol set in the deck). Full is the run as it was with
the new first edge, short the shortened run. Each move is against the reference of its corner
(the short run at 1 ns and 1e-4; the full runs against the full run at 1 ns), over every figure
the bench prints in volts. The limits are 0.1 LSB for restart_error_lsb, 1 mV for the stress and
junction figures and 0.002 VDDL for boot_track_vgs. CPU seconds are ngspice's analysis time with
two runs at once on a machine shared with other work, so they vary by about 10 %.

.. list-table::
   :header-rows: 1

   * - Step limit
     - reltol
     - Run
     - Corner
     - boot_stress_v (V)
     - restart_error_lsb (LSB)
     - boot_junction_forward_v (V)
     - boot_track_vgs (VDDL)
     - Largest move of any other figure
     - CPU (s)
   * - 1 ns
     - 1e-4
     - full
     - ff_hot
     - 1.3492
     - 0.0524
     - 0.1514
     - 0.8647
     - reference
     - 170
   * - 5 ns
     - 1e-4
     - full
     - ff_hot
     - 1.3492
     - 0.0535
     - 0.1514
     - 0.8647
     - 0.7 mV
     - 156
   * - 5 ns
     - 3e-4
     - full
     - ff_hot
     - 1.3496
     - 0.0527
     - 0.1496
     - 0.8648
     - 2.1 mV
     - 122
   * - 5 ns
     - 1e-3
     - full
     - ff_hot
     - 1.3493
     - 0.0533
     - 0.1474
     - 0.8647
     - 9.3 mV
     - 96
   * - 1 ns
     - 1e-4
     - short
     - ff_hot
     - 1.3492
     - 0.0524
     - 0.1514
     - 0.8647
     - none
     - 67
   * - 5 ns
     - 1e-4
     - short
     - ff_hot
     - 1.3492
     - 0.0535
     - 0.1514
     - 0.8647
     - 0.7 mV
     - 60
   * - 10 ns (kept)
     - 1e-4
     - short
     - ff_hot
     - 1.3492
     - 0.0535
     - 0.1514
     - 0.8647
     - 0.7 mV
     - 63
   * - 10 ns
     - 2e-4
     - short
     - ff_hot
     - 1.3494
     - 0.0524
     - 0.1494
     - 0.8647
     - 2.0 mV
     - 57
   * - 5 ns
     - 3e-4
     - short
     - ff_hot
     - 1.3496
     - 0.0527
     - 0.1496
     - 0.8648
     - 2.1 mV
     - 50
   * - 10 ns
     - 3e-4
     - short
     - ff_hot
     - 1.3496
     - 0.0527
     - 0.1496
     - 0.8648
     - 2.1 mV
     - 58
   * - 5 ns
     - 5e-4
     - short
     - ff_hot
     - 1.3495
     - 0.0555
     - 0.1494
     - 0.8647
     - 4.4 mV
     - 55
   * - 1 ns
     - 1e-4
     - short
     - ss_cold
     - 1.1462
     - 0.0029
     - 0.1228
     - 0.9055
     - reference
     - 91
   * - 10 ns (kept)
     - 1e-4
     - short
     - ss_cold
     - 1.1462
     - 0.0102
     - 0.1225
     - 0.9055
     - 0.4 mV
     - 77

Shortening the run moved no figure by more than 2e-6 LSB. Any reltol above 1e-4 moved the
junction figure, the cell's stress figures and the track_n inverter's by 1.4 mV to 9 mV, so
reltol stays at 1e-4, and the step limit is 10 ns, the largest tried. The sweep ran with the
operating point tracking, where each gate, its top plate and NORA float, and at ss_cold ngspice
fell back to its transient operating point. The bench now starts in hold with each CB charged and
the held nodes from .ic, so no run falls back. With a start state of that kind (rshunt and the
gates at VDDL) the bench at ff_hot in the fast mode moved by at most 0.7 mV and 0.001 LSB from
10 ns to 1 ns (68 s of CPU at 1 ns). The ten runs of the final bench at the five corners and both
speeds took 66 s to 76 s of CPU each, two at a time on the shared machine (``signoff sim
signoff/caspian.toml -D sampler=boot clocking --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at
speed=0,1 -j 2``), against about 150 s before.
