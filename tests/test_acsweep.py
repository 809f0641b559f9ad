# ============================================================================
# test_acsweep.py
# Corners of known single poles, synthetic and simulated
# ============================================================================
import numpy as np
import pytest

from caspian.acsweep import SweepError, gain_db, highpass_corner, lowpass_corner
from caspian.rawfile import read

FREQUENCY = np.logspace(0, 9, 9 * 20 + 1)


def lowpass(pole, gain=1.0):
    return gain / (1 + 1j * FREQUENCY / pole)


def highpass(corner, gain=1.0):
    return gain * (1j * FREQUENCY / corner) / (1 + 1j * FREQUENCY / corner)


# ----------------------------------------------------------------------------
# Synthetic poles
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pole", [2.2e8, 3.7e5, 20e6])
def test_lowpass_pole(pole):
    assert lowpass_corner(FREQUENCY, lowpass(pole, 0.9)) == pytest.approx(pole, rel=2e-3)


@pytest.mark.parametrize("corner", [7e3, 123.0])
def test_highpass_corner(corner):
    assert highpass_corner(FREQUENCY, highpass(corner, 0.97)) == pytest.approx(corner, rel=2e-3)


def test_band_pass_gives_both_corners():
    response = highpass(7e3, 0.97) * lowpass(2.2e8)
    assert highpass_corner(FREQUENCY, response) == pytest.approx(7e3, rel=2e-3)
    assert lowpass_corner(FREQUENCY, response, reference=1e6) == pytest.approx(2.2e8, rel=2e-3)


def test_gain():
    assert gain_db(FREQUENCY, lowpass(1e8, 0.5)) == pytest.approx(-6.0206, abs=1e-3)
    assert gain_db(FREQUENCY, highpass(10, 2.0), at=1e5) == pytest.approx(6.0206, abs=1e-3)


def test_lowpass_reference_is_low_frequency_gain():
    # A 0.1 dB step at 10 kHz moves the corner if the wrong reference is taken.
    response = lowpass(1e7) * np.where(FREQUENCY > 1e4, 1.0, 10 ** (-0.1 / 20))
    early = lowpass_corner(FREQUENCY, response)
    late = lowpass_corner(FREQUENCY, response, reference=1e5)
    assert late == pytest.approx(1e7, rel=2e-3)
    assert early > 1.01e7


# ----------------------------------------------------------------------------
# Refused sweeps
# ----------------------------------------------------------------------------

def test_lowpass_never_crossing_raises():
    with pytest.raises(SweepError, match="never falls"):
        lowpass_corner(FREQUENCY, lowpass(5e9))


def test_highpass_never_crossing_raises():
    with pytest.raises(SweepError, match="never falls"):
        highpass_corner(FREQUENCY, highpass(0.1))


@pytest.mark.parametrize("frequency, response", [
    (FREQUENCY[::-1], lowpass(1e6)),
    (FREQUENCY, np.where(FREQUENCY > 1e3, np.nan, 1.0)),
    (FREQUENCY[:1], lowpass(1e6)[:1]),
    (FREQUENCY, lowpass(1e6)[:-1]),
])
def test_bad_sweep_raises(frequency, response):
    with pytest.raises(SweepError):
        lowpass_corner(frequency, response)


def test_reference_outside_sweep_raises():
    with pytest.raises(SweepError, match="outside"):
        lowpass_corner(FREQUENCY, lowpass(1e6), reference=1e10)


# ----------------------------------------------------------------------------
# Simulated poles
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ascii", [False, True])
def test_ngspice_rc_network(ngspice, ascii):
    plot, = read(ngspice("rc_network.sp", ascii=ascii))
    frequency = plot["frequency"].real
    divider = (plot["v(outp)"] - plot["v(outn)"]) / (plot["v(srcp)"] - plot["v(srcn)"])
    coupling = (plot["v(gp)"] - plot["v(gn)"]) / (plot["v(inp)"] - plot["v(inn)"])

    assert lowpass_corner(frequency, divider) == pytest.approx(1 / (2 * np.pi * 500 * 1e-9), rel=2e-3)
    assert gain_db(frequency, divider) == pytest.approx(-6.0206, abs=1e-3)
    assert highpass_corner(frequency, coupling) == pytest.approx(1 / (2 * np.pi * 1e5 * 1e-8), rel=2e-3)
