# caspian-driver

caspian-driver is the differential input buffer of the shared 10-bit SAR ADC in an image-sensor
readout chip, on IHP SG13G2. Each side is an NMOS source follower (M1) whose drain is driven by a
second NMOS follower (M3). The gate of M3 is AC-coupled from the same input onto its own bias VB, so
the drain of M1 moves with the input and its Vds stays constant above the coupling corner. M1 sinks
its current into a wide-swing cascode mirror whose legs the speed pin selects, and a sampling
switch connects each follower output to a 1 pF cap_cmim load. The switch comes in two variants:
a CMOS transmission gate (tg, release 1) and a bootstrapped NMOS switch whose gate follows its
input by a fixed fraction of VDDL (boot). The follower stack runs
from the 2.5 V analog rail on sg13_hv devices, the switches and logic from the SAR's 1.2 V rail.

## 1. Block diagram

```
          VDD                                       VDD
           |                                         |
 INP --+---|-------------------- M1p gate      GP ---M3p gate (drain on VDD)
       |   |                                         |
       +-- Cc 14 pF -- GP --- Rb 2 Mohm --- VB       DP = M3p source = M1p drain
                        |                            |
                        +-- precharge to VB (PD)     SFP = M1p source --+-- mirror leg (ENLO, ENHI) -- VSS
                                                                        |
                                                                        +-- TG or bootstrapped NMOS (TRK, TRKB) -- OUTP -- 1 pF -- VSS
 INN: the same, mirrored (M1n, M3n, GN, DN, SFN, OUTN)

 CLK, SPEED, PD -- caspian_ctrl -- TRK, TRKB, ENLO, ENHI, PRE
 CLK, SPEED, PD -- caspian_ready -- READY
```

The blocks are listed in the following table. Each is one subcircuit in its own file.

| Block | File | Contents |
| --- | --- | --- |
| caspian_core | spice/caspian_core.spice, layout/caspian_core.py | the drawn core: caspian_sf, caspian_boot and caspian_mirror |
| caspian_sf | spice/caspian_sf.spice | M1p, M1n (sg13_hv_nmos 560/0.9 um) and edge dummies |
| caspian_boot | spice/caspian_boot.spice | M3p, M3n (sg13_hv_nmos 200/0.45 um) |
| caspian_mirror | spice/caspian_mirror.spice | reference with rppd level shift, cascode, legs of weight 1 (ENLO) and 9 (ENHI), LV select switches, power-down keepers |
| caspian_bias | spice/caspian_bias.spice | VB divider, Cc and Rb per side, HV precharge switches with their level shift |
| caspian_sampler | spice/caspian_sampler.spice | transmission gates with wells on the follower side, charge dummies, well replicas, 1 pF loads |
| caspian_sampler (boot) | spice/caspian_sampler_boot.spice | the second variant: bootstrapped sg13_lv NMOS switches, each with a 0.79 pF cap_cmim bootstrap capacitor, its charger and cascoded gate discharge, a shared bottom-plate release with hold capacitors on its nodes, 1 pF loads |
| caspian_ctrl | rtl/caspian_ctrl.sv | combinational decode and switch drivers, synthesised to sg13g2 cells |
| caspian_ready | rtl/caspian_ready.sv | PD release and SPEED synchronisers, 64-cycle settle counter, READY from a register, synthesised to sg13g2 cells |
| caspian_buffer | spice/caspian_buffer.spice | everything but caspian_ready, instantiated by the tracking benches |
| caspian_top | spice/caspian_top.spice | caspian_buffer and caspian_ready, the whole IP |

Yosys synthesises both logic blocks (synth/) and writes their SPICE with write_spice, and
flow/run.sh takes them through the stock OpenROAD flow at the slow and fast corners.

## 2. Pins

The pins of caspian_top are listed in the following table.

