# ============================================================================
# test_spectrum.py
# Harmonic levels of synthetic coherent and non-coherent tones
# ============================================================================
import numpy as np
import pytest

from caspian.spectrum import SpectrumError, distortion, harmonic_bin

POINTS = 1024
CYCLES = 17


def tone(levels_dbc, cycles=CYCLES, points=POINTS, amplitude=0.25, offset=0.0, noise=0.0):
    """A tone of `cycles` periods in `points` samples with harmonics at the given dBc."""
    phase = 2 * np.pi * cycles * np.arange(points) / points
    record = offset + amplitude * np.sin(phase + 0.3)
    for order, level in levels_dbc.items():
        record += amplitude * 10 ** (level / 20) * np.sin(order * phase + 0.1 * order)
    return record + noise * np.random.default_rng(7).standard_normal(points)


# ----------------------------------------------------------------------------
# Known levels
# ----------------------------------------------------------------------------

def test_third_harmonic_read():
    result = distortion(tone({3: -60.0}), CYCLES)
    assert result.harmonics[3] == pytest.approx(-60.0, abs=0.5)
    assert result.thd_db == pytest.approx(-60.0, abs=0.5)
    assert result.harmonics[2] < -150
    assert result.fundamental == pytest.approx(0.25, rel=1e-3)


def test_harmonic_order_swapped():
    third = distortion(tone({3: -60.0}), CYCLES)
    second = distortion(tone({2: -60.0}), CYCLES)
    assert second.harmonics[2] == pytest.approx(-60.0, abs=0.5)
    assert second.harmonics[3] < -150
    assert third.harmonics[2] < -150


def test_thd_is_power_sum():
    result = distortion(tone({2: -66.0, 3: -60.0, 9: -70.0}, noise=1e-6), CYCLES)
    expected = 10 * np.log10(10 ** -6.6 + 10 ** -6.0 + 10 ** -7.0)
    assert result.thd_db == pytest.approx(expected, abs=0.05)
    assert result.harmonics[9] == pytest.approx(-70.0, abs=0.1)


def test_amplitude_and_offset():
    result = distortion(tone({}, amplitude=0.125, offset=-2e-3, noise=1e-5), CYCLES)
    assert result.fundamental == pytest.approx(0.125, rel=1e-3)
    assert result.offset == pytest.approx(-2e-3, abs=1e-5)


def test_aliased_harmonic_is_folded():
    # 11 cycles in 64 points put the 3rd harmonic at bin 33, which folds to 31.
    assert harmonic_bin(3, 11, 64) == 31
    result = distortion(tone({3: -50.0}, cycles=11, points=64), 11)
    assert result.bins[3] == 31
    assert result.harmonics[3] == pytest.approx(-50.0, abs=0.1)


# ----------------------------------------------------------------------------
# Refused records
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("true_cycles", [17.3, 17.01, 17.002])
def test_non_coherent_record_refused(true_cycles):
    record = 0.25 * np.sin(2 * np.pi * true_cycles * np.arange(POINTS) / POINTS)
    with pytest.raises(SpectrumError, match="not coherent"):
        distortion(record, CYCLES)


@pytest.mark.parametrize("given", [15, 19, 51])
def test_wrong_cycle_count_refused(given):
    with pytest.raises(SpectrumError, match="not the strongest"):
        distortion(tone({3: -60.0}), given)


@pytest.mark.parametrize("cycles, points", [(16, 1024), (1, 1024), (600, 1024), (3, 8)])
def test_bad_record_shape_refused(cycles, points):
    with pytest.raises(SpectrumError):
        distortion(np.sin(2 * np.pi * cycles * np.arange(points) / points), cycles)


def test_non_finite_record_refused():
    record = tone({})
    record[100] = np.nan
    with pytest.raises(SpectrumError, match="non-finite"):
        distortion(record, CYCLES)


def test_harmonic_on_fundamental_refused():
    # 5 cycles in 16 points: the 3rd harmonic folds onto bin 1, the 7th onto bin 3
    # and the 13th onto the fundamental.
    with pytest.raises(SpectrumError, match="fold"):
        distortion(np.sin(2 * np.pi * 5 * np.arange(16) / 16), 5, harmonics=range(2, 14))
