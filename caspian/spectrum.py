# ============================================================================
# spectrum.py
# Coherent-FFT harmonic distortion of a sampled tone
# ============================================================================
from dataclasses import dataclass
from math import gcd

import numpy as np

from caspian.errors import MeasurementError

# A tone that is 0.1 % of a bin off its cycle count leaks about -60 dBc into
# each neighbour bin, which is already comparable to the THD being measured.
LEAKAGE_LIMIT_DB = -60.0


class SpectrumError(MeasurementError):
    """A record whose spectrum cannot give a trustworthy distortion figure."""


@dataclass(frozen=True)
class Distortion:
    fundamental: float      # peak amplitude, in the record's unit
    offset: float           # mean of the record
    harmonics: dict         # order: level in dBc
    bins: dict              # order: bin in the first Nyquist zone
    thd_db: float


def harmonic_bin(order, cycles, points):
    """The bin of a harmonic, folded back into the first Nyquist zone."""
    folded = (order * cycles) % points
    return min(folded, points - folded)


def distortion(record, cycles, harmonics=range(2, 10), leakage_limit_db=LEAKAGE_LIMIT_DB):
    """Harmonic levels and THD of a record holding exactly `cycles` periods of a tone."""
    record = np.asarray(record, dtype=float)
    points = record.size
    harmonics = list(harmonics)

    # Record checks
    if record.ndim != 1:
        raise SpectrumError("record must be one-dimensional")
    if points < 16:
        raise SpectrumError(f"record of {points} points is too short")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("record holds a non-finite value")
    if cycles != int(cycles) or not 2 <= cycles < points / 2:
        raise SpectrumError(f"cycle count {cycles} is not an integer between 2 and {points // 2}")
    cycles = int(cycles)
    if gcd(cycles, points) != 1:
        raise SpectrumError(f"{cycles} cycles in {points} points repeat the same sampling phases")

    # Harmonic bins
    bins = {order: harmonic_bin(order, cycles, points) for order in harmonics}
    taken = [0, cycles] + list(bins.values())
    if not harmonics or min(harmonics) < 2 or len(set(taken)) != len(taken):
        raise SpectrumError(f"harmonics {harmonics} fold onto DC, the fundamental or each other")

    # Peak amplitude of each bin
    amplitude = np.abs(np.fft.rfft(record)) / points
    amplitude[1:(points + 1) // 2] *= 2
    fundamental = amplitude[cycles]
    if not fundamental > 0 or np.argmax(amplitude[1:]) + 1 != cycles:
        strongest = np.argmax(amplitude[1:]) + 1
        raise SpectrumError(f"bin {cycles} is not the strongest tone (bin {strongest} is), "
                            "so the cycle count or frequency is wrong")

    # Coherence
    for neighbour in (cycles - 1, cycles + 1):
        if neighbour in taken:
            raise SpectrumError(f"bin {neighbour} beside the fundamental is a harmonic, "
                                "so leakage cannot be checked")
        leakage = 20 * np.log10(max(amplitude[neighbour], 1e-300) / fundamental)
        if leakage > leakage_limit_db:
            raise SpectrumError(f"bin {neighbour} is at {leakage:.1f} dBc, above {leakage_limit_db} dBc, "
                                "so the record is not coherent")

    ratios = {order: amplitude[bin] / fundamental for order, bin in bins.items()}
    with np.errstate(divide="ignore"):
        levels = {order: float(20 * np.log10(ratio)) for order, ratio in ratios.items()}
        thd_db = float(10 * np.log10(sum(ratio ** 2 for ratio in ratios.values())))
    return Distortion(float(fundamental), float(record.mean()), levels, bins, thd_db)
