.. ============================================================================
.. datasheet.rst
.. Datasheet of the caspian-driver input buffer
.. ============================================================================

==========================
caspian-driver: datasheet
==========================

1. Description
==============

caspian-driver is the differential input buffer of a shared 10-bit SAR ADC in an image-sensor
readout chip, on IHP SG13G2. Each side is an NMOS source follower (M1, 560/0.9 um) whose drain is
driven by a second NMOS follower (M3). The gate of M3 is coupled from the same input by a 14 pF
cap_cmim onto its own bias VB through 2 Mohm of rppd, so the drain of M1 follows the input and
its Vds stays constant above the coupling corner. M1 sinks its current into a wide-swing cascode
mirror whose legs the SPEED pin selects (500 uA per side in the fast mode, 50 uA in the
low-power mode). A sampling switch connects each follower output to a 1 pF cap_cmim load,
tracking while CLK is high. It comes in two variants: a CMOS transmission gate (tg, release 1)
and a bootstrapped NMOS switch (boot, section 12). Sections 4 to 11 give the transmission-gate
variant, and section 12 the bootstrapped one. The follower stack runs from the 2.5 V rail on sg13_hv devices, and
the switches and logic from the SAR's 1.2 V rail on sg13_lv devices and sg13g2 standard cells.

The two modes are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Mode
     - SPEED
     - Sample rate
     - Current per side
   * - Fast
     - high
     - 40 MS/s
     - 500 uA
   * - Low power
     - low
     - 5 MS/s
     - 50 uA

Full scale is 0.5 Vppd differential, so one LSB of the 10-bit converter is 0.488 mV.

2. Pins
=======

The pins of caspian_top are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - INP, INN
     - input
     - column signal, 1.4 V common mode, 0.5 Vppd differential full scale
   * - IBIAS
     - input
     - 25 uA sunk from a source tied to VDD
   * - CLK
     - input
     - sample clock on the 1.2 V rail, tracking while high
   * - SPEED
     - input
     - static, high for the fast mode
   * - PD
     - input
     - static, high powers the IP down and opens the switches at once
   * - OUTP, OUTN
     - output
     - sampled outputs, 1 pF each
   * - READY
     - output
     - high on the 67th rising CLK edge after PD falls or SPEED last changed, low at once on either
   * - VDD, VDDL, VSS
     - supply
     - 2.5 V follower rail, 1.2 V switch and logic rail, ground

3. Operating rules
==================

The supplies and PD must be sequenced as follows.

1. PD is held high while the rails come up, and until both are valid. VDDL must not be absent
   while VDD is up. With VDDL at 0 V and VDD up, the current into VDDL stays below 1 uA
   (sequencing bench), but the logic outputs are undefined.
2. While PD is high, INP and INN must stay at or below 1.9 V. Above that M1 lifts the follower
   outputs past the 1.32 V that the sg13_lv switches and keepers may hold. The project row
   pd_input_limit_v holds the highest follower-side node at 1.9 V of input to 1.32 V at every
   corner (section 4).
3. At power-up, PD must stay high for at least 5 us after both inputs have settled at their
   1.4 V common mode. While PD is high the precharge switches hold the bootstrap gates at VB,
   and the input step that they pass onto VB must decay first. The start-up bench also prints,
   unjudged, a release 1 us after the inputs settle: the held output then stays within 1 LSB,
   but the bootstrap gates are still up to 133 mV (ss_hot, fast mode) off VB 80 periods later.
4. After PD falls, the output is valid when READY rises. SPEED is a static pin, and after any
   change of it READY stays low for a whole count.
5. With the bootstrapped switch (section 12), CLK must not stay high for more than 5 us at a
   time. While the clock is parked high the boosted gate droops by leakage, by up to 11 mV/us at
   ff_hot, and the clocking bench checks the first samples after a 5 us stop in both modes.

In normal operation every input step costs a tail that decays with Rb Cc (28 us typical),
because below the coupling corner the drain of M1 no longer follows the input (section 6).

Below the coupling corner the drain of M1 no longer follows the input, so static linearity is
that of the plain follower (section 5).

4. Specification and results
============================

