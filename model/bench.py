# ============================================================================
# bench.py
# Model bench: block runs, model figures, transistor THD
# ============================================================================
import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from caspian import rawfile
from caspian.acsweep import highpass_corner
from caspian.errors import MeasurementError
from caspian.post import coherent_distortion, print_figures
from model import caspian_model as model

ROOT = Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------------
# Bench conditions
# ----------------------------------------------------------------------------
COMMON_MODE    = 1.4        # V
BIAS_CURRENT   = 25e-6      # A, sunk at IBIAS
AMPLITUDE      = 0.125      # V peak per side at the source, 0.5 Vppd
FIT_WINDOW     = 0.135      # V per side about the common mode

GATE_SHIFT     = 5e-3       # V on the M1 and M3 gates, follower.sp
INJECT         = {"fast": 5e-6, "low": 0.5e-6}    # A into SFP, about 1 % of the leg
SWITCH_DROP    = 1e-3       # V across the switch, switch.sp
SWITCH_SHIFT   = 10e-3      # V more gate drive, switch.sp

TONE           = 4.25e6     # Hz, 17 cycles in 1024 points as in the thd bench
CYCLES         = 17
POINTS         = 1024
SETTLE         = 0.5e-6
NYQUIST_TONE   = 18.5e6     # Hz, near the fast mode's Nyquist frequency

MISMATCH_TONE  = 4e6        # Hz, as in the mismatch bench
CHAIN_TONES    = {"fast": 40e6 * 7 / 64, "low": 5e6 * 7 / 64}
NOISE_BAND     = (1e3, 1e9)
TAIL_TIME      = 1e-6
PARTS          = 2000
SEED           = 1

# Boot switch run: levels, hold, read windows and the SFP step for the load
BOOT_LEVELS    = np.round(np.arange(0.1, 1.0001, 0.1), 3)     # V
BOOT_HOLD      = 25e-9      # s of hold before TRK rises
RON_WINDOW     = (33e-9, 41e-9)
RAMP_START     = 43e-9      # s, SFP steps over 1 ns from here
RAMP_WINDOW    = (42e-9, 52e-9)
RAMP_STEP      = 20e-3      # V
BOOT_STOP      = 54e-9
BOOT_STEP      = 100e-12

# Devices whose thresholds the yield draws, per side, and the sensitivity each takes
CORE_DEVICES = [
    ("caspian_sf.spice",     {"p": ["XM1P"],         "n": ["XM1N"]},         "follower"),
    ("caspian_boot.spice",   {"p": ["XM3P"],         "n": ["XM3N"]},         "bootstrap"),
    ("caspian_mirror.spice", {"p": ["XB1P", "XB9P"], "n": ["XB1N", "XB9N"]}, "leg"),
]
MISMATCH_DEVICES = {
    "tg":   CORE_DEVICES + [("caspian_sampler.spice",      {"p": ["XMNP"], "n": ["XMNN"]}, "nmos"),
                            ("caspian_sampler.spice",      {"p": ["XMPP"], "n": ["XMPN"]}, "pmos")],
    "boot": CORE_DEVICES + [("caspian_sampler_boot.spice", {"p": ["XMSP"], "n": ["XMSN"]}, "nmos")],
}

# Reference branch of the mirror and one leg unit, as switch.sp and unit.sp name their nets
MIRROR     = "caspian_mirror.spice"
REFERENCE  = {"XRLS": {"IBIAS": "RIBIAS", "BOTTOM": "RBOTTOM", "VSS": "0"},
              "XCR":  {"BOTTOM": "RBOTTOM", "IBIAS": "RIBIAS", "CASR": "RCAS", "VSS": "0"},
              "XBR":  {"CASR": "RCAS", "BOTTOM": "RBOTTOM", "SELR": "RSEL", "VSS": "0"},
              "XSR":  {"SELR": "RSEL", "ENLO": "VDDL", "VSS": "0"}}
UNIT       = {"XCR":  {"BOTTOM": "UDRAIN", "IBIAS": "RIBIAS", "CASR": "UCAS", "VSS": "0"},
              "XBR":  {"CASR": "UCAS", "BOTTOM": "UGATE", "SELR": "USEL", "VSS": "0"},
              "XSR":  {"SELR": "USEL", "ENLO": "VDDL", "VSS": "0"}}

