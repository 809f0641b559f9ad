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
transfer, its output resistance, the sampling switch's Ron into the sampling load, the output pole,
the noise and the coupling's time constant. It describes both sampler variants, the transmission
gate (tg) and the bootstrapped NMOS switch (boot), and the bench's argument ``--sampler`` says which
of them the configuration simulates. Every parameter is measured at the corner in hand by block runs
of caspian_core, caspian_bias and caspian_sampler that the model bench makes itself, and the same
bench runs the transistor tracking path once for the fast-mode THD that the model must meet within 2
dB. The model then predicts the sampler's SNDR in both modes, the step tail below the coupling
corner and the mismatch yield.

The code is model/caspian_model.py (equations) and model/bench.py (block runs, parameters and
figures), with the block decks model/coupling.sp and model/follower.sp, the switch decks
model/switch.sp (tg) or model/unit.sp and model/switch_boot.sp (boot), and the tracking deck
model/tracking.sp. The tracking deck instantiates the IP through model/dut.inc, the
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

Ron(s) is measured against the follower-side voltage s for each variant. The transmission gate's
is the parallel of an NMOS and a PMOS driven from the rails. The bootstrapped switch's gate
follows s by the charge on CB, so its Ron is that of one NMOS at a nearly constant Vgs, with the
body effect and the input term of the charge sharing left::

    Ron_boot(s) = 1 / (k (Vgs(s) - Vt(s)))
    Vgs(s)      = ((CB + Cx) VDDL - (Cx + Cg) s) / (CB + Cx + Cg)
    Vt(s)       = Vt0 + gamma (sqrt(2 phi + s) - sqrt(2 phi))

Cg is the gate node's capacitance and Cx the top plate's. With Ron = R0 + R1 (s - s0) + R2 (s -
s0)^2 about the follower level s0 and a swing a at SFP, the switch term Ron(s) Cs of tau gives,
in quadrature with the static part::

    HD2 = Cs R1 a omega / 2    (cancels between the sides as far as they match)
    HD3 = Cs R2 a^2 omega / 4

For the bootstrapped switch, the boot run at tt of section 5.1 gives R2 of 4.6 ohm/V^2 (Ron 70 ohm
at s0 = 0.53 V), and with a of 0.1 V the switch's HD3 lies near -117 dBc at 18.5 MHz, so the
follower's static transfer sets the variant's THD at both tones.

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

Each device of each side gets a threshold shift drawn from N(0, sigma), with sigma = A_vt / sqrt(W
L) and A_vt of 7 mV um (sg13_hv_nmos), 3.9 mV um (sg13_lv_nmos) and 2.2 mV um (sg13_lv_pmos) from
the kit's mismatch models. The devices are M1, M3, the fast leg of the mirror (both bottom devices
as one area) and the switch (both devices of the transmission gate, or the bootstrapped NMOS). A
shift moves its side's coefficients c_k and its Ron(v) by the measured sensitivities. A mirror leg's
shift dV takes I gm/I dV from the leg. Each of 2,000 parts (seed 1) is run through sections 2.2 and
2.3 at 4 MHz, and the yield is the share with THD at or below -60 dBc. The spread of p(0) - n(0)
gives the offset sigma.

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
   * - Ron(v), tg
     - switch.sp: caspian_sampler tracking, 0.1 to 1.0 V in 10 mV steps, 1 mV across each side
     - 1 mV over the current, as a spline
   * - Ron(v), boot
     - switch_boot.sp: one caspian_sampler a level, 0.1 to 1.0 V in 100 mV steps, each load
       side forced 1 mV below SFP, a 25 ns hold and then tracking
     - 1 mV over the mean current 8 to 16 ns after TRK rises, as a spline. The window's first and
       last fifths must agree with its mean within 0.2 %
   * - Cs
     - coupling.sp: caspian_sampler holding, OUTP driven at the follower's level
     - OUTP admittance at the tone
   * - Cnode, tg
     - coupling.sp: caspian_sampler tracking, SFP driven; and the follower's phase lag
     - SFP admittance less Cs, plus the lag at the tone over Rout(0)
   * - Cnode, boot
     - switch_boot.sp: one more caspian_sampler whose SFP steps by 20 mV over 1 ns about the
       follower's level, 18 ns after TRK rises; and the follower's phase lag
     - charge of the step over 20 mV, less Cs, plus the lag term as for tg. A straight line through
       the source current at the window's ends is taken off first (leakage of 7 to 10 nA at tt and
       21 to 25 nA at ff_hot)
   * - S(f)
     - coupling.sp, .noise at SFP - SFN from 1 kHz to 10 GHz
     - density as measured
   * - Sensitivities
     - follower.sp with both M1 gates or both M3 gates 5 mV up, or with the injection; switch.sp
       with 10 mV more NMOS or PMOS gate drive (tg); switch_boot.sp with a second sampler per
       level, a copy of the netlist's caspian_sampler whose switch gates (XMSP, XMSN) sit 10 mV
       above GP and GN (boot)
     - change per volt of threshold
   * - gm/I of a mirror unit
     - switch.sp (tg) or unit.sp (boot): copies of the mirror's reference branch and of one leg
       unit, taken from the mirror's schematic at run time, the unit's gate stepped +-5 mV
     - current change over current
   * - W L of each device
     - the schematic files of caspian_sf, caspian_boot, caspian_mirror and the variant's sampler
       (XMNP, XMPP and their N copies for tg, XMSP and XMSN for boot)
     - read at run time