Every row was run at the five corners of the sign-off configuration, which are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - VDDL (V)
     - Temperature (C)
     - rppd and cap_cmim
   * - tt
     - typical
     - 2.5
     - 1.2
     - 27
     - typical
   * - ss_cold
     - slow
     - 2.25
     - 1.08
     - -20
     - wcs
   * - ss_hot
     - slow
     - 2.25
     - 1.08
     - 85
     - wcs
   * - ff_cold
     - fast
     - 2.75
     - 1.32
     - -20
     - bcs
   * - ff_hot
     - fast
     - 2.75
     - 1.32
     - 85
     - bcs

The worst figure of each row of the specification is given in the following table. The figures
are from the CI run of 2026-12-22 (``signoff run signoff/caspian.toml``), which simulates
caspian_core from its extracted layout and caspian_bias, caspian_sampler and the logic from their
SPICE with estimated wire loads, so they are labelled extracted core. The model column is from the
model bench in the same run, its worst over the corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst, extracted core
     - Model
     - Corner
   * - bw_fast
     - at least 150 MHz
     - 211 MHz
     - 202 MHz
     - ss_hot
   * - bw_low
     - at least 20 MHz
     - 91.3 MHz
     - 96.2 MHz
     - ss_hot
   * - boot_corner
     - at most 10 kHz
     - 7.16 kHz
     - 7.14 kHz
     - ff_cold
   * - thd_fast
     - at most -60 dBc
     - -73.1 dBc
     - -72.9 dBc
     - ss_hot
   * - thd_mismatch
     - at most -60 dBc
     - -80.7 dBc
     - -79.8 dBc
     - ss_cold, worst of 30 samples
   * - offset_sigma
     - at most 4 mV
     - 0.66 mV
     -
     - ss_cold, 30 samples
   * - noise (an estimate from .noise)
     - at most 200 uVrms
     - 92.1 uVrms
     - 96.7 uVrms
     - ss_hot (model: ff_hot)
   * - power_fast
     - at most 3.8 mW
     - 2.48 mW
     -
     - tt
   * - power_low (stretch)
     - at most 0.5 mW
     - 0.349 mW
     -
     - tt
   * - function_tt
     - at least 56 dB
     - 85.0 dB
     - 63.6 dB (SNDR with noise)
     - tt, fast mode
   * - function
     - at least 56 dB
     - 71.7 dB
     - 62.7 dB (SNDR with noise)
     - ss_hot, fast mode
   * - model_thd
     - at most 2 dB
     - 0.72 dB against the model
     -
     - ss_cold
   * - yield (stretch)
     - at least 99 %
     -
     - 100 %
     - ss_cold

The mismatch rows come from 30 fixed-seed samples at ss_cold, the corner that the specification
names. No sample missed the THD row: the worst sample gave -80.7 dBc (sample 30), and the model's
2,000 parts at the same corner gave -79.8 dBc at worst.

The project's own rows are listed in the following table, from the same CI run (extracted core).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst, extracted core
     - Corner
   * - switch_ron
     - at most 400 ohm
     - 342 ohm
     - ss_cold
   * - op_gate_bias
     - at most 10 mV
     - 0.049 mV
     - tt
   * - hold_step
     - at most 0.24 mV
     - 0.101 mV (with 0.2 fF of estimated drain-source coupling)
     - ff_hot
   * - pd_trk
     - at most 0.1 V
     - 8.4 uV
     - ss_hot
   * - pd_hold
     - at most 0.5 mV
     - 1.18 mV, unmet, out of reach
     - ff_hot
   * - lv_stress_v
     - at most 1.32 V
     - 1.336 V, unmet, out of reach
     - ff_cold
   * - step_tail
     - at most 2 LSB
     - 8.4 LSB, unmet, out of reach
     - ss_hot
   * - startup_ready_logic
     - at most 1 LSB
     - 0.0053 LSB (caspian_ready as transistors)
     - tt, fast mode
   * - startup_cycles
     - at most 64 periods
     - 2 periods
     - ss_cold, ss_hot and ff_hot, fast mode
   * - startup_ready
     - at most 1 LSB
     - 0.021 LSB
     - tt, low-power mode
   * - lv_stress_startup_v
     - at most 1.32 V
     - 1.345 V, unmet, out of reach
     - ff_cold
   * - vddl_backfeed_ua
     - at most 1 uA
     - 0.0039 uA
     - ff_hot
   * - lv_stress_sequencing_v
     - at most 1.32 V
     - 0.899 V
     - ss_cold
   * - pd_input_limit_v
     - at most 1.32 V
     - 1.147 V
     - ff_hot
   * - model_thd_pred
     - at most -60 dBc
     - -72.9 dBc (model)
     - ss_hot

