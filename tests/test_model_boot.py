# ============================================================================
# test_model_boot.py
# Bootstrapped switch extraction from transient raw files
# ============================================================================
from types import SimpleNamespace

import numpy as np
import pytest

from caspian.errors import MeasurementError
from model import bench
from model import caspian_model as model
from rawwriter import write_raw

DROP = bench.SWITCH_DROP


def ron_of(level):
    """A known Ron curve, rising with the level as the body effect makes it."""
    return 60.0 + 20.0 * (np.asarray(level) - 0.2) + 8.0 * (np.asarray(level) - 0.5) ** 2


def switch_run(path, shifted_ohms=-1.5, sign=1.0, drop_levels=(), capacitance=1.1e-12, leak=-10e-9):
    """A synthetic switch_ron.raw as switch_boot.sp writes it.

    Each load current settles after TRK rises and then droops by 0.02 % over the
    read window. The step source delivers capacitance times the step over 1 ns,
    on top of a leakage current."""
    time = np.linspace(0, bench.BOOT_STOP, 5401)
    rise = bench.BOOT_HOLD
    settle = np.where(time > rise, 1 - np.exp(-(time - rise) / 0.5e-9), 0.0)
    droop = 1 - 2e-4 * (time - bench.RON_WINDOW[0]) / (bench.RON_WINDOW[1] - bench.RON_WINDOW[0])
    vectors = {"time": time}
    for index, level in enumerate(bench.BOOT_LEVELS):
        for side in "pn":
            nominal = sign * DROP / ron_of(level) * settle * droop
            stronger = sign * DROP / (ron_of(level) + shifted_ohms) * settle * droop
            if index in drop_levels:
                nominal = nominal * 0
            vectors[f"i(vload{side}{index})"] = nominal
            vectors[f"i(vshifted{side}{index})"] = stronger

    # a 1 ns linear step of RAMP_STEP into the load, and its charge returned through Ron Cs
    rate = bench.RAMP_STEP / 1e-9
    ramp = (time >= bench.RAMP_START) & (time <= bench.RAMP_START + 1e-9)
    vectors["i(vsfc)"] = -capacitance * rate * ramp + leak
    write_raw(path / "switch_ron.raw", [("Transient Analysis", vectors)])
    return SimpleNamespace(folder=path)


def unit_run(path):
    shift = np.linspace(-5e-3, 5e-3, 11)
    write_raw(path / "switch_unit.raw",
              [("DC transfer characteristic", {"v(v-sweep)": shift, "i(vunit)": -10e-6 * (1 + 10 * shift)})])


# ----------------------------------------------------------------------------
# Settled mean and Ron
# ----------------------------------------------------------------------------

def test_settled_mean_of_a_steady_window():
    time = np.linspace(0, 50e-9, 501)
    values = np.where(time > 25e-9, 2e-5, 0.0)
    assert model.settled_mean(time, values, 33e-9, 41e-9) == pytest.approx(2e-5)


@pytest.mark.parametrize("fault", ["settling", "drooping", "outside", "nan", "falling"])
def test_unsettled_or_garbled_window_fails(fault):
    time = np.linspace(0, 50e-9, 501)
    values = 2e-5 + 0 * time
    start, stop = 33e-9, 41e-9
    if fault == "settling":
        values = 2e-5 * (1 - np.exp(-(time - 30e-9).clip(0) / 3e-9))
    elif fault == "drooping":
        values = 2e-5 * (1 - 0.05 * time / 50e-9)
    elif fault == "outside":
        stop = 60e-9
    elif fault == "nan":
        values[350] = np.nan
    elif fault == "falling":
        time = time[::-1]
    with pytest.raises(model.ModelError):
        model.settled_mean(time, values, start, stop)


def test_transient_resistance_is_drop_over_current():
    levels = np.linspace(0.1, 1.0, 10)
    ron = model.transient_resistance(levels, DROP / ron_of(levels), DROP)
    assert float(ron(0.5)) == pytest.approx(float(ron_of(0.5)), rel=1e-3)
    with pytest.raises(model.ModelError):
        model.transient_resistance(levels, -DROP / ron_of(levels), DROP)
    with pytest.raises(model.ModelError):
        model.transient_resistance(levels, np.where(levels > 0.5, 0.0, 1e-5), DROP)


# ----------------------------------------------------------------------------
# Load from a step of SFP
# ----------------------------------------------------------------------------

def test_ramp_capacitance_takes_off_the_leakage():
    time = np.linspace(40e-9, 54e-9, 1401)
    ramp = (time >= 43e-9) & (time <= 44e-9)
    leak = -20e-9 + 1e-9 * (time - 40e-9) / 14e-9
    current = -1.1e-12 * 20e-3 / 1e-9 * ramp + leak
    assert model.ramp_capacitance(time, current, 42e-9, 52e-9, 20e-3) == pytest.approx(1.1e-12, rel=2e-3)


@pytest.mark.parametrize("fault", ["falling", "unsettled", "outside", "empty"])
def test_ramp_capacitance_faults(fault):
    time = np.linspace(40e-9, 54e-9, 1401)
    current = -22e-6 * ((time >= 43e-9) & (time <= 44e-9))
    start, stop = 42e-9, 52e-9
    if fault == "falling":
        current = -current
    elif fault == "unsettled":
        current = -22e-6 * np.exp(-(time - 43e-9).clip(0) / 5e-9) * (time >= 43e-9)
    elif fault == "outside":
        start = 30e-9
    elif fault == "empty":
        current = 0 * current
    with pytest.raises(model.ModelError):
        model.ramp_capacitance(time, current, start, stop, 20e-3)


