# ============================================================================
# test_model.py
# Model equations against parameter sets with known answers
# ============================================================================
import math
from types import SimpleNamespace

import numpy as np
import pytest
from numpy.polynomial import polynomial
from scipy.special import erf

from caspian import rawfile
from caspian.errors import MeasurementError
from model import bench
from model import caspian_model as model
from rawwriter import write_raw

KT = model.BOLTZMANN * (27 + model.CELSIUS)


def constant(value):
    return lambda level: value + 0 * np.asarray(level, dtype=float)


def side(transfer, ron=constant(0.0), rout=(0.0,)):
    return model.Side(np.asarray(transfer, dtype=float), np.asarray(rout, dtype=float), ron)


def dbc(ratio):
    return 20 * math.log10(ratio)


# ----------------------------------------------------------------------------
# Follower transfer
# ----------------------------------------------------------------------------

def test_transfer_fit_recovers_coefficients():
    x = np.linspace(-0.14, 0.14, 57)
    out = 0.5 + 0.8 * x + 0.1 * x ** 2 - 0.3 * x ** 3
    coefficients = model.fit_transfer(x, out, 0.135, degree=5)
    assert coefficients[:4] == pytest.approx([0.5, 0.8, 0.1, -0.3], abs=1e-9)


def test_side_transfers_take_each_side_against_its_own_input():
    signal = np.linspace(-0.28, 0.28, 57)
    positive = 0.50 + 0.80 * (signal / 2) + 0.2 * (signal / 2) ** 2
    negative = 0.52 + 0.60 * (-signal / 2)
    p, n = model.side_transfers(signal, positive, negative, 0.135, degree=3)
    assert p[:3] == pytest.approx([0.50, 0.80, 0.2], abs=1e-9)
    assert n[:3] == pytest.approx([0.52, 0.60, 0.0], abs=1e-9)
    assert model.differential_gain(p, n) == pytest.approx(0.70)
    assert model.offset(p, n) == pytest.approx(-0.02)
    assert model.offset(n, p) == pytest.approx(0.02)


@pytest.mark.parametrize("fault", ["nan", "short", "jump", "falling", "unequal"])
def test_garbled_sweep_fails(fault):
    x = np.linspace(-0.14, 0.14, 57)
    out = 0.5 + 0.8 * x
    if fault == "nan":
        out[10] = np.nan
    elif fault == "short":
        x, out = x[20:], out[20:]
    elif fault == "jump":
        out[30:] += 0.05
    elif fault == "falling":
        x, out = x[::-1], out[::-1]
    elif fault == "unequal":
        out = out[:-1]
    with pytest.raises(model.ModelError):
        model.fit_transfer(x, out, 0.135)


# ----------------------------------------------------------------------------
# Static distortion
# ----------------------------------------------------------------------------

def test_third_harmonic_of_a_cubic():
    """a1 x + a3 x^3 at x = A cos: HD3 = (a3 A^2 / 4) / (a1 + 3 a3 A^2 / 4)."""
    a1, a3, amplitude = 0.8, -0.3, 0.125
    path = model.Path(side([0, a1, 0, a3]), side([0, a1, 0, a3]), 0.0, 0.0)
    phasors = model.path_harmonics(path, amplitude, 4e6)
    expected = (a3 * amplitude ** 2 / 4) / (a1 + 0.75 * a3 * amplitude ** 2)
    assert model.level_db(phasors[3]) == pytest.approx(dbc(abs(expected)), abs=0.01)
    assert phasors[3].real < 0
    assert model.level_db(phasors[2]) < -200
    assert model.thd_db(phasors) == pytest.approx(dbc(abs(expected)), abs=0.01)