| Pin | Direction | Description |
| --- | --- | --- |
| INP, INN | input | column signal, 1.4 V common mode, 0.5 Vppd differential full scale |
| IBIAS | input | 25 uA sunk from a source tied to VDD |
| CLK | input | sample clock, tracking while high (1.2 V) |
| SPEED | input | high for the 40 MS/s fast mode, low for the 5 MS/s low-power mode (static) |
| PD | input | high powers the IP down and opens the switches at once (static) |
| OUTP, OUTN | output | sampled outputs on 1 pF each |
| READY | output | high on the 67th rising CLK edge after PD falls or SPEED last changed, low at once on either |
| VDD, VDDL, VSS | supply | 2.5 V follower rail, 1.2 V switch and logic rail, ground |

## 3. Operating rules

- PD must be high until both rails are valid, and VDDL must not be absent while VDD is up.
- At power-up, PD must stay high for at least 5 us after both inputs have settled at their 1.4 V
  common mode, so that the VB divider recovers from the input step that the precharge switches
  pass onto it. With a 1 us wait the held output stays within 1 LSB, but the bootstrap gates sit
  up to 133 mV off VB at ss_hot 80 periods after release (start-up bench, unjudged figures).
- While PD is high, INP and INN must stay at or below 1.9 V. Above it M1 lifts SFP and SFN past
  the 1.32 V that the sg13_lv switches and keepers may hold. The row pd_input_limit_v checks the
  1.9 V point at every corner.
- In normal operation every input step leaves a tail that decays with Rb Cc (28 us typical),
  because below the coupling corner (at most 10 kHz) the drain of M1 no longer follows the input.
  A full-scale step leaves up to 8.4 LSB (ss_hot) 1 us after it (row step_tail, unmet). Static
  linearity below the coupling corner is that of the plain follower.
- With the bootstrapped switch, CLK must not stay high for more than 5 us at a time. While the
  clock is parked high the boosted gate droops by up to 11 mV/us (ff_hot, switch bench), and the
  clocking bench shows the first samples after a 5 us stop within 0.053 LSB at every corner.

## 4. Results

The figures below are from the CI runs of 2026-12-22 and 2026-12-23 (`bash .ci/run` in a clean
clone with an empty HOME, which gave the same figures), which signs off both variants: `signoff run signoff/caspian.toml` for the
transmission gate (tg) and `signoff run signoff/caspian.toml -D sampler=boot` for the
bootstrapped switch (boot). The rows were run at the five corners (tt; ss_cold and ss_hot at
2.25 V, 1.08 V with wcs passives; ff_cold and ff_hot at 2.75 V, 1.32 V with bcs passives; cold
-20 C, hot 85 C). Each run simulates the core (caspian_sf, caspian_boot, caspian_mirror) from its
extracted layout, and caspian_bias, caspian_sampler and the logic from their SPICE with estimated
wire loads, so every figure is labelled extracted core. The model figures are the model bench of
the same runs (worst over the corners). The chain and start-up benches run caspian_ready from its
RTL in Icarus, and the power and startup_logic benches run its transistors. The boot variant's
bandwidth comes from a transient step response after a hold phase, because no operating point
holds its bootstrap charge. The worst figure of each row is given in the following table, with
its corner.

