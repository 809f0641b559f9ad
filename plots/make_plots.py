#!/usr/bin/env python3
# ============================================================================
# make_plots.py
# Datasheet plots from signoff sim runs
# ============================================================================
import re
import shlex
import subprocess
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from caspian import rawfile

CONFIG      = "signoff/caspian.toml"
CORNERS     = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SWEEP_MHZ   = [1, 3, 5, 7, 9, 11, 13, 15, 17, 19]
RUNS        = Path("build/plots")
DOC         = ROOT / "doc"
LSB         = 0.5 / 1024
STEP_AT     = 1e-6
MAX_BYTES   = 150_000
JOBS        = 8
SAMPLERS    = {"tg": "transmission gate", "boot": "bootstrapped switch"}
THD_CORNERS = ["tt", "ss_hot"]

# signoff sim exits 1 when a row misses, and the ac runs in the low-power mode
# always miss bw_fast. Every run is checked for its own results below instead.
RAN = (0, 1)

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|\S+)\s*$")
PARAMETER = re.compile(r"^\.param (\w+)=([-+0-9.eE]+)$")
CELL_NOTE = re.compile(r"^\* (caspian_\w+)(?:, extracted by (\w+))?$")


class PlotError(Exception):
    """A run whose results cannot be plotted."""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(name, bench, corners, *at, sampler="tg"):
    """Run one bench of one sampler variant through signoff sim, and return the command."""
    command = ["signoff", "sim", CONFIG, "-D", f"sampler={sampler}", bench, "--corner", ",".join(corners)]
    for setting in at:
        command += ["--at", setting]
    command += ["-j", str(JOBS), "--out", str(RUNS / name)]
    print("==", shlex.join(command), flush=True)

    (ROOT / RUNS).mkdir(parents=True, exist_ok=True)
    log = ROOT / RUNS / f"{name}.log"
    with log.open("w") as stream:
        done = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    print(log.read_text().rstrip().rsplit("\n", 1)[-1], flush=True)
    if done.returncode not in RAN:
        raise PlotError(f"{shlex.join(command)} exited with {done.returncode}, see {log}")
    return shlex.join(command)


def runs(name, bench):
    """[(corner, {parameter: value}, folder)] of every run of a bench."""
    found = []
    for folder in sorted((ROOT / RUNS / name / "spec" / bench).iterdir()):
        corner = [name for name in CORNERS if folder.name == name or folder.name.startswith(name + "_")]
        if len(corner) != 1:
            raise PlotError(f"run folder {folder} names no corner of {', '.join(CORNERS)}")
        parameters = {}
        for line in (folder / "run.sp").read_text().splitlines():
            if setting := PARAMETER.match(line):
                parameters[setting[1]] = float(setting[2])
        found.append((corner[0], parameters, folder))
    if not found:
        raise PlotError(f"no runs of {bench} under {RUNS / name}")
    return found


def figure(folder, log, name):
    """The one value printed as 'name = number' in a run's log."""
    values = [match[2] for line in (folder / log).read_text().splitlines()
              if (match := FIGURE.match(line)) and match[1] == name]
    if len(values) != 1:
        raise PlotError(f"{folder / log} prints {name} {len(values)} times")
    try:
        return float(values[0])
    except ValueError:
        raise PlotError(f"{folder / log}: {name} = {values[0]} is not a number") from None


def netlist(folders):
    """Which cells were extracted and which schematic, the same in every run."""
    kinds = set()
    for folder in folders:
        extracted, schematic = [], []
        for line in (folder / "cells.spice").read_text().splitlines():
            if match := CELL_NOTE.match(line):
                (extracted if match[2] else schematic).append(match[1])
        kinds.add((tuple(extracted), tuple(schematic)))
    if len(kinds) != 1:
        raise PlotError("runs of one plot differ in which cells are extracted")
    extracted, schematic = kinds.pop()
    if not extracted:
        return "Schematic of every block"
    return f"Extracted {', '.join(extracted)}; schematic {', '.join(schematic)}"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def new_figure():
    plot, axes = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    return plot, axes