# ngspice words a failure in several ways, and a write that finds no vector only warns
FAILURE = re.compile(r"error|warning from checkvalid|aborted|timestep too small|singular matrix"
                     r"|no such vector|not converge", re.IGNORECASE)


class BenchError(Exception):
    """A block run that failed or left no usable result."""


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
    return SimpleNamespace(folder=Path(os.environ["SIGNOFF_DIR"]),
                           header=Path(os.environ["SIGNOFF_HEADER"]),
                           netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                           temperature=float(os.environ["SIGNOFF_TEMP"]))


def simulate(setting, name, params=None, lines=()):
    """Run model/NAME.sp behind the corner's header and cells, in the run folder."""
    deck = setting.folder / f"model_{name}.sp"
    text = [f"* caspian-driver model bench: {name}",
            f".include {setting.header}",
            f".include {setting.netlist}"]
    text += [f".param {key} = {value!r}" for key, value in (params or {}).items()]
    text += list(lines)
    text += [f".include {ROOT / 'model' / (name + '.sp')}", ".end"]
    deck.write_text("\n".join(text) + "\n")

    log = setting.folder / f"model_{name}.log"
    begun = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=setting.folder,
                              capture_output=True, text=True, timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{name}: ngspice did not run: {error}") from None
    log.write_text(done.stdout + done.stderr)
    failed(name, done.returncode, done.stdout + done.stderr, log)
    print(f"model bench: {name} ran in {time.monotonic() - begun:.1f} s", file=sys.stderr)


def failed(name, code, output, log):
    """Raise on a non-zero exit or on any line of the log that reports a failure."""
    lines = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if code != 0 or lines:
        reason = lines[0] if lines else f"exit code {code}"
        raise BenchError(f"{name}: {reason} (see {log})")


def plot(setting, name):
    """The one plot of a raw file that a run wrote."""
    plots = rawfile.read(setting.folder / f"{name}.raw")
    if len(plots) != 1:
        raise BenchError(f"{name}.raw holds {len(plots)} plots, not one")
    return plots[0]


def instance_line(file, instance):
    """Fields of one instance line in a schematic file, continuation lines joined."""
    text = re.sub(r"\n\+", " ", (ROOT / "spice" / file).read_text())
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].upper() == instance.upper():
            return fields
    raise BenchError(f"spice/{file} has no instance {instance}")


def copied(file, instance, name, nets):
    """An instance line of a schematic file under a new name, its nets renamed."""
    fields = instance_line(file, instance)
    kind = next((index for index, field in enumerate(fields) if field.startswith(("sg13_", "rppd"))), None)
    if kind is None:
        raise BenchError(f"{instance} in spice/{file} is no kit device")
    try:
        renamed = [nets[net.upper()] for net in fields[1:kind]]
    except KeyError as error:
        raise BenchError(f"{instance} in spice/{file} has net {error} that the copy does not name") from None
    return " ".join([name] + renamed + fields[kind:])


def device_size(file, instance):
    """(model, W um, L um) of one kit MOS in a schematic file."""
    fields = instance_line(file, instance)
    kind = next((field for field in fields if field.startswith("sg13_")), None)
    sizes = dict(field.split("=", 1) for field in fields if "=" in field)
    if kind is None:
        raise BenchError(f"{instance} in spice/{file} is no kit MOS")
    try:
        width, length = (float(sizes[key].removesuffix("u")) for key in ("w", "l"))
    except (KeyError, ValueError):
        raise BenchError(f"{instance} in spice/{file} has no w and l in um") from None
    return kind, width, length


def value_at(frequency, values, at):
    """A complex AC result at one frequency, interpolated on the log axis."""
    if not frequency[0] <= at <= frequency[-1]:
        raise BenchError(f"{at:g} Hz lies outside the sweep")
    points = np.log(frequency)
    return complex(np.interp(np.log(at), points, values.real),
                   np.interp(np.log(at), points, values.imag))


# ----------------------------------------------------------------------------
# Block parameters
# ----------------------------------------------------------------------------