# ----------------------------------------------------------------------------
# Bench reading of a synthetic switch run
# ----------------------------------------------------------------------------

def test_boot_switch_run_known_answer(tmp_path):
    setting = switch_run(tmp_path)
    unit_run(tmp_path)
    switch = bench.boot_switch_sweeps(setting)
    for level in (0.3, 0.5, 0.7):
        for side in (0, 1):
            assert float(switch.ron[side](level)) == pytest.approx(float(ron_of(level)), rel=2e-3)
            assert float(switch.stronger["nmos"][side](level)) == pytest.approx(float(ron_of(level)) - 1.5,
                                                                                 rel=2e-3)
    assert switch.tracking_capacitance == pytest.approx(1.1e-12, rel=2e-3)
    assert switch.gm_over_id == pytest.approx(10.0, rel=1e-6)
    assert set(switch.stronger) == {"nmos"}


def test_boot_switch_run_against_the_drop_fails(tmp_path):
    unit_run(tmp_path)
    with pytest.raises(model.ModelError):
        bench.boot_switch_sweeps(switch_run(tmp_path, sign=-1.0))
    with pytest.raises(model.ModelError):
        bench.boot_switch_sweeps(switch_run(tmp_path, drop_levels=(4,)))


def test_boot_switch_run_missing_or_garbled(tmp_path):
    unit_run(tmp_path)
    setting = SimpleNamespace(folder=tmp_path)
    with pytest.raises(MeasurementError):
        bench.boot_switch_sweeps(setting)

    switch_run(tmp_path)
    data = (tmp_path / "switch_ron.raw").read_bytes()
    (tmp_path / "switch_ron.raw").write_bytes(data[:len(data) * 2 // 3])
    with pytest.raises(MeasurementError):
        bench.boot_switch_sweeps(setting)


def test_boot_switch_run_without_a_vector_fails(tmp_path):
    unit_run(tmp_path)
    setting = switch_run(tmp_path)
    plot = bench.plot(setting, "switch_ron")
    vectors = {name: values for name, values in plot.vectors.items() if name != "i(vshiftedn3)"}
    write_raw(tmp_path / "switch_ron.raw", [("Transient Analysis", vectors)])
    with pytest.raises(MeasurementError):
        bench.boot_switch_sweeps(setting)


# ----------------------------------------------------------------------------
# Netlist copy with the switch gates shifted
# ----------------------------------------------------------------------------

NETLIST = """* cells
.subckt caspian_core A B
XM1 A B 0 0 sg13_hv_nmos w=1u l=1u
.ends caspian_core
.subckt caspian_sampler SFP SFN TRK TRKB OUTP OUTN VDDL VSS
XMSP OUTP GP SFP VSS sg13_lv_nmos w=12u l=0.13u ng=2
+ ad=2.28p as=4.08p pd=12.76u ps=25.36u
XM4P BP GP SFP VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMSN OUTN GN SFN VSS sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
.ends caspian_sampler
"""


def test_shifted_sampler_moves_the_switch_gates_alone(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    lines = "\n".join(bench.shifted_sampler(netlist, ["XMSP", "XMSN"], 0.01)).splitlines()
    assert lines[0].split()[:2] == [".subckt", "caspian_sampler_shifted"]
    assert lines[-1] == ".ends caspian_sampler_shifted"
    assert "XMSP OUTP GP_SHIFTED SFP VSS sg13_lv_nmos" in "\n".join(lines)
    assert "ad=2.28p" in next(line for line in lines if line.startswith("XMSP"))
    assert "VSHIFT_XMSP GP_SHIFTED GP dc 0.01" in lines
    assert "VSHIFT_XMSN GN_SHIFTED GN dc 0.01" in lines
    assert next(line for line in lines if line.startswith("XM4P")).split()[2] == "GP"
    assert not any("caspian_core" in line for line in lines)


def test_shifted_sampler_needs_its_switches(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    with pytest.raises(bench.BenchError):
        bench.shifted_sampler(netlist, ["XMSP", "XMNP"], 0.01)
    netlist.write_text(NETLIST.replace("caspian_sampler", "caspian_other"))
    with pytest.raises(bench.BenchError):
        bench.shifted_sampler(netlist, ["XMSP"], 0.01)


def test_each_variant_names_its_own_switches():
    boot = [sides for file, sides, role in bench.MISMATCH_DEVICES["boot"] if file == "caspian_sampler_boot.spice"]
    assert boot == [{"p": ["XMSP"], "n": ["XMSN"]}]
    assert bench.device_size("caspian_sampler_boot.spice", "XMSP")[0] == "sg13_lv_nmos"
    tg = [role for file, _, role in bench.MISMATCH_DEVICES["tg"] if file == "caspian_sampler.spice"]
    assert tg == ["nmos", "pmos"]


def test_sampler_argument_is_required(capsys):
    with pytest.raises(SystemExit):
        bench.main([])
    with pytest.raises(SystemExit):
        bench.main(["--sampler", "gate"])