| Row | Limit | tg, extracted core | boot, extracted core | Model, tg / boot | Bench |
| --- | --- | --- | --- | --- | --- |
| bw_fast | at least 150 MHz | 211 MHz (ss_hot) | 249 MHz (ss_hot) | 202 / 250 MHz | ac |
| bw_low | at least 20 MHz | 91.3 MHz (ss_hot) | 104 MHz (ss_hot) | 96.2 / 114 MHz | ac |
| boot_corner | at most 10 kHz | 7.16 kHz (ff_cold) | 7.14 kHz (ff_cold) | | ac |
| thd_fast | at most -60 dBc | -73.1 dBc (ss_hot) | -84.1 dBc (ss_hot) | -72.9 / -84.1 dBc | thd |
| thd_mismatch | at most -60 dBc | -80.7 dBc (worst of 30, ss_cold) | -85.6 dBc (worst of 30, ss_cold) | -79.8 / -86.4 dBc (ss_cold) | mismatch |
| offset_sigma | at most 4 mV | 0.66 mV (ss_cold) | 0.66 mV (ss_cold) | | mismatch |
| noise | at most 200 uVrms | 92.1 uVrms (ss_hot) | 92.8 uVrms (ff_hot) | 96.7 / 102 uVrms | noise |
| power_fast | at most 3.8 mW | 2.48 mW (tt) | 2.50 mW (tt) | | power |
| power_low (stretch) | at most 0.5 mW | 0.349 mW (tt) | 0.352 mW (tt) | | power |
| function_tt | at least 56 dB | 85.0 dB (fast mode) | 87.4 dB (fast mode) | | chain |
| function | at least 56 dB | 71.7 dB (ss_hot, fast) | 83.9 dB (ss_hot, fast) | | chain |
| model_thd | at most 2 dB | 0.72 dB (ss_cold) | 0.05 dB (ff_hot) | | model |
| yield (stretch) | at least 99 % | | | 100 % / 100 % | model |
| logic_bench, logic_reset | 0 | 0, 0 (RTL) | 0, 0 (RTL) | | logic |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 0.506, 0.386 ns (routed) | the same | | flow |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 0.795, 0.097 ns (routed) | the same | | flow |
| flow_violations | 0 | 0 (routed) | 0 (routed) | | flow |
| model_thd_pred (project) | at most -60 dBc | | | -72.9 / -84.1 dBc (ss_hot) | model |
| thd_nyquist (project) | at most -75 dBc | -60.8 dBc (ss_hot, stretch, unjudged) | -83.3 dBc (ss_hot) | | thdnyq |
| switch_ron (project, tg) | at most 400 ohm | 342 ohm (ss_cold) | | | switch |
| boot_switch_ron (project, boot) | at most 150 ohm | | 133 ohm (ss_hot) | | switch |
| boot_switch_ron_flat (project, boot) | at most 15 % | | 7.6 % (ss_cold) | | switch |
| boot_switch_vgs (project, boot) | at least 0.85 VDDL | | 0.860 VDDL (ff_hot) | | switch |
| boot_switch_hold (project, boot) | at most 0.24 mV | | 0.097 mV (ss_cold) | | switch |
| boot_switch_power (project, boot) | at most 0.1 mW | | 0.055 mW (ff_hot) | | switch |
| op_gate_bias (project) | at most 10 mV | 0.049 mV (tt) | 0.050 mV (ff_cold) | | op |
| hold_step (project) | at most 0.24 mV | 0.101 mV (ff_hot) | 0.080 mV (ff_cold) | | holdstep |
| pd_trk (project) | at most 0.1 V | 8.4 uV (ss_hot) | 4.6 uV (ff_hot) | | powerdown |
| pd_hold (project) | at most 0.5 mV | 1.18 mV (ff_hot), unmet, out of reach | 0.0081 mV (ff_hot) | | powerdown |
| boot_pd_gate (project, boot) | at most 0.1 V | | 33 uV (ss_hot) | | powerdown |
| step_tail (project) | at most 2 LSB | 8.4 LSB (ss_hot), unmet, out of reach | 8.4 LSB (ss_hot), unmet, out of reach | 8.5 / 8.5 LSB | step |
| startup_ready_logic (project) | at most 1 LSB | 0.0053 LSB (tt) | 0.0007 LSB (tt) | | startup_logic |
| startup_cycles (project) | at most 64 periods | 2 (ss_cold) | 2 (ss_cold) | | startup |
| startup_ready (project) | at most 1 LSB | 0.021 LSB (tt) | 0.0086 LSB (ss_cold) | | startup |
| vddl_backfeed_ua (project) | at most 1 uA | 0.0039 uA (ff_hot) | 0.0007 uA (ff_hot) | | sequencing |
| pd_input_limit_v (project) | at most 1.32 V | 1.147 V (ff_hot) | 1.147 V (ff_hot) | | pdlimit |
| boot_restart (project, boot) | at most 1 LSB | | 0.053 LSB (ff_hot, 5 us stop) | | clocking |
| boot_junction_forward_v (project, boot) | at most 0.3 V | | 0.151 V (ff_hot) | | clocking |
| boot_track_vgs (project, boot) | at least 0.85 VDDL | | 0.861 VDDL (ff_hot, low-power mode) | | clocking |
| lv_stress_v, lv_stress_startup_v (project, tg) | at most 1.32 V | 1.336, 1.345 V (ff_cold), unmet, out of reach | | | powerdown, startup |
| lv_stress_sequencing_v (project, tg) | at most 1.32 V | 0.899 V (ss_cold) | | | sequencing |
| boot_switch_lv_stress (project, boot) | at most 1.32 V | | 1.345 V (ff_cold), unmet, out of reach | | switch |
| boot_stress_pd_v, boot_stress_startup_v, boot_stress_clocking_v (project, boot) | at most 1.32 V | | 1.347 V each (ff_cold), unmet, out of reach | | powerdown, startup, clocking |
| boot_stress_sequencing_v (project, boot) | at most 1.32 V | | 0.898 V (ss_cold) | | sequencing |