def coupling(setting, mode, tone):
    """Coupling ratio and corner, input and load capacitances, follower lag and noise."""
    sweep = plot(setting, f"coupling_ac_{mode}")
    frequency = sweep["frequency"].real
    differential = sweep["v(inpa)"] - sweep["v(inna)"]
    ratio = (sweep["v(gpa)"] - sweep["v(gna)"]) / differential
    follower = value_at(frequency, (sweep["v(sfpa)"] - sweep["v(sfna)"]) / differential, tone)
    noise = plot(setting, f"coupling_noise_{mode}")
    return SimpleNamespace(
        alpha=abs(value_at(frequency, ratio, tone)),
        corner=highpass_corner(frequency, ratio),
        input_capacitance=model.capacitance(frequency, -sweep["i(vinpa)"] / sweep["v(inpa)"], tone),
        load_capacitance=model.capacitance(frequency, -sweep["i(voutpc)"], tone),
        tracking_capacitance=model.capacitance(frequency, -sweep["i(vsfpd)"], tone),
        follower_lag=-follower.imag / (2 * np.pi * tone * follower.real),
        noise_frequency=noise["frequency"].real,
        noise_density=noise["onoise_spectrum"].real)


def follower_sweeps(setting, mode):
    """Per-side transfers of one mode, with their shifted sweeps and the leg current."""
    def sides(name):
        sweep = plot(setting, name)
        return model.side_transfers(sweep["v(v-sweep)"], sweep["v(sfpf)"], sweep["v(sfnf)"], FIT_WINDOW)

    nominal = plot(setting, f"follower_{mode}")
    middle = int(np.argmin(np.abs(nominal["v(v-sweep)"])))
    sweeps = SimpleNamespace(boot=sides(f"follower_{mode}"),
                             injected=sides(f"follower_{mode}_injected"),
                             leg_current=abs(nominal["i(vddf)"][middle]) / 2)
    if mode == "fast":
        sweeps.plain = sides("follower_fast_plain")
        sweeps.m1 = sides("follower_fast_m1")
        sweeps.m3 = sides("follower_fast_m3")
    return sweeps


def unit_gm_over_id(setting):
    """gm/I of the mirror unit from its gate stepped about the reference's."""
    unit = plot(setting, "switch_unit")
    shift, current = unit["v(v-sweep)"], -unit["i(vunit)"]
    middle = int(np.argmin(np.abs(shift)))
    if not 0 < middle < shift.size - 1 or not current[middle] > 0:
        raise BenchError("unit sweep does not hold an unshifted, conducting point inside it")
    conductance = np.gradient(current, shift)[middle]
    if not conductance > 0:
        raise BenchError("unit device conducts less as its gate rises")
    return conductance / current[middle]


def switch_sweeps(setting):
    """Ron(v) of each side, its shifts with more NMOS and PMOS drive, and the mirror unit's gm/I."""
    sweep = plot(setting, "switch_ron")
    level = sweep["v(v-sweep)"]

    def sides(index):
        return tuple(model.switch_resistance(level, sweep[f"i(vdrop{side}{index})"], SWITCH_DROP)
                     for side in "pn")

    return SimpleNamespace(ron=sides(1), stronger={"nmos": sides(2), "pmos": sides(3)}, levels=level,
                           gm_over_id=unit_gm_over_id(setting), tracking_capacitance=None)


def boot_switch_sweeps(setting):
    """Ron(v) of each bootstrapped side and with more switch drive, read while tracking after a hold.

    The load on SFP while tracking comes from the same run, as the charge of a
    step at the follower's level, because no operating point holds the bootstrap
    charge that .ac would need."""
    trace = plot(setting, "switch_ron")
    instants = trace["time"]

    def sides(prefix):
        return tuple(model.transient_resistance(
            BOOT_LEVELS,
            [model.settled_mean(instants, trace[f"i(v{prefix}{side}{index})"], *RON_WINDOW)
             for index in range(BOOT_LEVELS.size)],
            SWITCH_DROP) for side in "pn")

    return SimpleNamespace(ron=sides("load"), stronger={"nmos": sides("shifted")}, levels=BOOT_LEVELS,
                           gm_over_id=unit_gm_over_id(setting),
                           tracking_capacitance=model.ramp_capacitance(instants, trace["i(vsfc)"], *RAMP_WINDOW,
                                                                       RAMP_STEP))