def test_second_harmonic_left_by_unequal_sides():
    """p = a1 x + a2 x^2, n = a1 x: p(x) - n(-x) = 2 a1 x + a2 x^2, so HD2 = a2 A / (4 a1)."""
    a1, a2, amplitude = 0.8, 0.2, 0.125
    path = model.Path(side([0, a1, a2]), side([0, a1, 0]), 0.0, 0.0)
    phasors = model.path_harmonics(path, amplitude, 4e6)
    assert model.level_db(phasors[2]) == pytest.approx(dbc(a2 * amplitude / (4 * a1)), abs=0.01)

    matched = model.Path(side([0, a1, a2]), side([0, a1, a2]), 0.0, 0.0)
    assert model.level_db(model.path_harmonics(matched, amplitude, 4e6)[2]) < -200


def test_harmonic_order_is_kept():
    record = np.cos(2 * np.pi * np.arange(256) / 256) + 1e-3 * np.cos(3 * 2 * np.pi * np.arange(256) / 256)
    phasors = model.harmonics(record)
    assert model.level_db(phasors[3]) == pytest.approx(-60, abs=1e-6)
    assert model.level_db(phasors[2]) < -200


def test_too_few_points_fail():
    with pytest.raises(model.ModelError):
        model.harmonics(np.cos(2 * np.pi * np.arange(12) / 12))


# ----------------------------------------------------------------------------
# Switch into the load
# ----------------------------------------------------------------------------

def test_voltage_dependent_rc():
    """Ron = R0 + R2 (v - 0.5)^2 into Cs, unity follower: HD3 = Cs R2 A^2 omega / 4, in quadrature."""
    r0, r2, load, amplitude, frequency = 100.0, 2000.0, 1e-12, 0.1, 4e6

    def ron(level, curvature=r2):
        return r0 + curvature * (np.asarray(level) - 0.5) ** 2

    path = model.Path(side([0.5, 1.0], ron), side([0.5, 1.0], ron), 0.0, load)
    phasors = model.path_harmonics(path, amplitude, frequency)
    expected = load * r2 * amplitude ** 2 * 2 * np.pi * frequency / 4
    assert model.level_db(phasors[3]) == pytest.approx(dbc(expected), abs=0.05)
    assert phasors[3].imag < 0 and abs(phasors[3].real) < 0.05 * abs(phasors[3])

    # a falling Ron curve turns the harmonic round
    flipped = model.Path(side([0.5, 1.0], lambda v: ron(v, -r2)), side([0.5, 1.0], lambda v: ron(v, -r2)),
                         0.0, load)
    assert model.path_harmonics(flipped, amplitude, frequency)[3].imag > 0


def test_output_resistance_shares_the_node_and_load():
    """tau = Rout (Cnode + Cs) + Ron Cs."""
    assert model.output_pole(100, 200, 0.5e-12, 1e-12) == pytest.approx(1 / (2 * np.pi * 350e-12))
    assert model.output_pole(200, 100, 0.5e-12, 1e-12) == pytest.approx(1 / (2 * np.pi * 400e-12))


def test_bandwidth_of_the_two_poles():
    pole = 300e6
    assert model.bandwidth(0.0, pole) == pytest.approx(pole, rel=1e-6)
    input_pole = 1 / (2 * np.pi * model.SOURCE_OHMS * 1e-12)
    assert model.bandwidth(1e-12, 1e15) == pytest.approx(input_pole, rel=1e-6)
    # two equal poles: sqrt(sqrt(2) - 1) of either
    assert model.bandwidth(1e-12, input_pole) == pytest.approx(input_pole * math.sqrt(math.sqrt(2) - 1),
                                                               rel=1e-6)


def test_switch_resistance_reads_drop_over_current():
    levels = np.linspace(0.1, 1.0, 10)
    ron = model.switch_resistance(levels, -1e-3 / (100 + 50 * levels), 1e-3)
    assert float(ron(0.5)) == pytest.approx(125.0)
    with pytest.raises(model.ModelError):
        model.switch_resistance(levels, np.where(levels > 0.5, 0.0, 1e-5), 1e-3)


def test_capacitance_from_admittance():
    frequency = np.logspace(3, 9, 61)
    assert model.capacitance(frequency, 2j * np.pi * frequency * 1.2e-12, 4.25e6) == pytest.approx(1.2e-12)
    with pytest.raises(model.ModelError):
        model.capacitance(frequency, -2j * np.pi * frequency * 1.2e-12, 4.25e6)
    with pytest.raises(model.ModelError):
        model.capacitance(frequency, 2j * np.pi * frequency * 1.2e-12, 1e10)


