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
   * - d, isolated
     - as built, with M1 of each side in its own isolated p-well (the kit's isolbox, 40 x 40 um,
       deep n-well on VDD) and its bulk on its source
     - a study of the follower's static THD, with no layout behind it

Fixture d was added after sections 3 to 7 were run, and its figures are in section 8 alone.
Every fixture is driven from one differential source (0.5 Vppd at 1.4 V, 500 ohm per leg into each
fixture) with CLK held high and SPEED high (fast mode). After 0.5 us of settling, a coherent record
of 1024 points is taken at each tone: 17 cycles of 4.25 MHz and 37 cycles of 18.5 MHz. THD counts
harmonics 2 to 9, as in the thd bench. The testbench is the [[bench]] bootstrap of the sign-off
configuration. No row names it, so ``signoff run`` notes it as not run and it adds no time to CI.

3. Results
==========

Every figure in this section is from the schematic, made by ``make bootstrap-corners``, which runs
``signoff sim signoff/caspian.toml bootstrap --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out
build/sweeps/bootstrap``. The corners are those of the sign-off configuration. The run takes
3 min 55 s with two simulations at a time.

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
     - -85.7
     - -85.1
     - -85.9
     - -88.2
     - -87.1
     - -88.6
   * - ss_cold
     - 4.25
     - -81.4
     - -80.4
     - -80.8
     - -86.0
     - -83.6
     - -87.1
   * - ss_hot
     - 4.25
     - -73.1
     - -73.0
     - -73.0
     - -84.2
     - -81.2
     - -85.0
   * - ff_cold
     - 4.25
     - -90.9
     - -90.2
     - -91.0
     - -90.9
     - -90.3
     - -91.1
   * - ff_hot
     - 4.25
     - -88.5
     - -88.0
     - -88.7
     - -88.5
     - -88.0
     - -88.8
   * - tt
     - 18.5
     - -76.5
     - -76.6
     - -76.5
     - -89.9
     - -88.7
     - -90.5
   * - ss_cold
     - 18.5
     - -69.9
     - -69.7
     - -68.9
     - -84.2
     - -82.3
     - -89.7
   * - ss_hot
     - 18.5
     - -60.8
     - -61.1
     - -60.6
     - -95.8
     - -88.5
     - -97.4
   * - ff_cold
     - 18.5
     - -90.1
     - -89.7
     - -90.6
     - -90.8
     - -90.4
     - -90.9
   * - ff_hot
     - 18.5
     - -87.7
     - -87.4
     - -87.9
     - -87.9
     - -87.5
     - -88.2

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
     - 0.95
     - 245
     - 3.09
     - 202.5
     - 200.7
     - 201.5
   * - ss_cold
     - 245
     - 1.03
     - 245
     - 3.05
     - 201.8
     - 199.7
     - 200.7
   * - ss_hot
     - 245
     - 1.01
     - 245
     - 3.42
     - 199.3
     - 197.2
     - 198.3
   * - ff_cold
     - 244
     - 0.87
     - 244
     - 2.81
     - 205.2
     - 203.5
     - 204.2
   * - ff_hot
     - 244
     - 0.86
     - 244
     - 3.14
     - 202.9
     - 201.2
     - 201.9

The figures at 4.25 MHz of fixture a equal those of the thd bench at tt (-85.7 dBc, 202.5 mV,
from ``signoff sim signoff/caspian.toml thd --corner tt``, schematic), so the fixture is the
product. In fixture b GP swings by at most 0.5 % of its swing in fixture a at 4.25 MHz and 1.5 %
at 18.5 MHz.

4. What each part buys
======================

4.1 Coupling of GP
------------------

The coupling (fixture a against b) improves SFP - SFN by 0.5 to 3.0 dB at 4.25 MHz and by 0.3 to
7.3 dB at 18.5 MHz, most at ss_hot. At OUTP - OUTN it is worth about 1 dB at most, because the
switch sets the output's THD at the slow corners and at 18.5 MHz. It also raises the gain by 0.8
to 1.1 % (202.5 against 200.7 mV at tt), since M1 then loses no signal current into its own
output conductance. That gain difference decays with Rb Cc after a step, which is the step tail.

