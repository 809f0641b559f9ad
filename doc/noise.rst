.. ============================================================================
.. noise.rst
.. Output noise of the bootstrapped variant
.. ============================================================================

=====================
caspian-driver: noise
=====================

1. Noise estimate
=================

While it tracks, the bootstrapped switch is a linear, time-invariant path, so its noise is that
of the circuit with each bootstrap capacitor (CB) holding the charge that the hold phase gave it.
No operating point holds that charge, so the variant's noise bench (benches/noise_boot.sp) first
runs a transient with CLK high at its operating point, low from 1.1 to 30 ns and high again, and
reads TP - BP and TN - BN 50 ns into the track. A DC source through a noiseless 1 kohm resistor
then sets that voltage across each CB. Against the island's leakage of 14 nA at ff_hot the
resistor drops 14 uV. The operating point that follows has MS, XM4 and XMPP on and XMTP off, and
.noise runs from 1 kHz to 1 GHz at OUTP - OUTN with noiseless source resistors, as on the
transmission-gate variant. The bench refuses its figure unless Vgs of MS is above 0.8 VDDL on
both sides, each top plate is above VDDL and each CB holds the transient's voltage within 1 mV.
The figure is an estimate from .noise with the bootstrap charge set at DC.

The figures are given in the following table (``signoff sim signoff/caspian.toml -D
sampler=boot noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot``, fast mode, extracted core with
the other blocks as schematics). The row allows 200 uV.

.. list-table::
   :header-rows: 1

   * - Corner
     - CB voltage (V)
     - Vgs of MS at the operating point (V)
     - TP (V)
     - noise_uvrms (uV)
   * - tt
     - 1.0996
     - 1.0996
     - 1.633
     - 82.7
   * - ss_cold
     - 1.0051
     - 1.0051
     - 1.476
     - 74.6
   * - ss_hot
     - 1.0006
     - 1.0006
     - 1.516
     - 87.5
   * - ff_cold
     - 1.1863
     - 1.1863
     - 1.749
     - 79.2
   * - ff_hot
     - 1.1645
     - 1.1645
     - 1.770
     - 92.6

The five runs took 15 CPU seconds together. MS's channel noise is the largest single term at tt,
27 uV at OUTP from each side. ngspice's per-device totals of the PSP devices do not add up to
the output figure, but their parts (idid, flicker, junctions) do, within 0.1 %.

The transient's step limit of 200 ps changed the CB voltage by 0.1 mV and the figure by under
0.001 uV against 10 ps at tt and ff_hot. The .noise takes 20 points a decade, which read
0.05 uV below 500 points a decade at tt (a copy of the split-band run's deck, section 2).

2. Split-band check
===================

The estimate was checked once at tt by a second method (benches/noisesplit_boot.sp, bench
noisesplit, outside CI). Below 20 MHz the tracking pole (520 to 750 MHz) passes SFP - SFN to
OUTP - OUTN unchanged, so that band comes from .noise at SFP - SFN. Above 20 MHz a seeded
transient carries the noise through the switch with the charge that the clock gives it, and
with no source across CB. Two noise currents per side are injected, as unit Gaussian values
(trrandom) held for the 200 ps step limit and scaled from the same deck's .noise:

* the follower's noise as a white current into SFP, sized so that SFP's impedance turns it into
  the .noise of SFP - SFN from 20 MHz to 1 GHz (the two sides' currents are independent, so the
  differential figure sizes them and the shared bias's noise, which cancels there, is left out)
* MS's channel noise across MS, 4kT gds with gds from the operating point (12.4 mS at tt)

The 0.5 us record starts 200 ns into the track. A straight line is taken off, and the share of
its power from 20 MHz to 1 GHz comes from a Hann-windowed FFT, each bin raised by the sinc^2
of the held values. With about 500 bins in the band the figure scatters by about 2 %.

The figures of both methods are given in the following table (``signoff sim
signoff/caspian.toml -D sampler=boot noisesplit --corner tt --at speed=1``, fast mode, extracted
core, 28 CPU seconds against 21 for a thd run). The .noise bands take 200 points a decade.

.. list-table::
   :header-rows: 1

   * - Band
     - .noise, charge set at DC (uV)
     - Split-band check (uV)
   * - 1 kHz to 20 MHz
     - 13.8 at OUTP - OUTN
     - 11.7 at SFP - SFN
   * - 20 MHz to 1 GHz
     - 81.5
     - 84.5 (transient)
   * - 1 kHz to 1 GHz
     - 82.6
     - 85.3

Above 20 MHz the transient reads 3.7 % above .noise, about twice the transient's scatter. Below
20 MHz the check leaves out MS's own noise, 4kT Ron across each switch (7.4 uV at OUTP - OUTN),
which .noise at the output includes. The .noise over the whole band in one sweep gives 82.7 uV. Both methods meet the row's 200 uV by a wide margin.
