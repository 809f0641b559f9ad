# ============================================================================
# sinefit.py
# Least-squares sine fit to held samples
# ============================================================================
from dataclasses import dataclass

import numpy as np

from caspian.errors import MeasurementError

REFINE_STEPS = 30


class SineFitError(MeasurementError):
    """Samples that cannot be fitted with a sine."""


@dataclass(frozen=True)
class SineFit:
    amplitude: float        # peak, offset + amplitude * sin(2 pi frequency t + phase)
    phase: float            # radians at t = 0
    offset: float
    frequency: float
    residual_rms: float
    sinad_db: float


def _solve(columns, samples):
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix, samples, rcond=None)
    if rank < matrix.shape[1]:
        raise SineFitError("the samples do not determine the sine (aliased frequency or too few phases)")
    return solution, samples - matrix @ solution


def fit_sine(times, samples, frequency, refine=False):
    """Three-parameter fit at a known frequency, optionally refined in frequency (four parameters)."""
    times = np.asarray(times, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if times.ndim != 1 or times.shape != samples.shape:
        raise SineFitError("times and samples must be equal 1-D arrays")
    if samples.size < (5 if refine else 4):
        raise SineFitError(f"{samples.size} samples are too few for a fit")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(samples))):
        raise SineFitError("samples hold a non-finite value")
    if not frequency > 0:
        raise SineFitError(f"frequency {frequency} must be positive")

    # Three parameters
    omega = 2 * np.pi * frequency
    ones = np.ones_like(times)
    (a, b, c), residual = _solve([np.sin(omega * times), np.cos(omega * times), ones], samples)

    # Frequency refinement
    if refine:
        span = times.max() - times.min()
        for _ in range(REFINE_STEPS):
            phase = omega * times
            slope = phase * (a * np.cos(phase) - b * np.sin(phase))
            (a, b, c, step), residual = _solve([np.sin(phase), np.cos(phase), ones, slope], samples)
            omega *= 1 + step
            if abs(omega / (2 * np.pi) - frequency) * span > 1:
                raise SineFitError("frequency refinement moved more than one cycle over the record")
            if abs(step) < 1e-12:
                break
        (a, b, c), residual = _solve([np.sin(omega * times), np.cos(omega * times), ones], samples)

    amplitude = float(np.hypot(a, b))
    residual_rms = float(np.sqrt(np.mean(residual ** 2)))
    if residual_rms == 0 or amplitude == 0:
        raise SineFitError("the fit is exact or empty, so SINAD is undefined")
    sinad_db = float(20 * np.log10(amplitude / np.sqrt(2) / residual_rms))
    return SineFit(amplitude, float(np.arctan2(b, a)), float(c), float(omega / (2 * np.pi)),
                   residual_rms, sinad_db)