The bootstrapped switch takes 11 dB off the fast-mode THD at 4.25 MHz and 22 dB at 18.5 MHz at
ss_hot, where the transmission gate's Ron into the 1 pF load set it, and its output THD is within
0.1 dB of the follower's own. Its noise is an estimate from .noise about the tracking state, with
each bootstrap capacitor's charge read from a transient in the same deck and set at DC through a
noiseless resistor. A split-band check at tt (.noise below 20 MHz, a seeded transient above it)
gave 85.3 against 82.6 uVrms (noise note). Its stress rows judge Vgs, Vgd and Vds of every
sg13_lv device. The boosted gate reaches 2.05 V to bulk on the switch bench and 1.95 V on the
clocking bench (ff_hot), by design while the channels are inverted, so the benches print those
figures apart and no row judges them. The stress rows of both variants miss only at the fast
corners, where VDDL is itself 1.32 V. There the clock edges of caspian_ctrl's drivers pass the rails
by up to 27 mV, and the cell's own nodes by up to 25 mV after hold capacitors were added to its
release chain (design failures, sections 2.10 and 2.14). Each such row carries three recorded
attempts, on the cell's release chain or on the drivers.

Every floating node has a defined DC state (ngspice's rshunt at 1e12 ohm, and .ic on the held
nodes of the benches that start in hold), and ngspice's transient operating point is turned off,
so a DC solution that fails stops the run. No run log of the CI run holds "Transient op".

The drawn core alone is judged by `signoff run signoff/caspian_core.toml`: zero DRC errors, an
LVS match, and bw_fast of the extracted core into caspian_bias and caspian_sampler of at least
211 MHz (ss_hot). The core's layout script also asserts that every point of N+ active lies within
20 um of a substrate tap (19.6 um at worst) and that every DC strip carries at most half of the
kit's current density (0.357 mA/um on Metal1 at worst), because the kit's DRC checks neither.
Every unmet project row has three recorded attempts under doc/attempts, named by its row's
`out_of_reach`. The planted faults are each caught: Rb short by a digit and a dropped release
stage in caspian_ready in both variants, the transmission gate's PMOS at a quarter width in tg,
one side's bootstrap capacitor at a quarter in boot (it fails boot_switch_vgs at every corner),
and a dummy wired as an M1 finger in the drawn core.

CI (`bash .ci/run` in a clean clone with an empty HOME, on an 8-core machine with nothing else
running, 2026-12-23 00:31) spent 1,608 s in `make check` and 10,546 CPU seconds, both printed by
.ci/run, and its figures equal those of the table above. Both variants and the drawn core run
side by side, each `signoff run` with 6 of the 8 cores. The 30 minutes that CI aims at on 8 cores
are met. The 7,200 CPU seconds that would let CI land on a two-core machine within an hour are
not: the chain and start-up benches take about half of the CPU time, the power bench, whose
trtol of 1 lets the low-power run pass now that every node has rshunt, another 14 %, and the
bootstrapped variant's runs cost more than the transmission gate's because its cell adds edges to
every clocked transient. The CI time note gives each bench's step and reltol sweep and CI's time
by bench. CI has not been run on a two-core machine.

