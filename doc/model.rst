.. ============================================================================
.. model.rst
.. Behavioural model of the tracking path and its bench
.. ============================================================================

=====================
caspian-driver: model
=====================

1. Model
========

The model describes one tracking path of caspian-driver as equations: the follower's static
transfer, its output resistance, the transmission gate's Ron into the sampling load, the output
pole, the noise and the coupling's time constant. Every parameter is measured at the corner in
hand by block runs of caspian_core, caspian_bias and caspian_sampler that the model bench makes
itself, and the same bench runs the transistor tracking path once for the fast-mode THD that the
model must meet within 2 dB. The model then predicts the sampler's SNDR in both modes, the step
tail below the coupling corner and the mismatch yield.

The code is model/caspian_model.py (equations) and model/bench.py (block runs, parameters and
figures), with the block decks model/coupling.sp, model/follower.sp and model/switch.sp and the
tracking deck model/tracking.sp. The tracking deck instantiates the IP through model/dut.inc, the
one place that names the top-level cell.

2. Equations
============

2.1 Gain and offset
-------------------

Each side's follower output is a polynomial of its own input x about the 1.4 V common mode::

    SFP = p(x) = sum c_k x^k        SFN = n(x)        k = 0 .. 7

The differential gain and offset are::

    G      = (p'(0) + n'(0)) / 2
    offset = p(0) - n(0)

Above the coupling corner GP follows the input by the measured ratio alpha, which gives
G_above. Below it GP stays at VB, which gives G_below. The gain error is 1 - G.

2.2 Follower distortion
-----------------------

With x = A cos(theta) on the P side and -A cos(theta) on the N side, the harmonics of
p(x) - n(-x) give HD2 and HD3. Even orders cancel only as far as p and n match. A is the
source amplitude (125 mV per side) times the input network's response::

    H_in = 1 / (1 + j 2 pi f Rs Cin),    Rs = 500 ohm per leg

2.3 Switch, load and output pole
--------------------------------

The load current flows through the follower's output resistance and, for Cs, through the
switch. To first order in omega tau each side's tracking output is::

    y = s - tau ds/dt,    s = p(x)
    tau = Rout(x) (Cnode + Cs) + Ron(s) Cs

The voltage dependence of tau is the dynamic distortion, in quadrature with the static part,
and the two add as phasors. The output pole and the bandwidth from the source are::

    fp = 1 / (2 pi tau(0))
    |H_in(f3) / (1 + j f3 / fp)| = 1 / sqrt(2)

2.4 Noise
---------

The follower's differential density S(f) and the switches' thermal noise reach the output
through the pole::

    vn^2 = integral S(f) / (1 + (f/fp)^2) df
           + 2 (kT / Cs) (Ron Cs / tau) (2/pi) [atan(f2/fp) - atan(f1/fp)]

The second term is kT/C of both sides, scaled by the switch's share of tau. The band is 1 kHz
to 1 GHz for comparison with the noise bench, and 1 kHz upwards for the sampled noise.

2.5 SNDR
--------

With V the differential output peak::

    V    = 2 A G / |1 + j f / fp|
    SNDR = 10 log( (V^2 / 2) / (V^2 / 2 10^(THD/10) + vn^2) )

THD is that of section 2.3 at the tone of the chain bench in each mode (7 cycles in 64 samples,
4.375 MHz in the fast mode and 546.9 kHz in the low-power mode), and vn is the sampled noise.

2.6 Step tail
-------------

Just after a full-scale step V (0.5 V differential) the output has moved by G_above. GP then
decays back to VB with Rb Cc, and the output settles at G_below::

    tail(t) = |G_above - G_below| V exp(-t / (Rb Cc)) / LSB,    Rb Cc = 1 / (2 pi f_c)

It is printed at t = 1 us, with LSB = 0.488 mV.

2.7 Mismatch yield
------------------

Each device of each side gets a threshold shift drawn from N(0, sigma), with sigma = A_vt /
sqrt(W L) and A_vt of 7 mV um (sg13_hv_nmos), 3.9 mV um (sg13_lv_nmos) and 2.2 mV um
(sg13_lv_pmos) from the kit's mismatch models. The devices are M1, M3, the fast leg of the
mirror (both bottom devices as one area) and both devices of the switch. A shift moves its side's
coefficients c_k and its Ron(v) by the measured sensitivities. A mirror leg's shift dV takes
I gm/I dV from the leg. Each of 2,000 parts (seed 1) is run through sections 2.2 and 2.3 at
4 MHz, and the yield is the share with THD at or below -60 dBc. The spread of p(0) - n(0) gives
the offset sigma.

3. Parameters
=============