Four project rows are unmet. Each has three recorded attempts and is recorded as out of reach
(section 11).

5. Linearity and the bootstrap
==============================

The figures of both modes at each corner are given in the following table, from the same CI run
(extracted core, fast mode unless stated).

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Fast-mode bandwidth (MHz)
     - 258
     - 219
     - 211
     - 287
     - 268
   * - Low-power bandwidth (MHz)
     - 111
     - 100
     - 91
     - 130
     - 111
   * - Low-frequency gain (dB)
     - -1.83
     - -1.86
     - -1.97
     - -1.72
     - -1.82
   * - Coupling corner (kHz)
     - 5.75
     - 4.79
     - 4.69
     - 7.15
     - 7.01
   * - THD at 4.25 MHz (dBc)
     - -85.8
     - -82.7
     - -73.1
     - -90.9
     - -88.6
   * - Noise, 1 kHz to 1 GHz (uVrms)
     - 82
     - 74
     - 92
     - 76
     - 90
   * - SINAD, fast mode (dB)
     - 84.9
     - 79.2
     - 71.7
     - 89.0
     - 93.1
   * - SINAD, low-power mode (dB)
     - 95.1
     - 77.8
     - 81.5
     - 86.6
     - 91.1

THD of the tracking output against input frequency is shown below for both sampler variants at
tt and ss_hot (``make plots`` of 2026-12-22, extracted core, caspian_ready left out because it
drives no analog block). At 19 MHz the transmission gate reaches -60.5 dBc at ss_hot, and its rise
of about 20 dB per decade above 5 MHz is the gate's Ron into the 1 pF load. The bootstrapped
switch stays within 1 dB of its 1 MHz figure up to 19 MHz, at -83.1 dBc (ss_hot) and -87.4 dBc
(tt) there.

.. image:: thd_frequency.png

What each part of the technique buys was measured with fixtures built in the testbench from
the leaf blocks (``make bootstrap-corners``, schematic, bootstrap note). With M1 at 560/0.9 um the
technique does not improve the output. Behind the bootstrapped switch, where the output follows
the follower within 0.3 dB, the whole technique gives 0.2 to 1.0 dB worse THD than a plain
follower with its drains on VDD at every corner, and the AC coupling of the bootstrap gates is
worth 0.3 to 2.9 dB against a fixed gate. Behind the transmission gate the switch sets the
output's THD at the slow corners. The term that sets the follower's THD is M1's body effect: the
same stack with M1 in isolated p-wells, bulk on source, gives 10 to 20 dB less THD at every
corner (-97.9 against -84.1 dBc at ss_hot, 4.25 MHz, schematic). That fixture is a study, not a
part of the product, and its junction load on SFP was not simulated for bandwidth.

Below the coupling corner (at most 7.15 kHz, section 4) the drain of M1 no longer follows the
input, so static linearity is that of the plain follower.

6. Step response
================

Below the coupling corner the follower's gain falls by about gds/(gm + gmb) of M1, because DP no
longer follows the input. After a full-scale step the output first settles at the bootstrapped
gain and then drifts to the lower one with Rb Cc (28 us typical). The error against the settled
value is given in the following table (step bench in the same CI run, extracted core, fast mode,
tracking path with CLK held high).

.. list-table::
   :header-rows: 1

   * - Error after the step (LSB)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 100 ns
     - 7.5
     - 8.6
     - 8.7
     - 7.1
     - 7.0
   * - 1 us
     - 7.3
     - 8.4
     - 8.4
     - 6.9
     - 6.7
   * - 10 us
     - 5.3
     - 6.4
     - 6.5
     - 4.6
     - 4.5
   * - 100 us
     - 0.21
     - 0.44
     - 0.47
     - 0.09
     - 0.09

A bright edge therefore shifts the samples of the next 100 us by up to 8.4 LSB, and
the project row of 2 LSB at 1 us is unmet (design failures note, section 1.7). The waveform is
shown below (``make plots`` of 2026-12-22, transmission-gate variant, extracted core).

.. image:: step_tail.png

7. Bandwidth
============

The ac response of both modes at tt is shown below for the transmission-gate variant (``make
plots`` of 2026-12-22, extracted core). Its -3 dB points are 258 MHz in the fast mode and 111 MHz
in the low-power mode, and section 5 gives both modes at every corner. The bootstrapped variant's
bandwidth comes from a step response (section 12).

.. image:: ac_response.png

