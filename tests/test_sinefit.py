# ============================================================================
# test_sinefit.py
# Sine fits of known tones, with and without noise
# ============================================================================
import numpy as np
import pytest

from caspian.sinefit import SineFitError, fit_sine

RATE = 40e6
FREQUENCY = RATE * 7 / 64


def samples(count=64, amplitude=0.25, phase=0.4, offset=1.5e-3, frequency=FREQUENCY, noise=0.0, start=0.0):
    times = start + np.arange(count) / RATE
    values = offset + amplitude * np.sin(2 * np.pi * frequency * times + phase)
    return times, values + noise * np.random.default_rng(11).standard_normal(count)


@pytest.mark.parametrize("refine", [False, True])
def test_exact_tone(refine):
    fit = fit_sine(*samples(), FREQUENCY, refine=refine)
    assert fit.amplitude == pytest.approx(0.25, rel=1e-9)
    assert fit.phase == pytest.approx(0.4, abs=1e-9)
    assert fit.offset == pytest.approx(1.5e-3, abs=1e-12)
    assert fit.sinad_db > 150


def test_negative_offset_and_late_start():
    fit = fit_sine(*samples(amplitude=0.125, offset=-3e-3, start=2.5e-6), FREQUENCY)
    assert fit.amplitude == pytest.approx(0.125, rel=1e-9)
    assert fit.offset == pytest.approx(-3e-3, abs=1e-12)


def test_known_noise_gives_known_sinad():
    noise = 1e-3
    fit = fit_sine(*samples(count=8192, noise=noise), FREQUENCY)
    expected = 20 * np.log10(0.25 / np.sqrt(2) / noise)
    assert fit.sinad_db == pytest.approx(expected, abs=0.2)
    assert fit.residual_rms == pytest.approx(noise, rel=0.03)


def test_refinement_recovers_frequency():
    true = FREQUENCY * (1 + 2e-4)
    times, values = samples(count=1024, frequency=true)
    plain = fit_sine(times, values, FREQUENCY)
    refined = fit_sine(times, values, FREQUENCY, refine=True)
    assert refined.frequency == pytest.approx(true, rel=1e-9)
    assert refined.sinad_db > 120
    assert plain.sinad_db < 60


@pytest.mark.parametrize("case", ["few", "nyquist", "nan", "shape", "frequency"])
def test_bad_input_raises(case):
    times, values = samples()
    frequency = FREQUENCY
    if case == "few":
        times, values = times[:3], values[:3]
    elif case == "nyquist":
        frequency = RATE / 2
        values = np.cos(np.pi * np.arange(64))
    elif case == "nan":
        values[5] = np.nan
    elif case == "shape":
        values = values[:-1]
    else:
        frequency = -FREQUENCY
    with pytest.raises(SineFitError):
        fit_sine(times, values, frequency)