Every parameter but the device areas comes from a block run that the model bench makes at the
same corner. The core is simulated from its extracted netlist, the other blocks from their SPICE.
The parameters are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
     - How it is read
   * - p(x), n(x)
     - follower.sp: caspian_core under a differential DC sweep of +-280 mV, GP and GN at VB plus
       alpha times the input, VB from caspian_bias
     - degree-7 fit per side over +-135 mV of its own input
   * - G_below
     - follower.sp, the same sweep with GP and GN at VB
     - section 2.1
   * - alpha, f_c
     - coupling.sp: caspian_bias and caspian_core, .ac from 10 Hz to 10 GHz, inputs through
       noiseless 500 ohm
     - (GP - GN) / (INP - INN) at the tone, and its -3 dB high-pass corner
   * - Cin
     - coupling.sp, same fixture
     - input admittance at the tone
   * - Rout(x)
     - follower.sp, 1 % of the leg current injected into SFP and SFN
     - change of p(x) over the injected current
   * - Ron(v)
     - switch.sp: caspian_sampler tracking, 0.1 to 1.0 V in 10 mV steps, 1 mV across each side
     - 1 mV over the current, as a spline
   * - Cs
     - coupling.sp: caspian_sampler holding, OUTP driven at the follower's level
     - OUTP admittance at the tone
   * - Cnode
     - coupling.sp: caspian_sampler tracking, SFP driven; and the follower's phase lag
     - SFP admittance less Cs, plus the lag at the tone over Rout(0)
   * - S(f)
     - coupling.sp, .noise at SFP - SFN from 1 kHz to 10 GHz
     - density as measured
   * - Sensitivities
     - follower.sp with both M1 gates or both M3 gates 5 mV up, or with the injection; switch.sp
       with 10 mV more NMOS or PMOS gate drive
     - change per volt of threshold
   * - gm/I of a mirror unit
     - switch.sp: copies of the mirror's reference branch and of one leg unit, taken from the
       mirror's schematic at run time, the unit's gate stepped +-5 mV
     - current change over current
   * - W L of each device
     - the schematic files of caspian_sf, caspian_boot, caspian_mirror and caspian_sampler
     - read at run time

4. Bench
========

The model bench is the command bench ``model`` of signoff/caspian.toml. It lists caspian_core,
caspian_bias, caspian_sampler and caspian_ctrl in its ``cell`` key and includes signoff's header
and cell netlist in every deck, so the core is simulated extracted. It runs, in order, the
coupling, follower and switch decks and the tracking deck (17 cycles of 4.25 MHz in 1024
points with CLK held high, as the thd bench takes them), and reads no result from any other bench
or run. It exits non-zero when ngspice exits non-zero, when a log reports an error, an aborted
analysis, a step too small or a vector that was not written, and when a raw file, sweep or fit
does not hold what the model needs.

