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
                                                                        +-- TG (TRK, TRKB) -- OUTP -- 1 pF -- VSS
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
| caspian_sampler (boot) | spice/caspian_sampler_boot.spice | the second variant: bootstrapped sg13_lv NMOS switches, each with a 0.79 pF cap_cmim bootstrap capacitor, its charger and cascoded gate discharge, a shared bottom-plate release, 1 pF loads |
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

## 4. Results

Release 1 was cut from the CI run of 2026-12-22 (`bash .ci/run` in a clean clone with an empty
HOME), whose figures are given here. The rows were run at the five corners (tt; ss_cold and ss_hot
at 2.25 V, 1.08 V with wcs passives; ff_cold and ff_hot at 2.75 V, 1.32 V with bcs passives; cold
-20 C, hot 85 C). `signoff run signoff/caspian.toml` simulates the core (caspian_sf, caspian_boot,
caspian_mirror) from its extracted layout, and caspian_bias, caspian_sampler and the logic from
their SPICE with estimated wire loads, so every figure below is labelled extracted core. The model
column is the model bench of the same run (its worst over the corners). The chain and start-up
benches run caspian_ready from its RTL in Icarus, and the power and startup_logic benches run its
transistors. The worst figure of each row is given in the following table.

| Row | Limit | Worst, extracted core | Model | Where | Bench |
| --- | --- | --- | --- | --- | --- |
| bw_fast | at least 150 MHz | 211 MHz | 202 MHz | ss_hot | ac |
| bw_low | at least 20 MHz | 91.3 MHz | 96.2 MHz | ss_hot | ac |
| boot_corner | at most 10 kHz | 7.15 kHz | 7.14 kHz | ff_cold | ac |
| thd_fast | at most -60 dBc | -73.1 dBc | -72.9 dBc | ss_hot | thd |
| thd_mismatch | at most -60 dBc | -80.7 dBc | -79.8 dBc | ss_cold, worst of 30 samples | mismatch |
| offset_sigma | at most 4 mV | 0.66 mV | | ss_cold, 30 samples | mismatch |
| noise | at most 200 uVrms | 92.1 uVrms | 96.7 uVrms | ss_hot (an estimate from .noise) | noise |
| power_fast | at most 3.8 mW | 2.48 mW | | tt | power |
| power_low (stretch) | at most 0.5 mW | 0.349 mW | | tt | power |
| function_tt | at least 56 dB | 84.8 dB | 63.6 dB (SNDR with noise) | tt, fast mode | chain |
| function | at least 56 dB | 71.7 dB | 62.7 dB (SNDR with noise) | ss_hot, fast mode | chain |
| model_thd | at most 2 dB | 0.72 dB | | ss_cold | model |
| yield (stretch) | at least 99 % | | 100 % | ss_cold | model |
| logic_bench | 0 failures | 0 (RTL) | | | logic |
| logic_reset | 0 unknown outputs | 0 (RTL) | | | logic |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 0.506 ns, 0.386 ns (routed) | | slow Liberty | flow |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 0.795 ns, 0.097 ns (routed) | | fast Liberty | flow |
| flow_violations | 0 | 0 (routed) | | | flow |
| model_thd_pred (project) | at most -60 dBc | | -72.9 dBc | ss_hot | model |
| switch_ron (project) | at most 400 ohm | 342 ohm | | ss_cold | switch |
| op_gate_bias (project) | at most 10 mV | 0.14 uV | | ff_hot | op |
| hold_step (project) | at most 0.24 mV | 0.034 mV | | ff_hot | holdstep |
| pd_trk (project) | at most 0.1 V | 8.8 uV | | ss_hot | powerdown |
| pd_hold (project) | at most 0.5 mV | 1.18 mV, unmet, out of reach | | ff_hot | powerdown |
| lv_stress_v (project) | at most 1.32 V | 1.336 V, unmet, out of reach | | ff_cold | powerdown |
| step_tail (project) | at most 2 LSB | 8.4 LSB, unmet, out of reach | 8.5 LSB | ss_hot | step |
| startup_ready_logic (project) | at most 1 LSB | 0.0010 LSB | | tt, fast mode | startup_logic |
| startup_cycles (project) | at most 64 periods | 2 periods | | ss_cold and ss_hot, fast mode | startup |
| startup_ready (project) | at most 1 LSB | 0.010 LSB | | ss_cold | startup |
| lv_stress_startup_v (project) | at most 1.32 V | 1.345 V, unmet, out of reach | | ff_cold | startup |
| vddl_backfeed_ua (project) | at most 1 uA | 0.0039 uA | | ff_hot | sequencing |
| lv_stress_sequencing_v (project) | at most 1.32 V | 0.899 V | | ss_cold | sequencing |
| pd_input_limit_v (project) | at most 1.32 V | 1.147 V | | ff_hot | pdlimit |