8. Noise
========

ngspice has no periodic noise analysis, so the noise is an estimate from .noise on the tracking
path with the switch held on, 1 kHz to 1 GHz, with noiseless source resistors. It is at most
92.1 uVrms differential with the transmission gate (section 5) and 92.8 uVrms with the
bootstrapped switch (section 12.4). The model adds the sampled kT/C of both loads and predicts
the sampler's SNDR (section 10).

9. Power
========

Power of both rails with the sample clock running, the 25 uA bias source included, is given in
the following table (power and powerdown benches in the same CI run, extracted core). The
specification gives power at tt only, so the power bench runs there alone.

.. list-table::
   :header-rows: 1

   * - Power
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Fast mode (mW)
     - 2.48
     - -
     - -
     - -
     - -
   * - Low-power mode (mW)
     - 0.349
     - -
     - -
     - -
     - -
   * - Power-down (uW)
     - 120
     - 90
     - 98
     - 152
     - 162

The power runs carry caspian_ready's transistors, so the figures include the logic.

In power-down the 25 uA bias source (through the keeper XKR), the VB divider and the precharge
level shift stay powered, so that the bootstrap gates are held at VB for a fast start.

10. Model
=========

The Python model states the follower's transfer, the switch's Ron into the load, the output pole,
the noise and the coupling as equations, with every parameter fitted from block runs that its
bench makes at the same corner (model note). Its figures beside the transistors are given in the
following table (model bench in the same CI run; the transistor THD is the extracted core).

.. list-table::
   :header-rows: 1

   * - Model figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - THD, model (dBc)
     - -85.4
     - -83.4
     - -72.9
     - -90.7
     - -88.6
   * - THD, transistors (dBc)
     - -85.8
     - -82.7
     - -73.1
     - -90.9
     - -88.6
   * - Difference (dB)
     - 0.39
     - 0.72
     - 0.15
     - 0.20
     - 0.06
   * - SNDR, fast mode (dB)
     - 63.6
     - 64.8
     - 63.0
     - 63.8
     - 62.7
   * - SNDR, low-power mode (dB)
     - 66.8
     - 66.8
     - 66.0
     - 67.4
     - 66.0
   * - Step tail at 1 us (LSB)
     - 7.5
     - 8.5
     - 8.5
     - 7.1
     - 6.9
   * - Yield (%)
     - 100
     - 100
     - 100
     - 100
     - 100

11. Layout and open items
=========================

The core (M1p, M1n, M3p, M3n and the mirror) is drawn by layout/caspian_core.py in 10,416 um2
(53.07 x 196.26 um). M1p and M1n are common-centroid in two halves of their row about a substrate
tap strip, with end dummies in each half, M3p and M3n sit beside them with their own end dummies,
and the mirror legs are interdigitated between sides with dummies. The core passes the kit's DRC
with zero errors and matches its schematic in LVS (``signoff run signoff/caspian_core.toml``). The
script itself asserts the two rules that the kit's deck does not check: every point of N+ active
lies within 20 um of a substrate tap (19.6 um at worst), and every DC strip, bus and via carries
at most half of the kit's current density (0.357 mA/um on Metal1 at worst). The sampling
capacitors, the bias network and the logic stay schematic. The layout note gives the floorplan,
the matching and the density table.

.. image:: caspian_core_layout.png
   :height: 500

For release 2, ``make release`` in a clean clone (2026-12-22, commit 7f3b347) gave SIGNOFF OPEN
with exit 0 for both sampler variants and SIGNOFF PASS for the drawn core, so the release bars are
met. The open rows of the bootstrapped variant are listed in section 12.4.

Release 1 is cut from the CI run of 2026-12-22. ``make release`` (``signoff run --release`` on
each configuration) gave SIGNOFF OPEN (exit 0) for the whole IP, whose only open items are the four rows below,
and SIGNOFF PASS for the drawn core. The rows that are not met are listed in the following
table, each with its worst figure. Each has three recorded attempts, named by its row's
out_of_reach in the sign-off configuration and described in the design failures note, and may
stand at the release.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst (extracted core)
     - Cause
   * - step_tail
     - at most 2 LSB
     - 8.4 LSB (ss_hot)
     - M1's own output conductance below the coupling corner. 2 LSB needs an L near 3.6 um, which
       the bandwidth row does not allow.
   * - pd_hold
     - at most 0.5 mV
     - 1.18 mV (ff_hot)
     - Gate current of the thin-oxide charge dummies into the lower held node at the fast corners.
       Each change that met the row cost more elsewhere (a 14 LSB step as PD rises, or 21.8 dB of
       SINAD).
   * - lv_stress_v, lv_stress_startup_v
     - at most 1.32 V
     - 1.336 V and 1.345 V (ff_cold)
     - VDDL is itself 1.32 V at the fast corners, and the switch drivers' 100 ps edges pass it by
       up to 25 mV.

