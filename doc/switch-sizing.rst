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
