.. ============================================================================
.. layout.rst
.. Floorplan, matching and extracted figures of the drawn core
.. ============================================================================

===================
caspian_core layout
===================

1. Design
=========

caspian_core holds the follower pair (M1p, M1n), the bootstrap pair (M3p, M3n) and the mirror
with its select switches, keepers and rppd level shift. It is drawn by layout/caspian_core.py, a
klayout.db script that places IHP PCells from SG13_dev and draws its own wires. ``make layout``
writes build/layout/caspian_core.gds, and ``make layout-png`` draws doc/caspian_core_layout.png
from it. The schematic files of caspian_sf, caspian_boot and caspian_mirror give the finger counts
that are drawn, the junction areas and perimeters of the drawn strips, and the drawn dummies.

Every source and drain strip carries Metal1 over the height of its row, or up to the top of its
diffusion where the gate straps lie above the row. Each net of a row has a horizontal Metal2 bus
across the row, with Via1 on the strips of that net. The gates of each run of neighbouring fingers
on one net are joined by a poly strap, and each strap drops on Metal1 to a Metal2 gate bus on the
same side of the row. Two gate nets share one track where their buses do not meet (INP with GP,
INN with GN). Nets that leave their row rise on vertical Metal3 trunks over the right of the
array. The VSS port is on the switch row's VSS bus, which also lands on both sides of the
substrate ring, so the ring and the tap strips carry no DC current.

Besides the GDS, the script asserts two rules that no check of the kit sees, and it stops without
writing the GDS when either fails: the distance from N+ active to the nearest ptap (section 4) and
the DC current density of every strip, bus, trunk and via (section 5).

.. image:: caspian_core_layout.png
   :height: 600

2. Floorplan
============

The core is built in five rows inside one ring of ptap1 substrate taps, with a tap strip under
every row. Row F, which holds the followers, is split in two halves of 35 um about a tap strip
across its middle. The rows are listed from the bottom in the following table. The space between
a row and its tap strip is 1.2 um on the side without gate buses and 2.2 um (one gate track) or
3.1 um (two tracks) on the side with them.

.. list-table::
   :header-rows: 1
   :widths: 12 10 14 14 50

   * - Row
     - Height (um)
     - Gate oxide
     - Gate buses
     - Contents
   * - S
     - 22.5
     - thin, XKR thick
     - below
     - XKP and XKN, each in its own well tied to its source, XS9P and XS9N in one diffusion,
       XS1P and XS1N, XSR, XKR in its own well on IBIAS
   * - B
     - 24
     - thick
     - below
     - XB9P, XB9N, XB1P, XB1N and XBR, one finger each, and two edge dummies
   * - C
     - 54
     - thick
     - below
     - XCP and XCN about XCR, and two edge dummies
   * - F, lower half
     - 35
     - thick
     - below
     - eight fingers each of M1p and M1n between two edge dummies, then four fingers each of M3p
       and M3n between two edge dummies
   * - F, upper half
     - 35
     - thick
     - above
     - the same devices, with the follower groups in mirror image

The rppd XRLS (1 x 24 um, no bends) stands right of the ring beside row B. Its lower head lands on
the BOTTOM gate bus of row B and its upper head rises on Metal1 to the IBIAS gate bus of row C.

The drawn fingers are listed in the following table. W and L are those of the design, and the
finger counts are the ones given in the schematic files.