The bootstrapped variant meets pd_hold and its noise row, and its own open items are step_tail
(the follower's, as above) and its five stress rows at the fast corners, each recorded as out of
reach (section 12.4). Its sampler stays schematic, as does the transmission gate.

12. Bootstrapped sampling switch
================================

12.1 Circuit
------------

The second variant of caspian_sampler (spice/caspian_sampler_boot.spice, configuration variable
``sampler = "boot"``) replaces each transmission gate by one sg13_lv NMOS switch (MS, 10/0.13 um,
bulk on VSS) whose gate is lifted by a bootstrap capacitor (CB, 0.79 pF cap_cmim). While TRK is
low, CB charges to VDDL through a PMOS charger, its bottom plate is held at VSS, and the gate of MS
is pulled to VSS through a cascoded NMOS pair whose upper gate sits at VDDL. While TRK is high, CB
is placed between SFP and the gate, so Vgs of MS stays near a fixed fraction of VDDL over the
swing. The three PMOS devices on CB's top plate sit in a well tied to that plate. The bottom-plate
switches of both sides share one release signal, NOR of TRK and TRK delayed by two inverters, so
they close only after the gates have fallen and open as soon as TRK rises. Small cap_cmim hold
capacitors on the release chain's nodes and from XP to the top plate keep the clock edges' kicks
within 25 mV of the rails. The charger is 8/0.4 um, for low leakage while the clock is parked
high, and the input-side NMOS is 1/0.13 um, so that the bottom plate rises slower than the gate
follows the top plate at turn-on. The ports and the 1 pF loads are those of the
transmission-gate variant, and both variants share every other block. Each sampler carries an
estimated 0.2 fF from each follower node to its held node, because the kit's MOS model has no
drain-source capacitance.

No operating point holds CB's charge, so every tracking transient of the variant starts in a hold
phase of about 29 ns, and its bandwidth comes from the response to a 20 mV differential step
read by the transient bandwidth measurement (caspian/stepbw.py, checked against a single pole to
1 %). On the transmission-gate variant that measurement agrees with .ac within 0.07 % in both
modes (CI time note, section 1.8).

12.2 Switch figures
-------------------

The switch bench figures of the variant at each corner are given in the following table (switch
bench of the CI run of 2026-12-22, schematic switch with a 150 ohm and 0.3 pF follower stand-in).
Ron is read 10 ns into a track that follows the 12.5 ns hold of 40 MS/s, over each mode's swing
(the corner's follower common mode plus and minus 0.15 V). The held-output change includes the
estimated 0.2 fF drain-source load. The bench also drives its staircase through caspian_ctrl,
whose TRKB lags TRK by a gate, and its lowest Vgs there is 0.0017 to 0.0023 VDDL below the ideal
drive's (0.858 VDDL at ff_hot).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Largest Ron (ohm)
     - 90.4
     - 119.5
     - 133.0
     - 70.6
     - 84.6
   * - Ron's largest departure from its value at the common mode (%)
     - 5.1
     - 7.6
     - 6.2
     - 4.0
     - 3.2
   * - Lowest Vgs over VDDL
     - 0.887
     - 0.902
     - 0.896
     - 0.872
     - 0.860
   * - Common-mode pedestal, largest (mV)
     - 11.2
     - 8.5
     - 8.7
     - 14.7
     - 14.7
   * - Differential pedestal less its straight line, fast swing (mV)
     - 0.030
     - 0.022
     - 0.021
     - 0.049
     - 0.048
   * - Held OUTP - OUTN change after a full-scale follower step (mV)
     - 0.097
     - 0.097
     - 0.097
     - 0.097
     - 0.097
   * - Power of both switches at 40 MS/s (mW)
     - 0.043
     - 0.034
     - 0.035
     - 0.051
     - 0.055
   * - Gate droop with the clock stopped high (mV/us)
     - 0.83
     - 0.38
     - 0.76
     - 2.1
     - 11.0

The differential pedestal is nearly a straight line in the signal, at most 6.3 mV per volt of
each side's offset from the common mode (ff_cold, low-power swing), a gain error of about 0.3 %,
so the variant has no charge dummies. Ron against the follower-side voltage of both
variants is shown below (``make plots``, schematic switch benches).

.. image:: ron_voltage.png

12.3 Results of the variant
---------------------------

The rows of the specification and the project's rows of the variant are given in the following
table, from ``signoff run signoff/caspian.toml -D sampler=boot`` in the CI run of 2026-12-22
(extracted core, schematic sampler, bias and logic). The rows that both variants share are in
section 4 for the transmission gate.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst, bootstrapped variant
     - Corner
   * - bw_fast
     - at least 150 MHz
     - 249 MHz (transient step)
     - ss_hot
   * - bw_low
     - at least 20 MHz
     - 104 MHz (transient step)
     - ss_hot
   * - boot_corner
     - at most 10 kHz
     - 7.14 kHz
     - ff_cold
   * - thd_fast
     - at most -60 dBc
     - -84.1 dBc
     - ss_hot
   * - thd_mismatch
     - at most -60 dBc
     - -85.6 dBc
     - ss_cold, worst of 30 samples
   * - offset_sigma
     - at most 4 mV
     - 0.66 mV
     - ss_cold, 30 samples
   * - noise
     - at most 200 uVrms
     - 92.8 uVrms (estimate from .noise, charge set at DC)
     - ff_hot
   * - power_fast
     - at most 3.8 mW
     - 2.50 mW
     - tt
   * - function
     - at least 56 dB
     - 83.9 dB
     - ss_hot, fast mode
   * - model_thd
     - at most 2 dB
     - 0.05 dB
     - ff_hot
   * - thd_nyquist (project)
     - at most -75 dBc
     - -83.3 dBc
     - ss_hot
   * - boot_switch_ron (project)
     - at most 150 ohm
     - 133 ohm
     - ss_hot
   * - boot_switch_ron_flat (project)
     - at most 15 %
     - 7.6 %
     - ss_cold
   * - boot_switch_vgs (project)
     - at least 0.85 VDDL
     - 0.860 VDDL
     - ff_hot
   * - boot_switch_hold, hold_step (project)
     - at most 0.24 mV
     - 0.097 mV, 0.080 mV
     - ss_cold, ff_cold
   * - boot_switch_power (project)
     - at most 0.1 mW
     - 0.055 mW
     - ff_hot
   * - pd_hold (project)
     - at most 0.5 mV
     - 0.0081 mV
     - ff_hot
   * - boot_pd_gate (project)
     - at most 0.1 V
     - 33 uV
     - ss_hot
   * - boot_restart (project)
     - at most 1 LSB
     - 0.053 LSB (5 us stop)
     - ff_hot, fast mode
   * - boot_junction_forward_v (project)
     - at most 0.3 V
     - 0.151 V
     - ff_hot
   * - boot_track_vgs (project)
     - at least 0.85 VDDL
     - 0.861 VDDL
     - ff_hot, low-power mode
   * - step_tail (project)
     - at most 2 LSB
     - 8.4 LSB, unmet, out of reach
     - ss_hot
   * - boot_stress_sequencing_v (project)
     - at most 1.32 V
     - 0.898 V
     - ss_cold
   * - boot_stress_clocking_v, boot_stress_pd_v, boot_stress_startup_v (project)
     - at most 1.32 V
     - 1.347 V each, unmet, out of reach
     - ff_cold
   * - boot_switch_lv_stress (project)
     - at most 1.32 V
     - 1.345 V, unmet, out of reach
     - ff_cold

The start-up, sequencing, power-down input and logic rows hold on the variant as they do on the
transmission gate (sign-off report of the variant). The figures of both variants at each corner
are given in the following table (same CI run, fast mode).

.. list-table::
   :header-rows: 1

   * - Figure
     - Variant
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - THD at 4.25 MHz (dBc)
     - tg
     - -85.8
     - -82.7
     - -73.1
     - -90.9
     - -88.6
   * - THD at 4.25 MHz (dBc)
     - boot
     - -88.2
     - -86.5
     - -84.1
     - -90.9
     - -88.7
   * - THD at 18.5 MHz (dBc)
     - tg
     - -76.5
     - -71.6
     - -60.8
     - -90.3
     - -87.7
   * - THD at 18.5 MHz (dBc)
     - boot
     - -87.5
     - -85.4
     - -83.3
     - -90.2
     - -88.0
   * - Fast-mode bandwidth (MHz)
     - boot
     - 278
     - 268
     - 249
     - 300
     - 280
   * - Low-power bandwidth (MHz)
     - boot
     - 125
     - 123
     - 104
     - 144
     - 123
   * - SINAD, fast mode (dB)
     - boot
     - 87.4
     - 86.0
     - 83.9
     - 90.6
     - 88.3
   * - Model THD at 4.25 MHz (dBc)
     - boot
     - -88.2
     - -86.4
     - -84.1
     - -90.9
     - -88.6

At ss_hot the bootstrapped switch gains 11 dB at 4.25 MHz and 22 dB at 18.5 MHz over the
transmission gate, and its output THD is within 0.1 dB of the follower's own. The THD plot of
section 5 shows both variants against frequency.

12.4 Stress, power-down, clocking and noise
-------------------------------------------

The variant's stress rows judge the magnitudes of Vgs, Vgd and Vds of every sg13_lv device at every instant
in tracking and hold at 40 MS/s, through a 5 us clock stop high and a 2 us stop low and an
18.5 MHz tone in both modes (clocking bench), with PD rising while the switches track (powerdown),
from rail ramp-up through PD release (startup), with VDDL absent (sequencing) and on the switch
bench's staircase (switch). Gate-to-bulk of MS, of the input-side NMOS and of the NMOS gated by
the boosted node exceeds VDDL by design while their channels are inverted, and so do the
junctions of the boosted gate and top plate to the substrate. The benches print those apart and
no row judges them. The printed figures are given in the following table (same CI run).

.. list-table::
   :header-rows: 1

   * - Figure (V)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Gate of MS to bulk, highest, switch bench
     - 1.90
     - 1.74
     - 1.80
     - 2.01
     - 2.05
   * - Boosted gate to bulk, highest, clocking bench (both modes)
     - 1.80
     - 1.64
     - 1.70
     - 1.91
     - 1.95
   * - Boosted node to substrate, highest, clocking bench
     - 1.80
     - 1.64
     - 1.70
     - 1.91
     - 1.95
   * - Largest Vgs, Vgd or Vds of MS, start-up runs (the first track after PD release included)
     - 1.08
     - 1.00
     - 1.07
     - 1.17
     - 1.15
   * - Largest forward bias of any junction of the cell, clocking bench
     - 0.113
     - 0.123
     - 0.094
     - 0.151
     - 0.151

At ff_cold and ff_hot, where VDDL is itself 1.32 V, the judged stress reaches 1.347 V. The edges of
caspian_ctrl's drivers, shared with the transmission-gate variant, pass the rails by up to 27 mV,
and the XM7 that TRKB drives sees that excess. The cell's own nodes pass a rail by at most 25 mV
with the hold capacitors on its release chain (1.345 V on the switch bench at ff_cold), because a
kick through a capacitance ratio never reaches zero. Three attempts on the drivers and three on
the release chain are recorded (design failures, sections 2.10 and 2.14), and the five rows stay
unmet and out of reach. MS itself peaks at 1.17 V.

PD opens the switches at once and leaves their gates within 33 uV of VSS. With the clock parked
high the gate droops by leakage, by 11 mV/us at ff_hot and below 2.1 mV/us at the other corners
(switch bench), which sets the operating rule of a 5 us longest high stop (section 3). After a
5 us stop high or a 2 us stop low, the first two samples are within 0.053 LSB of the sample before
it, and the lowest Vgs of MS 5 ns into any track through caspian_ctrl is 0.861 VDDL (ff_hot,
low-power mode). The charge that a turn-on returns to VDDL was not measured.

The variant's noise is an estimate from .noise. While it tracks the path is linear and
time-invariant, so the noise bench reads each CB's voltage after a hold phase, sets it at DC
through a noiseless 1 kohm resistor, and runs .noise from 1 kHz to 1 GHz at OUTP - OUTN with
noiseless source resistors. It gives 82.9, 74.8, 87.9, 79.3 and 92.8 uVrms at tt, ss_cold, ss_hot,
ff_cold and ff_hot (same CI run). A split-band check at tt (.noise below 20 MHz, a seeded transient
above it) gave 85.3 against 82.6 uVrms (noise note). The model gives 102 uVrms at worst (ff_hot,
model bench of the same run), which judges nothing.