def shifted_sampler(netlist, switches, shift):
    """The netlist's caspian_sampler as caspian_sampler_shifted, each switch gate shift above its drive."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    found = re.search(r"^\.subckt\s+caspian_sampler\s.*?^\.ends\b", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise BenchError(f"{netlist} holds no subcircuit caspian_sampler")
    lines = found.group(0).splitlines()
    lines[0] = re.sub(r"caspian_sampler", "caspian_sampler_shifted", lines[0], count=1, flags=re.IGNORECASE)
    lines[-1] = ".ends caspian_sampler_shifted"

    missing = set(name.upper() for name in switches)
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].upper() in missing:
            missing.remove(fields[0].upper())
            gate = fields[2]
            fields[2] = f"{gate}_SHIFTED"
            lines[index] = " ".join(fields) + f"\nVSHIFT_{fields[0]} {gate}_SHIFTED {gate} dc {shift}"
    if missing:
        raise BenchError(f"caspian_sampler in {netlist} has no switch {', '.join(sorted(missing))}")
    return lines


def boot_switch_lines(setting, devices, level):
    """Samplers of the boot switch run: a nominal and a shifted pair per level, and the load's step."""
    switches = [name for _, sides, role in devices if role == "nmos" for names in sides.values() for name in names]
    lines = shifted_sampler(setting.netlist, switches, SWITCH_SHIFT)
    saves = ["i(vsfc)"]
    for index, value in enumerate(BOOT_LEVELS):
        far = value - SWITCH_DROP
        lines += [f"VSF{index} SF{index} 0 dc {value}",
                  f"VLOADP{index} LOADP{index} 0 dc {far}",
                  f"VLOADN{index} LOADN{index} 0 dc {far}",
                  f"VSHIFTEDP{index} SHIFTEDP{index} 0 dc {far}",
                  f"VSHIFTEDN{index} SHIFTEDN{index} 0 dc {far}",
                  f"XRON{index} SF{index} SF{index} TRK TRKB LOADP{index} LOADN{index} VDDL 0 caspian_sampler",
                  f"XSHIFTED{index} SF{index} SF{index} TRK TRKB SHIFTEDP{index} SHIFTEDN{index} VDDL 0 "
                  "caspian_sampler_shifted"]
        saves += [f"i(v{prefix}{side}{index})" for prefix in ("load", "shifted") for side in "pn"]

    low, high = level - RAMP_STEP / 2, level + RAMP_STEP / 2
    lines += [f"VSFC SFC 0 pwl(0 {low} {RAMP_START} {low} {RAMP_START + 1e-9} {high})",
              f"VSNC SNC 0 dc {level}",
              "XCAP SFC SNC TRK TRKB OUTPC OUTNC VDDL 0 caspian_sampler",
              ".save " + " ".join(saves)]
    return lines


def transistor_thd(setting):
    """THD of the transistors' tracking output, the record taken as the thd bench takes it."""
    trace = plot(setting, "tracking")
    record = SimpleNamespace(fin=TONE, points=POINTS, cycles=CYCLES, settle=SETTLE)
    return coherent_distortion(trace["time"], trace["v(outp)"] - trace["v(outn)"], record)


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def tracking_path(sweeps, inject, switch, couple):
    """Both sides, Rout(x) = (p_injected - p) / I, and the measured capacitances.

    The follower's own lag at the tone is taken as Rout(0) times an inner node
    capacitance, which adds to the sampler's load on SFP. The sampler's tracking
    load comes from the switch run where it gives one, else from the .ac run."""
    sides = [(transfer, (injected - transfer) / inject)
             for transfer, injected in zip(sweeps.boot, sweeps.injected)]
    inner = max(couple.follower_lag, 0.0) / float(np.mean([resistance[0] for _, resistance in sides]))
    tracking = couple.tracking_capacitance if switch.tracking_capacitance is None else switch.tracking_capacitance
    node = tracking - couple.load_capacitance + inner
    return model.Path(model.Side(*sides[0], switch.ron[0]), model.Side(*sides[1], switch.ron[1]),
                      node, couple.load_capacitance)