## 5. Sign-off

The project needs `signoff`, which judges what the project has built against the locked rows in
signoff/caspian.limits.toml (the whole IP, kind models) and signoff/caspian_core.limits.toml (the
drawn core, kind analog). Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every item that failed is listed in signoff/pending, which CI prints.
signoff/caspian.toml carries the sampler variant in its name (`name = "caspian-$sampler"`,
`[vars] sampler = "tg"`) and includes the variant's own cell, benches, rows and fault from
signoff/variant/, so `signoff run signoff/caspian.toml -D sampler=boot` signs off the IP with the
bootstrapped switch under its own report and its own pending keys (caspian-tg:..., caspian-boot:...).
`make check` runs both. The current verdicts are SIGNOFF OPEN for caspian-tg and caspian-boot and
SIGNOFF PASS for caspian_core.

`make release` runs `signoff run --release` on each configuration and variant, where an open item
fails unless it is a row recorded as out of reach. Release 1 gave SIGNOFF OPEN (exit 0) for the
transmission-gate variant and SIGNOFF PASS for caspian_core. For release 2, `make release` in a
clean clone beside the locked files (2026-12-22, commit 7f3b347) gave SIGNOFF OPEN with exit 0 for both
variants and SIGNOFF PASS for caspian_core, so the release bars are met. Every open item of
both variants is a row recorded as out of reach: step_tail, and the stress rows at the fast
corners, with pd_hold on the transmission gate. signoff/pending also lists the parts that are not
built yet: the model's further checks, the drawn sampler switches and bias network, and the
DC-tracked gate bias.

The project also needs the IHP SG13G2 kit under PDK_ROOT, ngspice, Yosys with read_slang, KLayout,
Magic and Netgen, Icarus Verilog, OpenROAD with the stock OpenROAD-flow-scripts under FLOW_HOME,
and Python 3.11 with numpy, scipy and pytest (matplotlib for `make plots` only).

## 6. Set-up and use

On a fresh machine two commands do all the set-up, each from the project's root:

    make             # installs the Python packages, builds the logic and runs the chain at tt in both modes
    make check       # installs the Python packages, runs the tests and signoff on every configuration

`make check` is the test command that CI runs. `make layout` draws the core into
build/layout/caspian_core.gds, and both commands above run it first. Longer runs are make
targets, and none of them runs in CI. The sweeps keep their output under build/sweeps:

| Target | What it runs |
| --- | --- |
| `make switch-corners`, `make op-corners` | the switch and operating-point benches at the five corners |
| `make bootstrap-corners` | the bootstrap comparison (four fixtures, 4.25 and 18.5 MHz) at the five corners, for each sampler variant |
| `make crossings` | the shortest benches at the crossing corners of sweeps/crossings.toml |
| `make flow` | the logic through the stock OpenROAD flow, into build/flow |
| `make release` | `signoff run --release` on every configuration, the bars of a release |
| `make plots` | the datasheet's plots (doc/*.png) from their own `signoff sim` runs |

## 7. Documents

- doc/design_review.rst: review findings and the runs that cover them.
- doc/switch-sizing.rst: the switch benches of both sampler variants at the five corners and the chosen sizes.
- doc/operating-point.rst: the operating-point bench at the five corners.
- doc/datasheet.rst: the datasheet of both modes and both sampler variants.
- doc/model.rst: the Python model, its parameters and its agreement with the transistors.
- doc/design-failures.rst: design failures met so far, with cause and fix.
- doc/ci-time.rst: the step sweeps behind each transient bench's step limit, and CI's time.
- doc/bootstrap.rst: what the drain bootstrap buys at each corner, THD near Nyquist, and M1 in isolated p-wells.
- doc/noise.rst: the bootstrapped variant's noise estimate and its split-band check.
- doc/crossings.rst: the shortest benches at the crossing corners.
- doc/layout.rst: the drawn core, its matching and its extracted figures.