4.2 Stack with GP held
----------------------

With GP held at VB (fixture b against c), the stack costs 0.8 to 3.8 dB at SFP - SFN at 4.25 MHz,
most at the slow corners. The stack fixes DP about one Vgs below VB, so M1 sees 0.59 V of Vds at
ss_cold and 0.57 V at ss_hot in the fast mode (``signoff sim signoff/caspian.toml op --corner
ss_cold --at speed=1``, and the same at ss_hot, schematic). With its drain on VDD, M1 of the plain
follower sees VDD less SFP, nearly 1.8 V at the same corners.

4.3 Whole technique
-------------------

With M1 at 560/0.9 um, the whole technique (fixture a against c) changes THD at OUTP - OUTN by
about 1 dB at most at any corner and tone. The figures are as follows:

- OUTP - OUTN: better than the plain follower by 0.6 dB (4.25 MHz) and 1.0 dB (18.5 MHz) at
  ss_cold and by up to 0.2 dB at ss_hot, and worse by up to 0.5 dB at tt and the fast corners.
- SFP - SFN: worse than the plain follower by 0.1 to 1.1 dB at 4.25 MHz, and by up to 5.5 dB at
  18.5 MHz (ss_cold).

The likely reason is that the long M1 leaves little channel-length modulation for the bootstrap to
remove at these tones, while the stack lowers the Vds of M1 by more than a volt. At ss_cold the
output puts fixture a ahead of the plain follower although SFP - SFN puts it behind, so the switch
itself distorts less behind the stack. The switch's HD3 depends on where SFP sits on its Ron curve,
and the plain follower's SFP sits slightly higher because its M1 sees more Vds. Both causes are
inferences from these figures, not separate runs.

5. What limits THD at ss_hot
============================

At ss_hot OUTP - OUTN lies 11.1 dB above SFP - SFN at 4.25 MHz (-73.1 against -84.2 dBc) and
35 dB above it at 18.5 MHz (-60.8 against -95.8 dBc). From 4.25 to 18.5 MHz the output rises by
12.3 dB, close to the 12.8 dB of the frequency ratio, while SFP - SFN does not rise. The distortion
is therefore added by the transmission gate, whose Ron varies over the swing into the 1 pF load.
It is third-order, since the pair is symmetric (HD2 below -150 dBc in every run). Neither part of
the bootstrap moves it by more than 0.5 dB. ss_hot is the worst corner at both tones, and at
18.5 MHz it leaves 0.8 dB to the -60 dBc of the fast-mode THD row, which the specification sets at
about 4 MHz only.

6. Below the coupling corner
============================

Below the coupling corner, which the specification places at 10 kHz at most, GP sits at VB and DP
does not follow the input, so static linearity is that of the plain follower. Fixture b shows that
state at speed. At 4.25 MHz its SFP - SFN figures lie 0.8 to 3.8 dB above those of the plain
follower on VDD, and its gain is about 1 % below that of the bootstrapped buffer.

7. Behind the bootstrapped switch
=================================