def sensitivities(sweeps, switch, devices):
    """Per side, each device's sensitivity to its threshold, with the kit's sigma."""
    sigmas = []
    for file, instances, _ in devices:
        per_side = {}
        for side, names in instances.items():
            sizes = [device_size(file, instance) for instance in names]
            area = sum(width * length for _, width, length in sizes)
            per_side[side] = model.threshold_sigma(sizes[0][0], area)
        sigmas.append(per_side)

    result = []
    for index, side in enumerate("pn"):
        nominal = sweeps.boot[index]

        def switch_term(kind, ron=switch.ron[index]):
            stronger = switch.stronger[kind][index]
            return lambda level: -(stronger(level) - ron(level)) / SWITCH_SHIFT

        # A gate raised by GATE_SHIFT acts as a threshold lowered by as much
        terms = {"follower":  {"transfer": -(sweeps.m1[index] - nominal) / GATE_SHIFT},
                 "bootstrap": {"transfer": -(sweeps.m3[index] - nominal) / GATE_SHIFT}}
        # A leg threshold up by dV takes I gm/I dV from the leg, as injection into SFP does
        terms["leg"] = {"transfer": (sweeps.injected[index] - nominal) / INJECT["fast"]
                        * sweeps.leg_current * switch.gm_over_id}
        for kind in switch.stronger:
            terms[kind] = {"switch": switch_term(kind)}

        try:
            result.append([model.Sensitivity(sigmas[number][side], **terms[role])
                           for number, (_, _, role) in enumerate(devices)])
        except KeyError as error:
            raise BenchError(f"the switch run gives no sensitivity for {error}") from None
    return result


def within_switch_sweep(path, levels, amplitude):
    """The follower's swing must lie inside the switch sweep."""
    for side, sign in ((path.positive, 1), (path.negative, -1)):
        swing = np.polynomial.polynomial.polyval(np.array([-amplitude, amplitude]) * sign, side.transfer)
        if swing.min() < levels[0] or swing.max() > levels[-1]:
            raise BenchError(f"follower swing {swing.min():.3f} to {swing.max():.3f} V leaves the "
                             f"switch sweep {levels[0]:.3f} to {levels[-1]:.3f} V")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def block_runs(setting, sampler):
    """Every block run of the corner, then the transistor tracking run."""
    simulate(setting, "coupling",
             {"vcm": COMMON_MODE, "ibias": BIAS_CURRENT, "rsource": model.SOURCE_OHMS})
    couple = {"fast": coupling(setting, "fast", TONE),
              "low": coupling(setting, "low", CHAIN_TONES["low"])}

    simulate(setting, "follower",
             {"vcm": COMMON_MODE, "ibias": BIAS_CURRENT, "alpha_fast": couple["fast"].alpha,
              "alpha_low": couple["low"].alpha, "shift": GATE_SHIFT,
              "inject_fast": INJECT["fast"], "inject_low": INJECT["low"]})
    sweeps = {mode: follower_sweeps(setting, mode) for mode in ("fast", "low")}

    copies = ([copied(MIRROR, instance, f"{instance}_REFERENCE", nets) for instance, nets in REFERENCE.items()]
              + [copied(MIRROR, instance, f"{instance}_UNIT", nets) for instance, nets in UNIT.items()])
    level = float(np.mean([side[0] for side in sweeps["fast"].boot]))
    if sampler == "boot":
        simulate(setting, "unit", {"ibias": BIAS_CURRENT, "vunit": level}, copies)
        simulate(setting, "switch_boot", {"thold": BOOT_HOLD, "tstop": BOOT_STOP, "tstep": BOOT_STEP},
                 boot_switch_lines(setting, MISMATCH_DEVICES[sampler], level))
        switch = boot_switch_sweeps(setting)
    else:
        simulate(setting, "switch", {"dgate": SWITCH_SHIFT, "ibias": BIAS_CURRENT, "vunit": level}, copies)
        switch = switch_sweeps(setting)

    # The boot switch's gate needs a hold phase first, and the transmission gate tracks from the start
    clock = {"tg": 1, "boot": 0}[sampler]
    simulate(setting, "tracking",
             {"speed": 1, "fin": TONE, "settle": SETTLE, "record": CYCLES / TONE, "clock_start": clock,
              "thold": BOOT_HOLD},
             [f".include {ROOT / 'benches' / 'rails.inc'}", f".include {ROOT / 'model' / 'dut.inc'}"])
    return couple, sweeps, switch, transistor_thd(setting)


