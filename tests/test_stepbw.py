# ============================================================================
# test_stepbw.py
# Bandwidth of known step responses, synthetic and simulated
# ============================================================================
import numpy as np
import pytest

from caspian.errors import MeasurementError
from caspian.post import main
from caspian.stepbw import StepError, edge_spectrum, step_response
from rawwriter import write_raw

STEP_AT = 10e-9
EDGE = 200e-12


def ramp(time, at=STEP_AT, edge=EDGE, height=0.02):
    """Linear step of `height` from `at`, `edge` long."""
    return height * np.clip((time - at) / edge, 0, 1)


def single_pole(time, pole, gain=0.8, at=STEP_AT, edge=EDGE, height=0.02):
    """Exact response of gain / (1 + s / (2 pi pole)) to the ramp."""
    tau = 1 / (2 * np.pi * pole)

    def integral(t):
        t = np.maximum(t, 0)
        return t - tau * (1 - np.exp(-t / tau))

    return gain * height / edge * (integral(time - at) - integral(time - at - edge))


def two_poles(time, first, second, gain=0.8):
    """Response to the ramp through two real poles, by partial fractions."""
    a, b = first, second
    return (b * single_pole(time, a, gain) - a * single_pole(time, b, gain)) / (b - a)


def grid(stop, step=20e-12, seed=5, start=5e-9):
    """Uneven simulator points from start to stop, with the edge's corners on the grid."""
    steps = step * np.random.default_rng(seed).uniform(0.5, 1.5, int(1.5 * (stop - start) / step))
    time = start + np.concatenate([[0], np.cumsum(steps)])
    return np.union1d(np.append(time[time < stop], stop), [STEP_AT, STEP_AT + EDGE])


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pole", [2.5e8, 1.1e8, 2.2e7])
def test_single_pole_corner(pole):
    time = grid(STEP_AT + 40 / (2 * np.pi * pole) + 5e-9)
    result = step_response(time, ramp(time), single_pole(time, pole))
    assert result.bandwidth == pytest.approx(pole, rel=0.01)
    assert result.gain == pytest.approx(0.8, rel=1e-6)


def test_two_poles_corner():
    # 1 / (1 + s/a)(1 + s/b) falls 3 dB where (1 + x^2)(1 + x^2 a^2/b^2) = 2, x = f/a.
    first, second = 3e8, 6e8
    ratio = (first / second) ** 2
    x = np.sqrt((-(1 + ratio) + np.sqrt((1 + ratio) ** 2 + 4 * ratio)) / (2 * ratio))
    time = grid(60e-9)
    result = step_response(time, ramp(time), two_poles(time, first, second))
    assert result.bandwidth == pytest.approx(x * first, rel=0.01)


def test_edge_spectrum_of_ramp():
    # The derivative of the ramp is a pulse, whose transform is a sinc.
    time = grid(30e-9)
    frequency = np.array([1e6, 1e9, 2.5e9])
    spectrum = edge_spectrum(time, ramp(time), frequency)
    assert np.abs(spectrum) == pytest.approx(0.02 * np.abs(np.sinc(frequency * EDGE)), rel=1e-6)


def test_inverting_output_keeps_corner():
    time = grid(40e-9)
    result = step_response(time, ramp(time), -single_pole(time, 2e8))
    assert result.bandwidth == pytest.approx(2e8, rel=0.01)
    assert result.gain == pytest.approx(-0.8, rel=1e-6)


# ----------------------------------------------------------------------------
# Refused records
# ----------------------------------------------------------------------------

def test_swapped_input_and_output_refused():
    time = grid(40e-9)
    with pytest.raises(MeasurementError):
        step_response(time, single_pole(time, 2e8), ramp(time))


def test_unsettled_output_refused():
    # Five time constants after the step leave 0.7 % of it still to come.
    pole = 2e7
    time = grid(STEP_AT + 5 / (2 * np.pi * pole))
    with pytest.raises(StepError, match="too short"):
        step_response(time, ramp(time), single_pole(time, pole))


def test_record_starting_on_the_step_refused():
    time = grid(40e-9, start=STEP_AT)
    with pytest.raises(StepError, match="at rest"):
        step_response(time, ramp(time), single_pole(time, 2e8))


def test_output_moving_before_step_refused():
    time = grid(40e-9)
    output = single_pole(time, 2e8) + 1e-3 * np.exp(-(time - 5e-9) / 1e-9)
    with pytest.raises(StepError, match="before the source"):
        step_response(time, ramp(time), output)


def test_slow_source_edge_refused():
    # A 20 ns edge carries nothing near a 200 MHz corner.
    time = grid(100e-9)
    with pytest.raises(MeasurementError):
        step_response(time, ramp(time, edge=20e-9), single_pole(time, 2e8))


# ----------------------------------------------------------------------------
# Post-processing command
# ----------------------------------------------------------------------------

def step_file(path, pole=2e8, drop=None, stop=45e-9):
    time = grid(stop)
    source = ramp(time) - 0.01
    output = single_pole(time, pole) - 0.008
    vectors = {"time": time,
               "v(srcp)": 1.4 + source / 2, "v(srcn)": 1.4 - source / 2,
               "v(outp)": 0.6 + output / 2, "v(outn)": 0.6 - output / 2}
    vectors.pop(drop, None)
    return write_raw(path, [("Transient Analysis", vectors)])


def figures(capsys, *argv):
    code = main(["stepbw", *map(str, argv)])
    lines = capsys.readouterr().out.splitlines()
    return code, {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_command_known_corner(tmp_path, capsys):
    code, values = figures(capsys, "--raw", step_file(tmp_path / "step.raw"))
    assert code == 0
    assert values["bw_hz"] == pytest.approx(2e8, rel=0.01)
    assert values["step_gain_db"] == pytest.approx(20 * np.log10(0.8), abs=1e-3)


def test_command_swapped_refused(tmp_path, capsys):
    raw = step_file(tmp_path / "step.raw")
    swapped = ["--srcp", "v(outp)", "--srcn", "v(outn)", "--outp", "v(srcp)", "--outn", "v(srcn)"]
    assert figures(capsys, "--raw", raw, *swapped) == (1, {})


@pytest.mark.parametrize("fault", ["absent", "missing", "truncated", "garbled", "unsettled"])
def test_command_broken_file_refused(tmp_path, capsys, fault):
    raw = tmp_path / "step.raw"
    if fault == "missing":
        step_file(raw, drop="v(srcn)")
    elif fault == "unsettled":
        step_file(raw, pole=1e7)
    elif fault in ("truncated", "garbled"):
        whole = step_file(raw).read_bytes()
        raw.write_bytes(whole[:-200] if fault == "truncated" else whole.replace(b"Variables:", b"Variables"))
    assert figures(capsys, "--raw", raw) == (1, {})


def test_ngspice_single_pole(ngspice, capsys):
    code, values = figures(capsys, "--raw", ngspice("rc_step.sp"))
    assert code == 0
    assert values["bw_hz"] == pytest.approx(1 / (2 * np.pi * 160 * 5e-12), rel=0.01)
    assert values["step_gain_db"] == pytest.approx(20 * np.log10(0.8), abs=1e-3)