# ----------------------------------------------------------------------------
# Noise, SNDR, step tail
# ----------------------------------------------------------------------------

def test_switch_noise_is_kt_over_c():
    """Ron alone into Cs: 2 kT/Cs differential over all frequencies."""
    frequency = np.logspace(0, 13, 400)
    load = 1e-12
    pole = 1 / (2 * np.pi * 200 * load)
    noise = model.output_noise(frequency, 0 * frequency, 200, pole, load, 27, 1.0)
    assert noise == pytest.approx(math.sqrt(2 * KT / load), rel=1e-3)


def test_follower_noise_through_the_pole():
    """A flat density S through one pole: S^2 fp pi / 2."""
    frequency = np.logspace(0, 14, 2000)
    density, pole = 3e-9, 400e6
    noise = model.output_noise(frequency, density + 0 * frequency, 0.0, pole, 1e-12, 27, 1.0)
    assert noise == pytest.approx(density * math.sqrt(pole * np.pi / 2), rel=1e-3)


def test_noise_band_must_be_covered():
    frequency = np.logspace(4, 9, 50)
    with pytest.raises(model.ModelError):
        model.output_noise(frequency, 1e-9 + 0 * frequency, 100, 3e8, 1e-12, 27, 1e3, 1e9)
    with pytest.raises(model.ModelError):
        model.output_noise(np.logspace(3, 9, 50), -1e-9 + 0 * frequency, 100, 3e8, 1e-12, 27, 1e3, 1e9)


def test_sndr():
    assert model.sndr_db(1.0, -300, 1e-3) == pytest.approx(10 * math.log10(0.5 / 1e-6))
    assert model.sndr_db(1.0, -60, 0.0) == pytest.approx(60)
    assert model.sndr_db(1.0, -60, math.sqrt(0.5e-6)) == pytest.approx(60 - 10 * math.log10(2))


def test_step_tail():
    tau = model.coupling_time_constant(5e3)
    assert tau == pytest.approx(1 / (2 * np.pi * 5e3))
    tail = model.step_tail_lsb(0.81, 0.80, 0.5, tau, tau)
    assert tail == pytest.approx(0.01 * 0.5 * math.exp(-1) / (0.5 / 1024))
    assert model.step_tail_lsb(0.80, 0.81, 0.5, tau, tau) == pytest.approx(tail)
    with pytest.raises(model.ModelError):
        model.coupling_time_constant(0.0)


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

def test_threshold_sigma():
    assert model.threshold_sigma("sg13_hv_nmos", 560 * 0.9) == pytest.approx(7e-3 / math.sqrt(504))
    assert model.threshold_sigma("sg13_lv_pmos", 44 * 0.15) == pytest.approx(2.2e-3 / math.sqrt(6.6))
    with pytest.raises(model.ModelError):
        model.threshold_sigma("nokit_nmos", 1.0)
    with pytest.raises(model.ModelError):
        model.threshold_sigma("sg13_hv_nmos", 0.0)


def test_yield_of_a_second_harmonic_spread():
    """HD2 = |d a2| A / (4 a1) with d a2 ~ N(0, sigma s): the share under -60 dBc is erf(t / (sigma s sqrt 2))."""
    a1, amplitude, sigma, slope = 0.8, 0.125, 1e-3, 20.0
    nominal = model.Path(side([0, a1, 0]), side([0, a1, 0]), 0.0, 0.0)
    sensitivity = [[model.Sensitivity(sigma, transfer=np.array([0.0, 0.0, slope]))], []]
    spread = model.mismatch_spread(nominal, sensitivity, amplitude, 4e6, 4000, seed=1)

    threshold = 10 ** (-60 / 20) * 4 * a1 / amplitude
    expected = erf(threshold / (sigma * slope * math.sqrt(2)))
    assert spread.yield_pct == pytest.approx(100 * expected, abs=2.0)
    assert 10 < spread.yield_pct < 90