.. list-table::
   :header-rows: 1
   :widths: 24 18 8 12 12 26

   * - Device
     - W / L (um)
     - ng
     - Finger (um)
     - Strip (um)
     - Source, drain
   * - M1p, M1n
     - 560 / 0.9
     - 16
     - 35
     - 0.26
     - sources outside
   * - M3p, M3n
     - 200 / 0.45
     - 8
     - 25
     - 0.40
     - drains on VDD, shared
   * - XCP, XCN
     - 216 / 0.45
     - 4
     - 54
     - 0.40
     - drains (SFP, SFN) inside
   * - XCR
     - 10.8 / 0.45
     - 1
     - 10.8
     - 0.26
     -
   * - XB9P, XB9N
     - 216 / 0.5
     - 9
     - 24
     - 0.26
     - one diffusion per finger
   * - XB1P, XB1N
     - 24 / 0.5
     - 1
     - 24
     - 0.26
     -
   * - XBR
     - 12 / 0.5
     - 1
     - 12
     - 0.26
     -
   * - XS9P, XS9N
     - 45 / 0.13
     - 8
     - 5.625
     - 0.30
     - sources on VSS, shared
   * - XS1P, XS1N
     - 5 / 0.13
     - 1
     - 5
     - 0.30
     - source on VSS, shared
   * - XSR
     - 2.5 / 0.13
     - 1
     - 2.5
     - 0.26
     -
   * - edge dummies
     - 35 / 0.9, 25 / 0.45, 54 / 0.45, 24 / 0.5
     - 1
     - as the row
     - 0.26
     - every terminal on VSS

3. Matching
===========

The arrangement of each matched pair is given in the following table. A letter stands for one
diffusion island of the p side (A, P) or the n side (B, N).

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Pair
     - Arrangement
     - Property
   * - M1p, M1n
     - lower half: dummy, A B B A B A A B, dummy; upper half: dummy, B A A B A B B A, dummy; in
       two-finger groups
     - Common-centroid in both directions. Each half puts one A and one B next to the dummies,
       and every column holds one A and one B.
   * - M3p, M3n
     - in each half: dummy, one diffusion with fingers p p n n n n p p, dummy
     - Common-centroid. DP and DN each sit on two inner strips.
   * - XCP, XCN
     - dummy, P N, XCR, N P, dummy, in two-finger groups
     - Common-centroid about XCR.
   * - XB9, XB1, XBR
     - dummy, P N P N P N N P N, XB1P, XBR, XB1N, P N P P N P N P N, dummy
     - Interdigitated. The right half is the left half's mirror image with the sides swapped,
       and the weight-9 fingers of each side are common-centroid about XBR.
   * - XS9P, XS9N
     - one diffusion, eight fingers p then eight fingers n on shared VSS sources
     - Side by side. They are switches, not matched devices.

Every edge dummy ties its gate, source and drain through one Metal1 plate to the tap strip below
its row. LVS drops them, so they are simulated as drawn and compared as absent.

The Metal3 trunks of SFP and SFN are mirror images of each other. Each has BOTTOM on one side and
its own side's cascode node (CASP or CASN) on the other, with its own side's input trunk one
place further out, so both outputs see the same neighbours.

4. Substrate tap distance
=========================

The kit's latch-up rule LU.b asks that every point of N+ active in the p-substrate lie within
20 um of a ptap. The kit's DRC deck flags only islands lying wholly outside that distance, so a
long finger that reaches past it passes DRC. The script therefore asserts the rule from its own
placement. For every N+ diffusion island it draws, dummies included, it samples the island every
0.1 um with its edges, takes the distance of each point to the nearest ptap1 diffusion of the ring
and the tap strips, and prints the largest. If that exceeds 20 um, it stops with an error and
writes no GDS. The sampling can place the figure at most 0.07 um low.

The farthest point of each drawing is given in the following table. The previous drawing's figure
comes from the same computation run on its GDS.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Drawing
     - Farthest point (um)
     - Where
   * - 70 um follower fingers, no centre tap strip
     - 23.86
     - middle fingers of row F, about 245 um2 beyond 20 um
   * - 35 um follower fingers about a centre tap strip (``make layout``)
     - 19.60
     - middle of row F's upper half, at the centre of the array

The ring's sides lie more than 20 um from the centre of the array, so there the tap strips alone
must reach. A 35 um finger leaves 5 um for the spaces to the tap strips above and below it, which
the 1.2 um space and the two gate tracks (3.1 um) fit.

5. Current density
==================

The technology LEF of the kit's standard cells gives Metal1 1 mA/um of DC current, Metal2 and
Metal3 2 mA/um and a Via1 cut 0.4 mA. The core is held to half of each: 0.5 mA/um on Metal1,
1 mA/um on Metal2 and Metal3, and 0.2 mA a cut on Via1. The kit gives no Via2 figure, so Via2 is
held to the Via1 figure. DRC does not check current, so the script computes every density from
its own drawn widths and stops without writing the GDS if one exceeds its limit.