The drawn core alone is judged by `signoff run signoff/caspian_core.toml`: zero DRC errors, an
LVS match, and bw_fast of the extracted core into caspian_bias and caspian_sampler of at least
211 MHz (ss_hot). The core's layout script also asserts that every point of N+ active lies within
20 um of a substrate tap (19.6 um at worst) and that every DC strip carries at most half of the
kit's current density (0.357 mA/um on Metal1 at worst), because the kit's DRC checks neither.
The four unmet project rows each have three recorded attempts under doc/attempts, named by their
rows' `out_of_reach`, and the lv_stress rows fail only at the fast corners, where VDDL is itself
1.32 V and the switch drivers' edges pass it by up to 25 mV. The planted faults (Rb short by a
digit, the sampler PMOS at a quarter width, a dropped release stage in caspian_ready, a dummy
wired as an M1 finger in the layout) are each caught.

CI (`bash .ci/run` in a clean clone with an empty HOME, on an 8-core machine) spent 633 s in
`make check`, of which the spec check of the caspian sign-off run took 540 s and its
faults 66 s. The longest single run was the start-up with caspian_ready's transistors (about
270 s), then the power runs (about 250 s) and each co-simulated start-up run (about 150 s). Three
levers brought CI from 3,499 s to this: caspian_ready in Icarus through d_cosim in the chain and
start-up benches (a chain run fell from about 1,100 to 110 CPU seconds), each transient bench's
step from a recorded sweep (doc/ci-time.rst), and `quit` at the end of every control block,
without which ngspice ran the chain's record twice. Two earlier clean-clone runs of this release, before the last step sweeps, took 658 s and
779 s, the second on a slower machine where every bench slowed alike. CI has not been run on a 2-core machine.

## 5. Sign-off

The project needs `signoff`, which judges what the project has built against the locked rows in
signoff/caspian.limits.toml (the whole IP, kind models) and signoff/caspian_core.limits.toml (the
drawn core, kind analog). Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every item that failed is listed in signoff/pending, which CI prints. The
current verdicts are SIGNOFF OPEN for caspian and SIGNOFF PASS for caspian_core.

`make release` runs `signoff run --release` on each configuration, where an open item fails
unless it is a row recorded as out of reach. For release 1 it gave SIGNOFF OPEN (exit 0) for
caspian, whose only open items are the four rows of section 4 with their `out_of_reach` records,
and SIGNOFF PASS for caspian_core (run of 2026-12-22 in a clean clone beside the locked files).
signoff/pending also lists the parts of the second release that are not built yet: the
bootstrapped sampling switch as a second variant, the model's further checks and the drawn
sampler switches and bias network.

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
| `make bootstrap-corners` | the bootstrap comparison (three fixtures, 4.25 and 18.5 MHz) at the five corners |
| `make crossings` | the shortest benches at the crossing corners of sweeps/crossings.toml |
| `make flow` | the logic through the stock OpenROAD flow, into build/flow |
| `make release` | `signoff run --release` on every configuration, the bars of a release |
| `make plots` | the datasheet's plots (doc/*.png) from their own `signoff sim` runs |

## 7. Documents

- doc/design_review.rst: review findings and the runs that cover them.
- doc/switch-sizing.rst: the switch bench at the five corners and the chosen sizes.
- doc/operating-point.rst: the operating-point bench at the five corners.
- doc/datasheet.rst: the datasheet of both modes.
- doc/model.rst: the Python model, its parameters and its agreement with the transistors.
- doc/design-failures.rst: design failures met so far, with cause and fix.
- doc/ci-time.rst: the step sweeps behind each transient bench's step limit, and CI's time.
- doc/bootstrap.rst: what the drain bootstrap buys at each corner, and THD near Nyquist.
- doc/crossings.rst: the shortest benches at the crossing corners.
- doc/layout.rst: the drawn core, its matching and its extracted figures.