def test_offset_spread_and_fixed_seed():
    nominal = model.Path(side([0.5, 0.8]), side([0.5, 0.8]), 0.0, 0.0)
    sensitivity = [[model.Sensitivity(1e-3, transfer=np.array([-0.8, 0.0]))],
                   [model.Sensitivity(1e-3, transfer=np.array([-0.8, 0.0]))]]
    first = model.mismatch_spread(nominal, sensitivity, 0.125, 4e6, 4000, seed=3)
    again = model.mismatch_spread(nominal, sensitivity, 0.125, 4e6, 4000, seed=3)
    assert first.offset_sigma == pytest.approx(0.8e-3 * math.sqrt(2), rel=0.05)
    assert np.array_equal(first.offset, again.offset)
    assert first.yield_pct == 100


def test_switch_sensitivity_moves_one_side():
    def ron(level):
        return 100 + 0 * np.asarray(level)

    def slope(level):
        return 2e5 * (np.asarray(level) - 0.5) ** 2

    nominal = model.Path(side([0.5, 1.0], ron), side([0.5, 1.0], ron), 0.0, 1e-12)
    sensitivity = [[model.Sensitivity(1e-3, switch=slope)], []]
    spread = model.mismatch_spread(nominal, sensitivity, 0.1, 4e6, 200, seed=1)
    assert np.all(np.isfinite(spread.thd_db))
    assert spread.thd_db.max() > -140


def test_spread_needs_parts_and_matching_degrees():
    nominal = model.Path(side([0, 0.8]), side([0, 0.8]), 0.0, 0.0)
    with pytest.raises(model.ModelError):
        model.mismatch_spread(nominal, [[], []], 0.125, 4e6, 1, seed=1)
    longer = [[model.Sensitivity(1e-3, transfer=np.array([0.0, 0.0, 1.0]))], []]
    with pytest.raises(model.ModelError):
        model.mismatch_spread(nominal, longer, 0.125, 4e6, 100, seed=1)


# ----------------------------------------------------------------------------
# Bench inputs
# ----------------------------------------------------------------------------

def test_bench_needs_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["--sampler", "tg"]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("line", [
    "Error: no such plot named noise1",
    "Warning from checkvalid: vector onoise_spectrum is not available or has zero length.",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-07",
    "run simulation(s) aborted",
])
def test_failed_run_is_caught(tmp_path, line):
    with pytest.raises(bench.BenchError):
        bench.failed("coupling", 0, f"No. of Data Rows : 57\n{line}\n", tmp_path / "log")
    with pytest.raises(bench.BenchError):
        bench.failed("coupling", 1, "No. of Data Rows : 57\n", tmp_path / "log")
    bench.failed("coupling", 0, "No. of Data Rows : 57\nNote: Starting dynamic gmin stepping\n", tmp_path / "log")


def test_garbled_raw_fails(tmp_path):
    setting = SimpleNamespace(folder=tmp_path)
    write_raw(tmp_path / "follower_fast.raw",
              [("DC transfer characteristic", {"v(v-sweep)": np.linspace(-0.28, 0.28, 57),
                                               "v(sfpf)": np.ones(57), "v(sfnf)": np.ones(57)})])
    assert bench.plot(setting, "follower_fast")["v(sfpf)"].size == 57

    data = (tmp_path / "follower_fast.raw").read_bytes()
    (tmp_path / "follower_fast.raw").write_bytes(data[:len(data) // 2])
    with pytest.raises(MeasurementError):
        bench.plot(setting, "follower_fast")
    with pytest.raises(rawfile.RawFileError):
        bench.plot(setting, "follower_missing")


def test_device_sizes_from_the_schematic():
    assert bench.device_size("caspian_sf.spice", "XM1P") == ("sg13_hv_nmos", 560.0, 0.9)
    with pytest.raises(bench.BenchError):
        bench.device_size("caspian_sf.spice", "XM9P")