The same three fixtures were run with the bootstrapped sampler (``signoff sim signoff/caspian.toml
-D sampler=boot bootstrap --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5 --out
build/sweeps/bootstrap_boot``, schematic, 2026-12-22). The deck's clock now holds for 29 ns after
the operating point, which charges the bootstrap capacitors and leaves the transmission gate's
figures inside its 0.5 us of settling. THD in dBc of OUTP - OUTN (OUT) and of SFP - SFN (SF) is
given in the following table.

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
     - -88.2
     - -87.1
     - -88.6
     - -88.2
     - -87.1
     - -88.6
   * - tt
     - 18.5
     - -87.5
     - -86.6
     - -88.0
     - -87.6
     - -86.7
     - -88.1
   * - ss_cold
     - 4.25
     - -86.5
     - -84.0
     - -87.2
     - -86.5
     - -84.0
     - -87.2
   * - ss_cold
     - 18.5
     - -85.4
     - -83.3
     - -86.3
     - -85.7
     - -83.5
     - -86.7
   * - ss_hot
     - 4.25
     - -84.1
     - -81.2
     - -84.9
     - -84.1
     - -81.2
     - -84.9
   * - ss_hot
     - 18.5
     - -83.2
     - -80.6
     - -84.2
     - -83.4
     - -80.7
     - -84.3
   * - ff_cold
     - 4.25
     - -90.9
     - -90.3
     - -91.1
     - -90.9
     - -90.3
     - -91.1
   * - ff_cold
     - 18.5
     - -90.2
     - -89.8
     - -90.4
     - -90.3
     - -89.9
     - -90.5
   * - ff_hot
     - 4.25
     - -88.7
     - -88.2
     - -88.9
     - -88.6
     - -88.1
     - -88.9
   * - ff_hot
     - 18.5
     - -88.0
     - -87.7
     - -88.4
     - -88.0
     - -87.6
     - -88.3

Behind the bootstrapped switch the output follows the follower within 0.3 dB at every corner and
tone, so the follower stack now sets the output's THD. The coupling of GP (a against b) is worth
0.3 to 2.9 dB at the output, most at ss_hot, and the plain follower (c) is 0.2 to 1.0 dB ahead of
the whole technique. At 18.5 MHz the follower's own THD is -83.4 dBc at ss_hot here against
-95.8 dBc behind the transmission gate. The lower Ron puts the 1 pF load more directly on SFP, which
is an inference from these figures, not a separate run.

8. M1 in isolated p-wells
=========================

Behind the bootstrapped switch the output follows SFP - SFN, and every fixture of section 7 gives
nearly the same THD, so a term common to all three sets the follower's own linearity. Fixture d
takes M1's body effect away: each side's M1 sits in an isolated p-well with its bulk on its source,
while the rest of the stack is as built. Its figures come from ``signoff sim
signoff/caspian.toml -D sampler=boot bootstrap --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out
build/sweeps/bootstrap_boot`` and the same command with ``-D sampler=tg`` (schematic, 2026-12-22,
the bootstrapped cell as repaired after design review finding 41). THD in dBc behind the
bootstrapped switch is given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tone (MHz)
     - OUT, a
     - OUT, b
     - OUT, c
     - OUT, d
     - SF, a
     - SF, b
     - SF, c
     - SF, d
   * - tt
     - 4.25
     - -88.2
     - -87.2
     - -88.6
     - -104.7
     - -88.2
     - -87.1
     - -88.6
     - -104.8
   * - tt
     - 18.5
     - -87.5
     - -86.7
     - -88.1
     - -101.9
     - -87.6
     - -86.7
     - -88.1
     - -103.6
   * - ss_cold
     - 4.25
     - -86.5
     - -84.0
     - -87.2
     - -100.6
     - -86.5
     - -84.0
     - -87.2
     - -101.0
   * - ss_cold
     - 18.5
     - -85.5
     - -83.4
     - -86.5
     - -95.7
     - -85.7
     - -83.5
     - -86.7
     - -98.6
   * - ss_hot
     - 4.25
     - -84.1
     - -81.2
     - -84.9
     - -97.9
     - -84.1
     - -81.2
     - -84.9
     - -98.0
   * - ss_hot
     - 18.5
     - -83.3
     - -80.6
     - -84.3
     - -95.1
     - -83.4
     - -80.7
     - -84.3
     - -96.7
   * - ff_cold
     - 4.25
     - -90.9
     - -90.3
     - -91.1
     - -110.5
     - -90.9
     - -90.3
     - -91.1
     - -110.5
   * - ff_cold
     - 18.5
     - -90.2
     - -89.8
     - -90.5
     - -107.0
     - -90.3
     - -89.9
     - -90.5
     - -108.5
   * - ff_hot
     - 4.25
     - -88.7
     - -88.1
     - -88.9
     - -107.4
     - -88.6
     - -88.1
     - -88.9
     - -107.1
   * - ff_hot
     - 18.5
     - -88.0
     - -87.7
     - -88.4
     - -104.8
     - -88.0
     - -87.6
     - -88.3
     - -105.7