def predict(setting, sampler, couple, sweeps, switch, transistor):
    """The model's figures beside the transistor THD."""
    paths = {mode: tracking_path(sweeps[mode], INJECT[mode], switch, couple[mode])
             for mode in ("fast", "low")}
    figures = {}

    # ---- fast-mode THD at the thd bench's tone ----
    fast = paths["fast"]
    gate = AMPLITUDE * abs(model.input_response(TONE, couple["fast"].input_capacitance))
    within_switch_sweep(fast, switch.levels, gate)
    phasors = model.path_harmonics(fast, gate, TONE)
    figures["thd_db"] = model.thd_db(phasors)
    figures["hd2_db"] = model.level_db(phasors[2])
    figures["hd3_db"] = model.level_db(phasors[3])
    figures["thd_follower_db"] = model.thd_db(model.path_harmonics(fast, gate, TONE, static=True))
    figures["transistor_thd_db"] = transistor.thd_db
    figures["transistor_hd3_db"] = transistor.harmonics[3]
    figures["thd_error_db"] = abs(figures["thd_db"] - transistor.thd_db)

    # ---- fast-mode THD near Nyquist ----
    gate = AMPLITUDE * abs(model.input_response(NYQUIST_TONE, couple["fast"].input_capacitance))
    within_switch_sweep(fast, switch.levels, gate)
    figures["thd_18mhz_db"] = model.thd_db(model.path_harmonics(fast, gate, NYQUIST_TONE))

    # ---- gain, poles, noise and SNDR per mode ----
    for mode, path in paths.items():
        tone = CHAIN_TONES[mode]
        sides = (path.positive, path.negative)
        rout = float(np.mean([side.output_resistance[0] for side in sides]))
        ron = float(np.mean([side.switch_ohms(side.transfer[0]) for side in sides]))
        pole = model.output_pole(rout, ron, path.node_capacitance, path.load_capacitance)
        gain = model.differential_gain(path.positive.transfer, path.negative.transfer)

        density = (couple[mode].noise_frequency, couple[mode].noise_density)
        noise = model.output_noise(*density, ron, pole, path.load_capacitance, setting.temperature,
                                   *NOISE_BAND)
        sampled = model.output_noise(*density, ron, pole, path.load_capacitance, setting.temperature,
                                     NOISE_BAND[0])

        gate = AMPLITUDE * abs(model.input_response(tone, couple[mode].input_capacitance))
        within_switch_sweep(path, switch.levels, gate)
        distortion = model.thd_db(model.path_harmonics(path, gate, tone))
        peak = 2 * gate * gain / abs(1 + 1j * tone / pole)

        figures[f"gain_{mode}"] = gain
        figures[f"rout_{mode}_ohm"] = rout
        figures[f"pole_{mode}_hz"] = pole
        figures[f"bw_{mode}_hz"] = model.bandwidth(couple[mode].input_capacitance, pole)
        figures[f"noise_{mode}_uvrms"] = noise * 1e6
        figures[f"sampled_noise_{mode}_uvrms"] = sampled * 1e6
        figures[f"chain_thd_{mode}_db"] = distortion
        figures[f"sndr_{mode}_db"] = model.sndr_db(peak, distortion, sampled)
    figures["offset_mv"] = model.offset(fast.positive.transfer, fast.negative.transfer) * 1e3

    # ---- step tail below the coupling corner ----
    below = model.differential_gain(*sweeps["fast"].plain)
    figures["gain_below"] = below
    figures["coupling_corner_hz"] = couple["fast"].corner
    figures["step_tail_lsb"] = model.step_tail_lsb(
        figures["gain_fast"], below, model.FULL_SCALE, TAIL_TIME,
        model.coupling_time_constant(couple["fast"].corner))

    # ---- mismatch yield ----
    gate = AMPLITUDE * abs(model.input_response(MISMATCH_TONE, couple["fast"].input_capacitance))
    spread = model.mismatch_spread(fast, sensitivities(sweeps["fast"], switch, MISMATCH_DEVICES[sampler]),
                                   gate, MISMATCH_TONE, PARTS, SEED)
    figures["yield_pct"] = spread.yield_pct
    figures["worst_thd_db"] = float(np.max(spread.thd_db))
    figures["thd_sigma_db"] = float(np.std(spread.thd_db, ddof=1))
    figures["offset_sigma_mv"] = spread.offset_sigma * 1e3
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench")
    parser.add_argument("--sampler", required=True, choices=sorted(MISMATCH_DEVICES),
                        help="the sampler variant that the configuration simulates")
    sampler = parser.parse_args(arguments).sampler
    try:
        setting = environment()
        figures = predict(setting, sampler, *block_runs(setting, sampler))
    except (BenchError, MeasurementError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    if print_figures("model bench", figures):
        return 1

    # CPU time of this process and every simulation, for the record
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"model bench: {sum(item.ru_utime + item.ru_stime for item in usage):.1f} s of CPU",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
