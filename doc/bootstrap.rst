.. ============================================================================
.. bootstrap.rst
.. What the drain bootstrap buys, per corner
.. ============================================================================

====================================
caspian-driver: bootstrap comparison
====================================

1. Technique
============

Each side of the buffer is an NMOS source follower (M1) whose drain is driven by a second NMOS
follower (M3). The gate of M3 (GP) is coupled from the input by Cc (14 pF) onto its own bias VB
through Rb (2 Mohm). Above the coupling corner DP, the drain of M1, follows the input, so the Vds of
M1 stays constant over the swing. Below the corner GP sits at VB, DP is fixed, and M1 works as a
plain follower with its drain on DP.

2. Fixtures
===========

The comparison is made on three fixtures that the testbench (benches/bootstrap.sp) builds from the
leaf blocks, so the product holds no switch for it. Every fixture has its own caspian_ctrl, mirror,
sampler, 25 uA bias source and the wire loads of caspian_top. They are listed in the following
table.

.. list-table::
   :header-rows: 1

   * - Fixture
     - Follower stack
     - Meaning
   * - a, as built
     - caspian_sf, caspian_boot, caspian_bias
     - the product
   * - b, GP held
     - caspian_sf, caspian_boot, a copy of caspian_bias with 1 fF in place of each Cc
     - the stack below the coupling corner
   * - c, plain
     - caspian_sf with both drains on VDD
     - a plain follower, no bootstrap stack

All three are driven from one differential source (0.5 Vppd at 1.4 V, 500 ohm per leg into each
fixture) with CLK held high and SPEED high (fast mode). After 0.5 us of settling, a coherent record
of 1024 points is taken at each tone: 17 cycles of 4.25 MHz and 37 cycles of 18.5 MHz. THD counts
harmonics 2 to 9, as in the thd bench. The testbench is the [[bench]] bootstrap of the sign-off
configuration. No row names it, so ``signoff run`` notes it as not run and it adds no time to CI.

3. Results
==========

Every figure in this section is from the schematic, made by ``make bootstrap-corners``, which runs
``signoff sim signoff/caspian.toml bootstrap --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out
build/sweeps/bootstrap``. The corners are those of the sign-off configuration. The run takes
3 min 51 s with two simulations at a time.

THD in dBc of OUTP - OUTN (OUT) and of SFP - SFN (SF) is given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tone (MHz)
     - OUT, a
     - OUT, b
     - OUT, c
     - SF, a
     - SF, b
     - SF, c
   * - tt
     - 4.25
     - -84.8
     - -84.2
     - -85.2
     - -86.7
     - -85.7
     - -87.3
   * - ss_cold
     - 4.25
     - -73.1
     - -73.0
     - -76.5
     - -83.3
     - -81.4
     - -84.5
   * - ss_hot
     - 4.25
     - -73.7
     - -73.4
     - -73.4
     - -81.5
     - -79.1
     - -82.6
   * - ff_cold
     - 4.25
     - -90.1
     - -89.4
     - -90.3
     - -90.2
     - -89.6
     - -90.4
   * - ff_hot
     - 4.25
     - -87.5
     - -87.0
     - -87.8
     - -87.5
     - -87.0
     - -87.8
   * - tt
     - 18.5
     - -76.5
     - -76.6
     - -76.5
     - -88.7
     - -87.6
     - -89.5
   * - ss_cold
     - 18.5
     - -60.7
     - -60.7
     - -64.3
     - -78.6
     - -77.6
     - -81.2
   * - ss_hot
     - 18.5
     - -62.0
     - -62.2
     - -61.4
     - -89.0
     - -84.2
     - -92.1
   * - ff_cold
     - 18.5
     - -88.8
     - -88.5
     - -89.4
     - -90.6
     - -90.1
     - -90.8
   * - ff_hot
     - 18.5
     - -87.4
     - -87.0
     - -87.7
     - -87.3
     - -86.9
     - -87.6