def save(plot, name, command, label):
    footer = textwrap.fill(command, 110, subsequent_indent="    ") + "\n" + label
    plot.text(0.01, 0.01, footer, fontsize=6, family="monospace", va="bottom")
    plot.tight_layout(rect=(0, 0.09, 1, 1))
    path = DOC / name
    plot.savefig(path, metadata={"Software": None})
    plt.close(plot)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, over {MAX_BYTES}")
    print(f"wrote {path.relative_to(ROOT)} ({size // 1000} kB)")


def thd_plot():
    thd, commands, folders = {}, [], []
    for sampler in SAMPLERS:
        name = f"thdsweep_{sampler}"
        commands.append(simulate(name, "thdsweep", THD_CORNERS, "speed=1",
                                 "fin_mhz=" + ",".join(str(mhz) for mhz in SWEEP_MHZ), sampler=sampler))
        for corner, parameters, folder in runs(name, "thdsweep"):
            thd[sampler, corner, parameters["fin_mhz"]] = figure(folder, "post.log", "thd_db")
            folders.append(folder)
    missing = [key for key in ((sampler, corner, mhz) for sampler in SAMPLERS for corner in THD_CORNERS
                               for mhz in SWEEP_MHZ) if key not in thd]
    if missing:
        raise PlotError(f"thdsweep has no THD at {missing}")

    plot, axes = new_figure()
    for sampler, style in zip(SAMPLERS, ["-", "--"]):
        for corner, color in zip(THD_CORNERS, ["tab:blue", "tab:red"]):
            axes.plot(SWEEP_MHZ, [thd[sampler, corner, mhz] for mhz in SWEEP_MHZ], style, color=color,
                      marker="o", markersize=3, label=f"{SAMPLERS[sampler]}, {corner}")
    axes.axhline(-60, color="black", linestyle="--", linewidth=0.8,
                 label="specification's limit at 4 MHz")
    axes.plot([18.5], [-75], marker="v", color="black", linestyle="none",
              label="thd_nyquist limit, bootstrapped switch")
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("THD (dBc)")
    axes.set_title("Fast-mode THD of the tracking output, 0.5 Vppd")
    axes.set_xticks(SWEEP_MHZ)
    axes.set_ylim(5 * np.floor(min(thd.values()) / 5) - 5, -55)
    axes.legend(fontsize=7, ncol=2, loc="lower right")
    save(plot, "thd_frequency.png", "\n".join(commands), netlist(folders))


def ron_plot():
    corners = ["tt", "ss_cold"]
    commands, folders = [], []
    plot, axes = new_figure()
    for sampler, style in zip(SAMPLERS, ["-", "--"]):
        name = f"switch_{sampler}"
        commands.append(simulate(name, "switch", corners, sampler=sampler))
        for corner, _, folder in sorted(runs(name, "switch"), key=lambda run: corners.index(run[0])):
            folders.append(folder)
            color = "tab:blue" if corner == "tt" else "tab:red"
            if sampler == "tg":
                volts = [0.20 + 0.05 * index for index in range(15)]
                ron = [figure(folder, "run.log", f"ron_cell_v{round(100 * volt):03d}") for volt in volts]
                axes.plot(volts, ron, style, color=color, marker="o", markersize=3,
                          label=f"{SAMPLERS[sampler]}, {corner}")
                continue
            for mode, marker in (("fast", "o"), ("low", "s")):
                middle = figure(folder, "run.log", f"cm_{mode}_v")
                volts = [middle - 0.15 + 0.05 * index for index in range(7)]
                ron = [figure(folder, "run.log", f"ron_{mode}_{index}") for index in range(7)]
                axes.plot(volts, ron, style, color=color, marker=marker, markersize=3,
                          label=f"{SAMPLERS[sampler]}, {corner}, {mode} swing")
    axes.axhline(400, color="black", linestyle=":", linewidth=0.8, label="switch_ron limit, 400 ohm")
    axes.axhline(150, color="black", linestyle="--", linewidth=0.8, label="boot_switch_ron limit, 150 ohm")
    axes.set_xlabel("follower-side voltage SFP (V)")
    axes.set_ylabel("Ron (ohm)")
    axes.set_title("Switch on-resistance against voltage")
    axes.set_ylim(0, 450)
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    save(plot, "ron_voltage.png", "\n".join(commands), netlist(folders))