The currents are the drain currents at the operating point of the op bench in the fast mode at
the highest of the five corners, rounded up (ss_hot and ff_hot, ``signoff sim signoff/caspian.toml
op --corner C --at speed=1 --schematic`` at each corner, with the device currents printed from the
same netlist). They are 0.477 mA through M1, M3 and the cascode of each side, 0.429 mA through
the leg of weight 9, 0.048 mA through the leg of weight 1 and 0.025 mA through the reference. The
op bench gave idd_ma of 0.986 at ss_hot and 0.990 at ff_hot, the same on the extracted core.

A strip's current enters evenly along its diffusion and leaves at the one bus of its net in the
row, so the strip carries its fingers' current on the longer side of that bus. A bus carries at
most the larger of the currents that its strips push in and pull out, and a trunk carries the
running sum of its buses' currents up to the port, which is on the net's last bus. A Via1 group
carries its strip's current, and a Via2 group the current between its bus and the trunk.

The largest densities printed by ``make layout`` are given in the following table, one line per
net. The Metal1 columns give the narrowest DC strip of the net and the largest density on any of
its strips.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Net
     - Current (mA)
     - Metal1 narrowest (um)
     - Metal1 (mA/um)
     - Metal2 (mA/um)
     - Metal3 (mA/um)
     - Via1 (mA/cut)
     - Via2 (mA/cut)
   * - VDD
     - 0.954
     - 0.40
     - 0.256
     - 0.298
     - 0.596
     - 0.030
     - 0.060
   * - DP, DN
     - 0.477
     - 0.26
     - 0.173, 0.209
     - 0.149
     -
     - 0.030
     -
   * - SFP, SFN
     - 0.477
     - 0.26
     - 0.348
     - 0.298
     - 0.596
     - 0.060
     - 0.060
   * - CASP, CASN
     - 0.477
     - 0.26
     - 0.224
     - 0.298
     - 0.596
     - 0.030
     - 0.060
   * - SELP9, SELN9
     - 0.429
     - 0.26
     - 0.357
     - 0.268
     - 0.536
     - 0.027
     - 0.054
   * - SELP1, SELN1
     - 0.048
     - 0.26
     - 0.160
     - 0.030
     - 0.060
     - 0.012
     - 0.006
   * - BOTTOM
     - 0.025
     - 0.26
     - 0.096
     - 0.042
     - 0.031
     - 0.006
     - 0.013
   * - CASR
     - 0.025
     - 0.26
     - 0.060
     - 0.016
     - 0.031
     - 0.006
     - 0.003
   * - SELR
     - 0.025
     - 0.26
     - 0.096
     - 0.016
     - 0.031
     - 0.006
     - 0.003
   * - IBIAS
     - 0.025
     - 0.60
     - 0.042
     - 0.042
     -
     - 0.025
     -
   * - VSS
     - 0.979
     - 0.26
     - 0.278
     - 0.612
     -
     - 0.027
     -
   * - Limit
     -
     -
     - 0.5
     - 1.0
     - 1.0
     - 0.2
     - 0.2

The worst Metal1 figure is 0.357 mA/um, on the drain strips of XS9. XS9 is drawn in eight
fingers of 5.625 um a side, so no strip carries more than two fingers' current. The cascode and
bootstrap strips are 0.40 um wide and the select-row strips 0.30 um, and the cascode row's buses
are ordered so that the SFP and SFN buses cross the drain strips near their middle. The worst
Metal2 figure is 0.612 mA/um on the switch row's VSS bus, which carries the whole VSS current to
the port, and the worst Metal3 figure 0.596 mA/um on the trunks of SFP, SFN, CASP, CASN and VDD.
The worst via groups carry 0.060 mA a cut on Via1 and on Via2.

6. Area and wiring
==================