The fixtures are checked by the peak-to-peak swing of GP in mV and by the fundamental of
OUTP - OUTN in mV peak at 4.25 MHz, given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - GP, a, 4.25 MHz
     - GP, b, 4.25 MHz
     - GP, a, 18.5 MHz
     - GP, b, 18.5 MHz
     - Fundamental, a
     - Fundamental, b
     - Fundamental, c
   * - tt
     - 245
     - 0.96
     - 245
     - 3.19
     - 202.4
     - 200.5
     - 201.4
   * - ss_cold
     - 245
     - 1.03
     - 245
     - 3.15
     - 201.7
     - 199.5
     - 200.6
   * - ss_hot
     - 245
     - 1.01
     - 245
     - 3.52
     - 199.1
     - 196.9
     - 198.1
   * - ff_cold
     - 244
     - 0.89
     - 244
     - 2.92
     - 205.2
     - 203.4
     - 204.1
   * - ff_hot
     - 244
     - 0.88
     - 244
     - 3.27
     - 202.8
     - 201.1
     - 201.8

The figures at 4.25 MHz of fixture a equal those of the thd bench at tt (-84.8 dBc, 202.4 mV,
from ``signoff sim signoff/caspian.toml thd --corner tt``, schematic), so the fixture is the
product. In fixture b GP swings by at most 0.5 % of its swing in fixture a at 4.25 MHz and 1.5 %
at 18.5 MHz.

4. What each part buys
======================

4.1 Coupling of GP
------------------

The coupling (fixture a against b) improves SFP - SFN by 0.5 to 2.5 dB at 4.25 MHz and by 0.4 to
4.8 dB at 18.5 MHz, most at ss_hot. At OUTP - OUTN it is worth at most 0.6 dB, because the switch
sets the output's THD at the slow corners and at 18.5 MHz. It also raises the gain by 0.9 to
1.1 % (202.4 against 200.5 mV at tt), since M1 then loses no signal current into its own output
conductance. That gain difference decays with Rb Cc after a step, which is the step tail.

4.2 Stack with GP held
----------------------

With GP held at VB (fixture b against c), the stack costs 0.8 to 3.6 dB at SFP - SFN at 4.25 MHz,
most at the slow corners. The stack fixes DP about one Vgs below VB, so M1 sees 0.59 V of Vds at
ss_cold and 0.57 V at ss_hot in the fast mode (``signoff sim signoff/caspian.toml op --corner
ss_cold --at speed=1``, and the same at ss_hot, schematic). With its drain on VDD, M1 of the plain
follower sees VDD less SFP, nearly 1.8 V at the same corners.

4.3 Whole technique
-------------------

With M1 at 400/0.9 um, the whole technique (fixture a against c) buys at most 0.5 dB of THD on
the schematic (OUTP - OUTN at ss_hot) and loses up to 3.7 dB (ss_cold). The figures are as
follows:

- OUTP - OUTN: within 0.6 dB of the plain follower at tt, ss_hot and the fast corners, and 3.4 dB
  (4.25 MHz) and 3.7 dB (18.5 MHz) worse at ss_cold.
- SFP - SFN: 0.2 to 1.2 dB worse than the plain follower at 4.25 MHz, and up to 3.1 dB worse at
  18.5 MHz.

The likely reason is that the long M1 leaves little channel-length modulation for the bootstrap to
remove at these tones, while the stack lowers the Vds of M1 by more than a volt. At ss_cold the
output loses more than SFP - SFN does, so the switch itself distorts more behind the stack. This
is consistent with SFP sitting slightly lower there (M1 at less Vds has a higher threshold) while
the Ron of the switch peaks inside the ss_cold swing. Both causes are inferences from these
figures, not separate runs.

5. What limits THD at ss_hot
============================

At ss_hot OUTP - OUTN lies 7.8 dB above SFP - SFN at 4.25 MHz (-73.7 against -81.5 dBc) and
27 dB above it at 18.5 MHz (-62.0 against -89.0 dBc). From 4.25 to 18.5 MHz the output rises by
11.8 dB, close to the 12.8 dB of the frequency ratio, while SFP - SFN does not rise. The distortion
is therefore added by the transmission gate, whose Ron varies over the swing into the 1 pF load.
It is third-order, since the pair is symmetric (HD2 below -150 dBc in every run). Neither part of
the bootstrap moves it by more than 0.5 dB. At 18.5 MHz ss_cold is the worst corner, with
-60.7 dBc at OUTP - OUTN.

6. Below the coupling corner
============================

Below the coupling corner, which the specification places at 10 kHz at most, GP sits at VB and DP
does not follow the input, so static linearity is that of the plain follower. Fixture b shows that
state at speed. At 4.25 MHz its SFP - SFN figures lie 0.8 to 3.6 dB above those of the plain
follower on VDD, and its gain is about 1 % below that of the bootstrapped buffer.
