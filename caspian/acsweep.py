# ============================================================================
# acsweep.py
# Gain and -3 dB corners of an AC sweep
# ============================================================================
import numpy as np

from caspian.errors import MeasurementError

HALF_POWER_DB = -10 * np.log10(2)


class SweepError(MeasurementError):
    """A sweep that does not hold the figure asked for."""


def _levels(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 2:
        raise SweepError("frequency and response must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise SweepError("sweep holds a non-finite value")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise SweepError("frequencies must be positive and rising")
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise SweepError("response is zero at some frequency")
    return np.log10(frequency), 20 * np.log10(magnitude)


def _level_at(log_frequency, level, frequency):
    """Level at one frequency, interpolated on the log axis."""
    point = np.log10(frequency)
    if not log_frequency[0] <= point <= log_frequency[-1]:
        raise SweepError(f"{frequency:g} Hz lies outside the sweep")
    return float(np.interp(point, log_frequency, level))


def _crossing(log_frequency, level, inside, outside):
    """Frequency where the level passes HALF_POWER_DB between two neighbouring points."""
    share = (HALF_POWER_DB - level[inside]) / (level[outside] - level[inside])
    return float(10 ** (log_frequency[inside] + share * (log_frequency[outside] - log_frequency[inside])))


def gain_db(frequency, response, at=None):
    """Gain in dB at `at` Hz, or at the first point of the sweep."""
    log_frequency, level = _levels(frequency, response)
    return float(level[0]) if at is None else _level_at(log_frequency, level, at)


def lowpass_corner(frequency, response, reference=None):
    """First frequency above the reference where the gain is 3 dB below the low-frequency gain.

    The low-frequency gain is taken at `reference` Hz, or at the first point."""
    log_frequency, level = _levels(frequency, response)
    start = 0 if reference is None else int(np.searchsorted(log_frequency, np.log10(reference)))
    level = level - gain_db(frequency, response, reference)

    below = np.nonzero(level[start:] < HALF_POWER_DB)[0]
    if below.size == 0 or below[0] == 0:
        raise SweepError(f"gain never falls 3 dB below its low-frequency value "
                         f"between {10 ** log_frequency[start]:g} and {10 ** log_frequency[-1]:g} Hz")
    outside = start + below[0]
    return _crossing(log_frequency, level, outside - 1, outside)


def highpass_corner(frequency, response, reference=None):
    """Highest frequency below mid-band where the gain is 3 dB below the mid-band gain.

    The mid-band gain is taken at `reference` Hz, or at the largest gain of the sweep."""
    log_frequency, level = _levels(frequency, response)
    if reference is None:
        start = int(np.argmax(level))
        level = level - level[start]
    else:
        start = int(np.searchsorted(log_frequency, np.log10(reference), side="right")) - 1
        level = level - _level_at(log_frequency, level, reference)

    below = np.nonzero(level[:start + 1][::-1] < HALF_POWER_DB)[0]
    if below.size == 0 or below[0] == 0:
        raise SweepError(f"gain never falls 3 dB below its mid-band value "
                         f"between {10 ** log_frequency[0]:g} and {10 ** log_frequency[start]:g} Hz")
    outside = start - below[0]
    return _crossing(log_frequency, level, outside + 1, outside)