The area of the cell's bounding box is 10,416 um2 (53.07 x 196.26 um), and Magic extracts
856.8 fF of wiring capacitance, both from ``signoff run signoff/caspian_core.toml -j 2`` on the
drawn layout. The largest wiring loads are listed in the following table, summed per net from
the extracted netlist of the same run.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Net
     - Total (fF)
     - Of which to the other side (fF)
   * - SFP
     - 125.7
     - 20.9
   * - SFN
     - 123.4
     - 20.9
   * - INP
     - 106.1
     -
   * - INN
     - 106.5
     -
   * - DP
     - 83.0
     -
   * - DN
     - 81.5
     -

Against the single row of 70 um fingers (84.2 fF on INP and 57.4 fF on DP), each input carries
about 22 fF more and DP and DN about 26 fF more. Splitting row F added the Metal3 trunks of INP,
INN, GP, GN, DP, DN and VDD and a second set of buses for each of them, and the bootstrap strips
are wider.

7. Verification
===============

``signoff run signoff/caspian_core.toml -j 2`` gives the results in the following table. Its DRC
runs the kit's KLayout deck with the extra rules. Density and antenna rules are not run on this
cell, and neither the tap distance of section 4 nor the current density of section 5 is checked
by it.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Check
     - Result
   * - drc
     - no violation
   * - lvs
     - 33 devices (21 and the 12 dummies) and 11 ports match. DP and DN are labelled as well.
   * - pex
     - 856.8 fF of wiring, capacitance only
   * - spec
     - bw_fast met at the five corners (section 8)
   * - faults
     - the planted fault is caught by lvs (section 10)
   * - verdict
     - SIGNOFF PASS

8. Bandwidth
============

The fast-mode bandwidth of the core, driven from 500 ohm per leg into caspian_bias and
caspian_sampler, is given in the following table against the specification's 150 MHz. The
extracted figures come from ``signoff run signoff/caspian_core.toml -j 2``, and the schematic
figures from ``signoff sim signoff/caspian_core.toml core --corner C --schematic``.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - bw_fast, extracted (MHz)
     - 257.9
     - 219.5
     - 211.2
     - 286.9
     - 268.0
   * - bw_fast, schematic (MHz)
     - 269.2
     - 226.3
     - 217.6
     - 301.5
     - 280.8

The extracted wiring lowers the bandwidth by 3 to 5 % at every corner. The worst corner is
ss_hot, 41 % above the limit.

9. Simulation cost
==================

signoff simulates each extracted finger as its own device, so the core has 113 device instances
extracted (12 of them dummies) against 33 in the schematic, and the drawing with 70 um follower
fingers had 71. The thd bench at tt, fast mode, was timed as the wall time of ``signoff sim
signoff/caspian.toml thd --corner tt -j 1`` with the extracted core and with ``--schematic``, twice
each, and once with the extracted core of the previous drawing, one run at a time while other
simulations held about five of the machine's eight cores. The results are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Netlist of the core
     - Wall time (s)
     - thd_db
     - hd2_db
   * - schematic
     - 76.1, 83.3
     - -85.81
     - -157.8
   * - extracted, 70 um follower fingers
     - 132.7
     - -85.70
     - -126.4
   * - extracted, as drawn
     - 179.1, 194.2
     - -85.83
     - -138.2

The extracted run costs 2.2 to 2.6 times the schematic one, against 1.6 to 1.7 times for the
previous drawing, and stays under the bound of three, so the fingers stay as drawn. The earlier
figures of 34.5 s extracted and 20.8 s on the schematic were taken before the thd bench last
changed and under another load, so only the ratios compare. HD2 stays far below THD because the
extracted sides are not exactly equal, and THD is within 0.02 dB of the schematic.

10. Planted fault
=================

tests/faults/core_dummy_wired.patch gives the left edge dummy of row F's lower half the nets of an
M1p finger (gate INP, strips SFP and DP), a slip that turns the dummy into a seventeenth M1p
finger. It is listed as a fault of signoff/caspian_core.toml whose build is ``make layout``, and
lvs must fail. The dummy carries no current in the script's tables, so the script's own checks
still pass and the GDS is written. ``signoff run signoff/caspian_core.toml -j 2`` reports it
caught by lvs, with XM1P 560 um wide in the schematic and 595 um in the layout.