4. Bench
========

The model bench is the command bench ``model`` of signoff/caspian.toml, run as ``python3 -m
model.bench --sampler $sampler``, so the configuration's variable names the variant. It lists
caspian_core, caspian_bias, caspian_sampler and caspian_ctrl in its ``cell`` key and includes
signoff's header and cell netlist in every deck, so the core is simulated extracted. It runs, in
order, the coupling and follower decks, the variant's switch decks and the tracking deck (17
cycles of 4.25 MHz in 1024 points, as the thd bench takes them), and reads no result from any
other bench or run.

For tg the switch deck is a .dc sweep and the tracking deck holds CLK high from the operating
point. No operating point holds the bootstrap capacitors' charge, so for boot both the switch run
and the tracking run start in hold (CLK low for 25 ns), and CLK then rises. The switch run reads
Ron 8 to 16 ns after TRK rises, and the tracking record starts 475 ns after it. The bench writes
the switch run's samplers from its level list, and makes the copy with shifted switch gates from
the caspian_sampler of the cell netlist that signoff passes. The mirror unit runs in its own deck
(unit.sp) for boot, because beside 21 bootstrapped samplers the operating point at ff_hot needed
source stepping, whose intermediate singular-matrix warning the bench treats as a failure.

The bench exits non-zero when ngspice exits non-zero, when a log reports an error, an aborted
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
   * - thd_18mhz_db
     - model, fast mode, 0.5 Vppd at 18.5 MHz, harmonics 2 to 9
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

A corner takes 20 to 24 s of CPU for tg and 27 to 42 s for boot as the bench reports it, in the
runs of section 5.1 with at most two simulations at a time on a shared machine. At tt the whole
``signoff sim`` took 22 s for tg and 31 s for boot. The tracking run takes 17 to 22 s of each,
and the boot switch run 5 to 11 s.

4.1 Step limits
---------------

The tracking deck keeps the thd bench's 500 ps step for both variants. For boot, a copy of the
bench's tracking run at other steps gave the figures in the following table (transistor THD in
dBc, seconds of one run with another simulation beside it).

.. list-table::
   :header-rows: 1

   * - Step limit
     - tt
     - Seconds, tt
     - ss_hot
     - Seconds, ss_hot
   * - 200 ps
     - -88.228
     - 45
     - -84.122
     - 46
   * - 500 ps (bench)
     - -88.229
     - 19
     - -84.122
     - 20
   * - 1 ns
     - -88.232
     - 10
     - -84.125
     - 10

The boot switch run takes 100 ps. A copy of it with the follower level at 0.5 V gave the figures
in the following table (Ron of the P side at 0.5 V, the tracking capacitance on SFP, seconds of
the run).

.. list-table::
   :header-rows: 1

   * - Step limit
     - Ron, tt (ohm)
     - Ctrack, tt (fF)
     - Seconds, tt
     - Ron, ss_hot (ohm)
     - Ctrack, ss_hot (fF)
     - Seconds, ss_hot
   * - 20 ps
     - 69.253
     - 1092.05
     - 18
     - 101.067
     - 1199.86
     - 21
   * - 100 ps (bench)
     - 69.248
     - 1092.91
     - 6
     - 101.066
     - 1199.90
     - 10
   * - 200 ps
     - 69.249
     - 1092.35
     - 4
     - 101.027
     - 1199.81
     - 9

At 100 ps Ron moves by under 0.01 % and the tracking capacitance by under 1 fF of its 54 to 65 fF
share beyond Cs, which moves the THD by far less than 0.01 dB.

5. Model against transistors
============================

Every figure in this section was made by ``signoff sim signoff/caspian.toml BENCH --corner C``
once at each corner, with the core extracted and the other blocks from their SPICE. Model
figures come from the model bench. Transistor figures come from the bench named with them, so
they are the extracted core's. Sections 5.2 to 5.4 hold the tg variant's figures from earlier
runs, made before the bench described the boot variant. The boot variant has not been compared
with the step, ac, noise or mismatch benches.

5.1 Fast-mode THD
-----------------

