# ============================================================================
# stepbw.py
# Frequency response and bandwidth from a step response
# ============================================================================
from dataclasses import dataclass

import numpy as np

from caspian.acsweep import lowpass_corner
from caspian.errors import MeasurementError

# An output still moving by more than this share of its step over the last tenth
# of the record has not settled, and its cut edge would bend the response.
SETTLED_SHARE = 2e-3

# Where the input's own spectrum has fallen below this share of its step, the
# ratio of the two spectra is mostly the simulator's error.
INPUT_FLOOR = 0.2

POINTS_PER_DECADE = 40


class StepError(MeasurementError):
    """A step record that cannot give a trustworthy frequency response."""


@dataclass(frozen=True)
class StepResponse:
    frequency: np.ndarray   # Hz, rising
    response: np.ndarray    # output over input, complex
    gain: float             # output step over input step
    bandwidth: float        # Hz, -3 dB against the gain


def edge_spectrum(time, values, frequency):
    """Fourier transform of the derivative of the piecewise-linear record.

    Each segment's slope is constant, so its transform is exact:
    delta * exp(-j w t_mid) * sin(w dt / 2) / (w dt / 2)."""
    time = np.asarray(time, dtype=float)
    steps = np.diff(np.asarray(values, dtype=float))
    widths = np.diff(time)
    middles = 0.5 * (time[1:] + time[:-1]) - time[0]

    spectrum = np.empty(len(frequency), dtype=complex)
    for index, value in enumerate(frequency):
        omega = 2 * np.pi * value
        spectrum[index] = np.sum(steps * np.exp(-1j * omega * middles) * np.sinc(value * widths))
    return spectrum


def _quiet_share(values, first, last, step):
    """Largest excursion of values[first:last] from its own end, as a share of the step."""
    window = values[first:last]
    return float(np.max(np.abs(window - window[-1])) / abs(step))


def _midpoint_time(time, values):
    """First instant where the record passes halfway between its end values."""
    middle = 0.5 * (values[0] + values[-1])
    above = (values - middle) * np.sign(values[-1] - values[0]) >= 0
    index = int(np.argmax(above))
    if index == 0:
        raise StepError("record starts past the midpoint of its own step")
    share = (middle - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def step_response(time, source, output, top=2e9):
    """Response of output to source, both one step within the record, up to `top` Hz."""
    time = np.asarray(time, dtype=float)
    source = np.asarray(source, dtype=float)
    output = np.asarray(output, dtype=float)

    # Record checks
    if time.ndim != 1 or time.shape != source.shape or time.shape != output.shape or time.size < 16:
        raise StepError("time, source and output must be equal 1-D records of 16 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(source)) and np.all(np.isfinite(output))):
        raise StepError("record holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise StepError("time must rise")

    source_step = source[-1] - source[0]
    output_step = output[-1] - output[0]
    if source_step == 0 or output_step == 0:
        raise StepError("source or output does not step")

    # Quiet before the source moves, settled at the end
    start = int(np.argmax(np.abs(source - source[0]) > 0.01 * abs(source_step)))
    if start < 2:
        raise StepError("source moves at the start of the record, so nothing shows the output at rest")
    lead = _quiet_share(output, 0, start, output_step)
    if lead > SETTLED_SHARE:
        raise StepError(f"output moves by {lead:.2%} of its step before the source does")
    tail = int(np.searchsorted(time, time[-1] - 0.1 * (time[-1] - time[start])))
    for name, values, step in (("source", source, source_step), ("output", output, output_step)):
        share = _quiet_share(values, tail, values.size, step)
        if share > SETTLED_SHARE:
            raise StepError(f"{name} still moves by {share:.2%} of its step over the last tenth "
                            "of the record, so the record is too short")

    # A response that leads its source means the two are swapped
    if _midpoint_time(time, output) <= _midpoint_time(time, source):
        raise StepError("output passes its midpoint before the source does (swapped?)")

    # Spectra of both edges on a log grid, cut where the source runs out of energy
    lowest = 0.1 / (time[-1] - time[0])
    count = int(np.ceil(POINTS_PER_DECADE * np.log10(top / lowest))) + 1
    frequency = np.logspace(np.log10(lowest), np.log10(top), count)
    source_spectrum = edge_spectrum(time, source, frequency)
    strong = np.abs(source_spectrum) >= INPUT_FLOOR * abs(source_step)
    usable = int(np.argmin(strong)) if not np.all(strong) else strong.size
    if usable < 2:
        raise StepError("the source's edge is too slow for any frequency of the grid")
    frequency = frequency[:usable]
    response = edge_spectrum(time, output, frequency) / source_spectrum[:usable]

    bandwidth = lowpass_corner(frequency, response)
    return StepResponse(frequency, response, output_step / source_step, bandwidth)

