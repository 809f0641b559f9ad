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

Every source and drain strip carries Metal1 over the height of its row. Each net of a row has a
horizontal Metal2 bus across the row, with Via1 on the strips of that net. The gates of an island
are joined by a poly strap below it (above it for GN), and each strap drops to a Metal2 gate bus
under the row. Nets that leave their row rise on vertical Metal3 trunks at the right of the array,
where the cascode row leaves room. SFP and SFN each run between two bias trunks (IBIAS, BOTTOM,
CASR) rather than side by side.

.. image:: caspian_core_layout.png
   :height: 600

2. Floorplan
============

The core is built in four rows inside one ring of ptap1 substrate taps, with a tap strip under
every row. The rows are listed from the bottom in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 12 18 62

   * - Row
     - Height (um)
     - Gate oxide
     - Contents
   * - S
     - 22.5
     - thin, XKR thick
     - XKP and XKN, each in its own well tied to its source, XS9P and XS9N, XS1P and XS1N, XSR,
       XKR in its own well on IBIAS
   * - B
     - 24
     - thick
     - XB9P, XB9N, XB1P, XB1N and XBR, one finger each, and two edge dummies
   * - C
     - 54
     - thick
     - XCP and XCN about XCR, and two edge dummies
   * - F
     - 70
     - thick
     - M1p and M1n between two edge dummies, M3p and M3n beside them

The rppd XRLS (1 x 24 um, no bends) stands right of the ring beside row B. Its lower head lands on
the BOTTOM gate bus of row B and its upper head rises on Metal1 to the IBIAS gate bus of row C.

The drawn fingers are listed in the following table. W and L are those of the design, and the
finger counts are the ones given in the schematic files.

.. list-table::
   :header-rows: 1
   :widths: 26 20 10 18 26

   * - Device
     - W / L (um)
     - ng
     - Finger (um)
     - Source, drain
   * - M1p, M1n
     - 560 / 0.9
     - 8
     - 70
     - sources outside
   * - M3p, M3n
     - 200 / 0.45
     - 4
     - 50
     - drains on VDD, shared
   * - XCP, XCN
     - 216 / 0.45
     - 4
     - 54
     - drains (SFP, SFN) inside
   * - XCR
     - 10.8 / 0.45
     - 1
     - 10.8
     -
   * - XB9P, XB9N
     - 216 / 0.5
     - 9
     - 24
     - one diffusion per finger
   * - XB1P, XB1N
     - 24 / 0.5
     - 1
     - 24
     -
   * - XBR
     - 12 / 0.5
     - 1
     - 12
     -
   * - XS9P, XS9N
     - 45 / 0.13
     - 2
     - 22.5
     - sources on VSS, shared
   * - XS1P, XS1N
     - 5 / 0.13
     - 1
     - 5
     - source on VSS, shared
   * - edge dummies
     - 70 / 0.9, 54 / 0.45, 24 / 0.5
     - 1
     - as the row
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
     - dummy, A B B A B A A B, dummy, in two-finger groups
     - Common-centroid. ABBA BAAB puts one A and one B next to the dummies, so SFP and SFN have
       the same neighbours.
   * - M3p, M3n
     - one diffusion, fingers p p n n n n p p
     - Common-centroid. DP and DN each sit on two inner strips.
   * - XCP, XCN
     - dummy, P N, XCR, N P, dummy, in two-finger groups
     - Common-centroid about XCR.
   * - XB9, XB1, XBR
     - dummy, P N P N P N N P N, XB1P, XBR, XB1N, P N P P N P N P N, dummy
     - Interdigitated. The right half is the left half's mirror image with the sides swapped,
       and the weight-9 fingers of each side are common-centroid about XBR.
   * - XS9P, XS9N
     - one diffusion, fingers p p n n on shared VSS sources
     - Side by side. They are switches, not matched devices.

Every edge dummy ties its gate, source and drain through one Metal1 plate to the tap strip below
its row. LVS drops them, so they are simulated as drawn and compared as absent.

4. Area and wiring
==================

The area of the cell's bounding box is 10,745 um2 (52.97 x 202.86 um), and Magic extracts
695.4 fF of wiring capacitance, both from ``signoff run signoff/caspian_core.toml`` on the drawn
layout. The largest wiring loads are listed in the following table, summed per net from the
extracted netlist of the same run.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Net
     - Total (fF)
     - Of which to the other side (fF)
   * - SFP
     - 114.0
     - 19.3
   * - SFN
     - 111.6
     - 19.3
   * - INP
     - 84.2
     -
   * - INN
     - 85.2
     -
   * - DP
     - 57.4
     -
   * - DN
     - 56.3
     -

5. Verification
===============

``signoff run signoff/caspian_core.toml`` gives the results in the following table. Its DRC runs
the kit's KLayout deck with the extra rules. Density and antenna rules are not run on this cell.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Check
     - Result
   * - drc
     - no violation
   * - lvs
     - 27 devices (21 and the six dummies) and 11 ports match. DP and DN are labelled as well.
   * - pex
     - 695.4 fF of wiring, capacitance only
   * - spec
     - bw_fast met at the five corners (section 6)
   * - faults
     - the planted fault is caught by lvs (section 8)
   * - verdict
     - SIGNOFF PASS

6. Bandwidth
============

The fast-mode bandwidth of the core, driven from 500 ohm per leg into caspian_bias and
caspian_sampler, is given in the following table against the specification's 150 MHz. The
extracted figures come from ``signoff run signoff/caspian_core.toml``, and the schematic figures
from ``signoff sim signoff/caspian_core.toml core --corner C --schematic``.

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
     - 262.8
     - 225.3
     - 214.7
     - 292.6
     - 272.9
   * - bw_fast, schematic (MHz)
     - 267.5
     - 227.9
     - 217.4
     - 298.7
     - 278.3

The extracted wiring lowers the bandwidth by 1 to 2% at every corner. The worst corner is
ss_hot, 43% above the limit.

7. Simulation cost
==================

signoff simulates each extracted finger as its own device, so the core has 71 device instances
extracted (six of them dummies) against 27 in the schematic. The thd bench at tt, fast mode, was timed as the wall time of
``signoff sim signoff/caspian.toml thd --corner tt`` (extracted core) and of the same command with
``--schematic``, twice each. The results are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Netlist of the core
     - Wall time (s)
     - thd_db
     - hd2_db
   * - schematic
     - 20.8, 20.5
     - -85.70
     - -157.9
   * - extracted
     - 34.5, 35.0
     - -85.70
     - -126.4

The extracted run costs 1.7 times the schematic one, under the bound of three, so the fingers
stay as drawn. HD2 rises from numerical noise to -126 dBc because the extracted sides are not
exactly equal, and THD is unchanged.

8. Planted fault
================

tests/faults/core_dummy_wired.patch gives the left edge dummy of row F the nets of an M1p finger
(gate INP, strips SFP and DP), a slip that turns the dummy into a ninth M1p finger. It is
listed as a fault of signoff/caspian_core.toml whose build is ``make layout``, and lvs must fail.
``signoff run signoff/caspian_core.toml`` reports it caught by lvs, with XM1P 560 um wide in the
schematic and 630 um in the layout.