Without body effect the follower's gain rises from 0.81 to 0.996 (fundamental 249 against 202 mV
at tt), and THD of the output falls by 10 to 20 dB at every corner and tone, to -97.9 dBc at
ss_hot at 4.25 MHz and -95.1 dBc at 18.5 MHz. Body effect of M1 is therefore the static term that
sets the follower's THD, and channel-length modulation, which the drain bootstrap cancels, lies
below it. Fixtures a, b and c repeat the figures of section 7 within 0.2 dB.

The same fixtures behind the transmission gate are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tone (MHz)
     - OUT, a
     - OUT, b
     - OUT, c
     - OUT, d
     - SF, a
     - SF, b
     - SF, c
     - SF, d
   * - tt
     - 4.25
     - -85.8
     - -85.2
     - -86.0
     - -84.2
     - -88.4
     - -87.3
     - -88.8
     - -102.8
   * - tt
     - 18.5
     - -76.5
     - -76.6
     - -76.5
     - -71.1
     - -90.1
     - -88.9
     - -90.7
     - -88.8
   * - ss_cold
     - 4.25
     - -82.7
     - -81.4
     - -79.2
     - -58.3
     - -86.4
     - -84.0
     - -87.5
     - -96.2
   * - ss_cold
     - 18.5
     - -71.5
     - -71.3
     - -66.9
     - -45.6
     - -85.2
     - -83.2
     - -91.8
     - -68.1
   * - ss_hot
     - 4.25
     - -73.1
     - -73.0
     - -73.0
     - -78.4
     - -84.6
     - -81.5
     - -85.4
     - -99.9
   * - ss_hot
     - 18.5
     - -60.7
     - -61.0
     - -60.6
     - -65.7
     - -96.3
     - -89.3
     - -97.0
     - -86.9
   * - ff_cold
     - 4.25
     - -90.9
     - -90.3
     - -91.1
     - -106.4
     - -91.0
     - -90.3
     - -91.1
     - -111.4
   * - ff_cold
     - 18.5
     - -90.2
     - -89.8
     - -90.8
     - -93.1
     - -90.8
     - -90.4
     - -90.9
     - -109.9
   * - ff_hot
     - 4.25
     - -88.6
     - -88.0
     - -88.8
     - -105.0
     - -88.6
     - -88.1
     - -88.8
     - -106.4
   * - ff_hot
     - 18.5
     - -87.7
     - -87.4
     - -87.9
     - -99.6
     - -87.9
     - -87.6
     - -88.2
     - -107.7

Behind the transmission gate fixture d is worse at the output at tt and ss_cold (-58.3 dBc at
ss_cold at 4.25 MHz) and better at ss_hot and the fast corners, although its SFP - SFN is better
at 4.25 MHz at every corner. Without body effect
SFP sits 0.12 to 0.16 V higher (0.592 against 0.471 V at ss_cold, read from the same run's record)
and swings 25 % more, which moves the gate's Ron curve and lowers M1's Vds. Both causes are
inferences from these figures, not separate runs.

The isolated well's junction loads SFP. The kit's isolbox model gives about 0.97 fF/um2 at zero
bias for the well to deep n-well junction, so a 40 x 40 um box adds the order of 1 pF to a node
that the bandwidth budget holds at 0.4 pF. Neither the bandwidth nor the step tail of fixture d was
run, and the common-centroid pair would need a well per side. The study changes nothing in the
product, and any change of the follower needs its own review first.