It prints the figures in the following table, among others. The rows model_thd (locked, at most
2 dB at every corner), yield (locked stretch row, at least 99 % at ss_cold) and model_thd_pred
(the project's, at most -60 dBc at every corner) judge them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - thd_db, hd2_db, hd3_db
     - model, fast mode, 0.5 Vppd at 4.25 MHz, harmonics 2 to 9
   * - thd_follower_db
     - model, the follower alone (tau of zero)
   * - transistor_thd_db
     - the bench's own tracking run on the transistors
   * - thd_error_db
     - magnitude of thd_db minus transistor_thd_db
   * - gain_fast, gain_low, gain_below
     - G_above in each mode and G_below in the fast mode
   * - bw_fast_hz, bw_low_hz, pole_fast_hz, pole_low_hz
     - section 2.3
   * - noise_fast_uvrms, noise_low_uvrms
     - section 2.4 from 1 kHz to 1 GHz
   * - sndr_fast_db, sndr_low_db
     - section 2.5
   * - step_tail_lsb
     - section 2.6 at 1 us
   * - yield_pct, worst_thd_db, thd_sigma_db, offset_sigma_mv
     - section 2.7

A corner takes 34 to 57 s of CPU as the bench reports it (35 to 57 s at tt, in several runs of
``signoff sim signoff/caspian.toml model --corner C`` on a machine shared with other work), and
the tracking run takes most of it.

5. Model against transistors
============================

Every figure in this section was made by ``signoff sim signoff/caspian.toml BENCH --corner C``
once at each corner, with the core extracted and the other blocks from their SPICE. Model
figures come from the model bench. Transistor figures come from the bench named with them, so
they are the extracted core's.

5.1 Fast-mode THD
-----------------

The model's THD at 4.25 MHz and the transistors' from the model bench's own tracking run are
given in the following table, in dBc.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Model THD
     - -85.31
     - -80.34
     - -73.06
     - -90.55
     - -88.46
   * - Transistor THD, extracted
     - -85.70
     - -79.47
     - -73.24
     - -90.75
     - -88.41
   * - Difference (dB)
     - 0.39
     - 0.87
     - 0.18
     - 0.20
     - 0.05
   * - Model, follower alone
     - -87.94
     - -85.91
     - -83.66
     - -90.77
     - -88.46

The follower sets THD at the fast corners, and the switch's Ron into Cs at the slow ones, where
the model's follower alone lies 5 to 11 dB below the total. The largest difference, 0.87 dB, is
at ss_cold, where the model reads low.

5.2 Step tail, bandwidth and noise
----------------------------------

The model's step tail, bandwidth and noise are given beside the transistor benches' in the
following table. The transistor figures are step.tail_lsb (step bench), ac.bw_hz (ac bench, both
modes) and noise.noise_uvrms (noise bench, an estimate from .noise).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Step tail at 1 us, model (LSB)
     - 7.43
     - 8.51
     - 8.54
     - 7.04
     - 6.87
   * - Step tail at 1 us, step bench (LSB)
     - 7.25
     - 8.37
     - 8.44
     - 6.82
     - 6.66
   * - Fast bandwidth, model (MHz)
     - 261
     - 214
     - 205
     - 297
     - 279
   * - Fast bandwidth, ac bench (MHz)
     - 263
     - 225
     - 215
     - 293
     - 273
   * - Low-power bandwidth, model (MHz)
     - 122
     - 102
     - 96
     - 148
     - 124
   * - Low-power bandwidth, ac bench (MHz)
     - 112
     - 100
     - 92
     - 132
     - 112
   * - Fast noise, 1 kHz to 1 GHz, model (uVrms)
     - 87.7
     - 77.1
     - 89.6
     - 85.7
     - 98.0
   * - Fast noise, 1 kHz to 1 GHz, noise bench (uVrms)
     - 83.4
     - 75.1
     - 92.5
     - 77.7
     - 91.7

The step bench takes its settled value at the end of a 300 us record, where up to 0.5 LSB of the
tail remains at the slow corners, so it reads slightly below the model.

5.3 Predictions
---------------

The model's predictions, which no transistor bench gives in the same form, are given in the
following table. SNDR counts the sampled noise and the tracking THD at the chain bench's tone,
and leaves out the pedestal.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - SNDR, fast mode (dB)
     - 63.5
     - 64.6
     - 62.9
     - 63.7
     - 62.6
   * - SNDR, low-power mode (dB)
     - 66.7
     - 66.7
     - 65.9
     - 67.3
     - 65.9
   * - Sampled noise, fast mode (uVrms)
     - 94.8
     - 82.3
     - 94.9
     - 94.4
     - 106.1
   * - Gain above the corner, fast mode
     - 0.808
     - 0.805
     - 0.796
     - 0.819
     - 0.810
   * - Gain below the corner, fast mode
     - 0.801
     - 0.797
     - 0.787
     - 0.812
     - 0.803
   * - Coupling corner (kHz)
     - 5.74
     - 4.79
     - 4.70
     - 7.13
     - 6.99
   * - Yield (%)
     - 100
     - 100
     - 100
     - 100
     - 100
   * - Worst THD of 2,000 parts (dBc)
     - -85.4
     - -78.2
     - -73.3
     - -90.5
     - -88.4
   * - Offset sigma (mV)
     - 0.63
     - 0.64
     - 0.60
     - 0.65
     - 0.60

5.4 Mismatch at ss_cold
-----------------------

The mismatch bench, run by
``signoff sim signoff/caspian.toml mismatch --corner ss_cold --samples 30 -j 2`` on the extracted
core, and the model at ss_cold are compared in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model, 2,000 parts
     - Transistors, 30 samples
   * - Offset sigma (mV)
     - 0.64
     - 0.56
   * - Worst THD (dBc)
     - -78.2
     - -77.8
   * - THD sigma (dB)
     - 0.48
     - 1.19
   * - Share at or below -60 dBc (%)
     - 100
     - 100

The transistors spread wider in THD than the model. The model's sensitivities are linear, and
it draws no current-factor mismatch.

6. Limits
=========

The following are left out of the model:

- the pedestal and everything that happens after the switch opens
- nonlinearity of the input network and of the follower's inner capacitances, and terms of
  second order in omega tau
- current-factor mismatch, and mismatch of the cascodes, the select switches and every device
  that both sides share
- noise of the clocked circuit, which ngspice cannot simulate, so the noise is an estimate from
  .noise, as the noise row's is

The model's gm/I of a mirror unit comes from a copy of the reference branch, whose bottom device
sits at more Vds than the legs' do (161 mV against 143 mV at ss_cold, read in a diagnostic run
of the follower deck).

7. Planted fault
================

The fault sampler_pmos_quarter (tests/faults/sampler_pmos_quarter.patch) writes the OUTP switch
PMOS 11 um wide in place of 44 um, while the OUTN side keeps 44 um. It is aimed at the project's
row model_thd_pred. ``signoff run signoff/caspian.toml --only faults -j 2`` caught it at ss_hot,
where the model's THD was -58.80 dBc. The model and the transistors under the fault, from the
model bench in that run, are given in the following table in dBc.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Model THD
     - -69.97
     - -60.80
     - -58.80
     - -78.41
     - -76.36
   * - Transistor THD, extracted
     - -70.29
     - -61.00
     - -58.98
     - -78.81
     - -76.59

In the same run the clean copy met model_thd at every corner. The run took 25 min 49 s with two
simulations at a time, most of it in the clean copy's run of every row.