The figures of this section were made by ``signoff sim signoff/caspian.toml model --corner C``
(tg) and ``signoff sim signoff/caspian.toml -D sampler=boot model --corner C`` (boot), once at each
corner, with the model bench of this release. The transistor figures come from the model bench's
own tracking run, on the extracted core with the sampler and the other blocks as schematics. They
are given in the following table, in dBc.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - tg: Model THD, 4.25 MHz
     - -85.44
     - -83.42
     - -72.93
     - -90.72
     - -88.63
   * - tg: Transistor THD, 4.25 MHz, extracted core
     - -85.83
     - -82.70
     - -73.08
     - -90.92
     - -88.57
   * - tg: Difference (dB)
     - 0.39
     - 0.72
     - 0.15
     - 0.20
     - 0.06
   * - tg: Model, follower alone, 4.25 MHz
     - -88.21
     - -86.42
     - -84.09
     - -90.93
     - -88.63
   * - tg: Model THD, 18.5 MHz
     - -75.71
     - -73.48
     - -60.52
     - -88.13
     - -88.61
   * - boot: Model THD, 4.25 MHz
     - -88.21
     - -86.42
     - -84.09
     - -90.93
     - -88.63
   * - boot: Transistor THD, 4.25 MHz, extracted core
     - -88.23
     - -85.69
     - -84.12
     - -90.94
     - -88.73
   * - boot: Difference (dB)
     - 0.02
     - 0.73
     - 0.04
     - 0.01
     - 0.10
   * - boot: Model, follower alone, 4.25 MHz
     - -88.21
     - -86.42
     - -84.09
     - -90.93
     - -88.63
   * - boot: Model THD, 18.5 MHz
     - -88.23
     - -86.45
     - -84.10
     - -90.94
     - -88.63

For tg the follower sets THD at the fast corners, and the switch's Ron into Cs at the slow ones. For
boot the model's THD equals the follower's alone within 0.03 dB at every corner and at both tones,
because the switch's Ron moves by only 2 to 5 % either way over the swing (section 2.3). The largest
difference from the transistors, 0.73 dB, is at ss_cold for both variants, where the model reads low
by the same amount, so it lies in the follower's description.

The model's 18.5 MHz figure was compared with the transistors once at tt, in a copy of the
tracking run at 18.5 MHz (37 cycles in 1024 points, 200 ps step) outside the bench. The
transistors gave -76.50 dBc for tg against the model's -75.71, and -87.42 dBc for boot against
-88.23.

The bench's switch run gave the boot switch's figures in the following table, at the follower
level s0 of each corner (model parameters, schematic sampler).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - s0 (V)
     - 0.534
     - 0.471
     - 0.515
     - 0.605
   * - Ron at s0 - 0.1 V, s0, s0 + 0.1 V (ohm)
     - 67.7, 70.1, 72.5
     - 87.4, 92.1, 97.1
     - 97.5, 101.7, 106.2
     - 64.5, 65.9, 67.3
   * - Tracking load on SFP less Cs (fF)
     - 60.8
     - 65.1
     - 65.3
     - 54.3
   * - The same from the .ac run, uncharged (fF)
     - 62.0
     - 38.8
     - 63.5
     - 57.4

The .ac run linearises the boot sampler about an uncharged bootstrap capacitor, and at ss_cold
its weak switch hides part of the load, so the bench takes the load from the switch run.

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

For the boot variant the following are also left out:

- the bootstrap network's own dynamics (the gate follows SFP through CB and the input-side NMOS
  with a lag of its own) and its nonlinear load on SFP
- the droop of the switch's gate while tracking. The model reads Ron 8 to 16 ns after TRK rises,
  while the transistor record runs 0.5 to 4.5 us after it. A diagnostic copy of the tracking run
  at ff_hot showed the mean gate drive GP - SFP falling from 1.150 V at 0.1 us to 1.136 V at the
  record's start and 1.013 V at its end, against 0.971 V to 0.970 V at ss_cold. In the product
  the switch tracks for half of a 25 ns period. The droop is slow and nearly independent of the
  signal, and the model and the transistors still agree within 0.1 dB at ff_hot.
- the dependence of the boot switch's Vgs on the TRK edge. The switch run drives TRK from a
  20 ohm source into all 21 samplers. In an early version of the run, with 39 samplers on that
  line and the mirror copies in the same deck, Ron at 0.5 V read 0.5 % higher at tt.
- mismatch of the bootstrap cell's own devices. The yield draws XMSP and XMSN alone.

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

In the same run the clean copy met model_thd at every corner. The fault patches the
transmission gate's file, so it moves nothing in the boot variant, which has no fault aimed at
the model yet. The run took 25 min 49 s with two
simulations at a time, most of it in the clean copy's run of every row.