def ac_plot():
    command = simulate("ac", "ac", ["tt"], "speed=0,1")
    found = runs("ac", "ac")
    if sorted(parameters["speed"] for _, parameters, _ in found) != [0.0, 1.0]:
        raise PlotError("ac needs one run in each mode")

    plot, axes = new_figure()
    for corner, parameters, folder in sorted(found, key=lambda run: -run[1]["speed"]):
        data = rawfile.find_plot(rawfile.read(folder / "ac.raw"), "frequency", is_complex=True)
        frequency = data["frequency"].real
        gain = np.abs((data["v(outp)"] - data["v(outn)"]) / (data["v(srcp)"] - data["v(srcn)"]))
        bandwidth = figure(folder, "post.log", "bw_hz")
        mode = "fast mode" if parameters["speed"] == 1 else "low-power mode"
        line, = axes.semilogx(frequency, 20 * np.log10(gain),
                              label=f"{mode}, -3 dB at {bandwidth / 1e6:.0f} MHz")
        at_bandwidth = np.interp(np.log10(bandwidth), np.log10(frequency), 20 * np.log10(gain))
        axes.plot([bandwidth], [at_bandwidth], marker="o", color=line.get_color())
    axes.set_xlim(1e3, 1e10)
    axes.set_ylim(-30, 3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("(OUTP - OUTN) / source (dB)")
    axes.set_title("Tracking response at tt, 500 ohm per leg, switch and 1 pF loads")
    axes.legend(fontsize=8, loc="lower left")
    save(plot, "ac_response.png", command, netlist(folder for _, _, folder in found))


def step_plot():
    corners = ["tt", "ss_hot"]
    command = simulate("steptail", "steptail", corners, "speed=1")
    found = runs("steptail", "steptail")
    if sorted(corner for corner, _, _ in found) != sorted(corners):
        raise PlotError(f"steptail needs one run at each of {', '.join(corners)}")

    plot, axes = new_figure()
    for corner, _, folder in sorted(found, key=lambda run: corners.index(run[0])):
        data = rawfile.find_plot(rawfile.read(folder / "steptail.raw"), "time", is_complex=False)
        time = data["time"]
        difference = data["v(outp)"] - data["v(outn)"]
        error = np.abs(difference - difference[-1]) / LSB
        after = (time > STEP_AT + 5e-9) & (error > 0)
        tail = figure(folder, "run.log", "tail_lsb")
        axes.loglog(time[after] - STEP_AT, error[after],
                    label=f"{corner}, {tail:.1f} LSB at 1 us")
    axes.axhline(2, color="black", linestyle="--", linewidth=0.8, label="step_tail limit, 2 LSB at 1 us")
    axes.axvline(1e-6, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlim(5e-9, 3e-4)
    axes.set_ylim(1e-2, 1e3)
    axes.set_xlabel("time after the step (s)")
    axes.set_ylabel("|error| against the settled value (LSB of 0.488 mV)")
    axes.set_title("Tracking-path error after a full-scale step, fast mode")
    axes.legend(fontsize=8, loc="lower left")
    save(plot, "step_tail.png", command, netlist(folder for _, _, folder in found))


def main():
    try:
        thd_plot()
        ron_plot()
        ac_plot()
        step_plot()
    except (PlotError, OSError, rawfile.RawFileError) as error:
        print(f"make_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
