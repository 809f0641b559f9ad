# ============================================================================
# caspian_model.py
# Behavioural model of the caspian-driver tracking path
# ============================================================================
from dataclasses import dataclass

import numpy as np
from numpy.polynomial import polynomial
from scipy.integrate import trapezoid
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from caspian.errors import MeasurementError

BOLTZMANN        = 1.380649e-23
CELSIUS          = 273.15

FULL_SCALE       = 0.5             # V peak to peak, differential
LSB              = FULL_SCALE / 1024
SOURCE_OHMS      = 500.0           # per leg
HARMONICS        = range(2, 10)
THD_LIMIT_DB     = -60.0
PERIOD_POINTS    = 256
TRANSFER_DEGREE  = 7

# Threshold sigma times sqrt(W L), V um, from the kit's mismatch models
THRESHOLD_SIGMA = {
    "sg13_hv_nmos": 7.0e-3,
    "sg13_lv_nmos": 3.9e-3,
    "sg13_lv_pmos": 2.2e-3,
}


class ModelError(MeasurementError):
    """A block result from which a model parameter cannot be taken."""


def _checked(name, *arrays):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    shape = arrays[0].shape
    for array in arrays:
        if array.ndim != 1 or array.shape != shape:
            raise ModelError(f"{name}: arrays must be one-dimensional and of equal length")
        if not np.all(np.isfinite(array)):
            raise ModelError(f"{name}: a value is not finite")
    return arrays


# ----------------------------------------------------------------------------
# Follower: static transfer
# ----------------------------------------------------------------------------

def fit_transfer(inputs, outputs, window, degree=TRANSFER_DEGREE):
    """Coefficients c of out = sum c_k x^k, fitted over |x| <= window.

    x is one side's input about the common mode. The sweep must reach past the
    window at both ends and hold at least twice as many points as coefficients."""
    inputs, outputs = _checked("transfer sweep", inputs, outputs)
    if window <= 0:
        raise ModelError(f"fit window {window} must be positive")
    if inputs.min() > -window or inputs.max() < window:
        raise ModelError(f"sweep from {inputs.min():.4g} to {inputs.max():.4g} V does not cover "
                         f"+-{window:.4g} V")
    inside = np.abs(inputs) <= window * (1 + 1e-9)
    if inside.sum() < 2 * (degree + 1):
        raise ModelError(f"{inside.sum()} points inside the window are too few for degree {degree}")
    if np.any(np.diff(inputs) <= 0):
        raise ModelError("sweep inputs must rise")

    coefficients = polynomial.polyfit(inputs[inside], outputs[inside], degree)
    residual = outputs[inside] - polynomial.polyval(inputs[inside], coefficients)
    span = np.ptp(outputs[inside])
    if span == 0 or np.max(np.abs(residual)) > 1e-4 * span:
        raise ModelError("the transfer does not fit a polynomial (a jump or a garbled sweep)")
    return coefficients


def side_transfers(signal, positive, negative, window, degree=TRANSFER_DEGREE):
    """Per-side transfers of a differential sweep, INP = vcm + signal/2, INN = vcm - signal/2.

    Each side is fitted against its own input, x = signal/2 for P and -signal/2 for N."""
    signal, positive, negative = _checked("differential sweep", signal, positive, negative)
    order = np.argsort(-signal)
    return (fit_transfer(signal / 2, positive, window, degree),
            fit_transfer(-signal[order] / 2, negative[order], window, degree))


def slope(coefficients, x=0.0):
    """Small-signal gain d out / d x of one side."""
    return float(polynomial.polyval(x, polynomial.polyder(coefficients)))


def differential_gain(positive, negative):
    """G = d(SFP - SFN) / d(INP - INN) = (p'(0) + n'(0)) / 2."""
    return (slope(positive) + slope(negative)) / 2


def offset(positive, negative):
    """Differential output offset p(0) - n(0)."""
    return float(positive[0] - negative[0])


# ----------------------------------------------------------------------------
# Switch and nodes
# ----------------------------------------------------------------------------

def switch_resistance(levels, currents, drop):
    """Ron(v) = drop / |i| as a spline over the swept follower-side voltage."""
    levels, currents = _checked("switch sweep", levels, currents)
    if levels.size < 4 or np.any(np.diff(levels) <= 0):
        raise ModelError("switch sweep needs four or more rising levels")
    if np.any(currents == 0):
        raise ModelError("switch sweep holds a zero current (an open switch)")
    return CubicSpline(levels, drop / np.abs(currents))


def settled_mean(time, values, start, stop, tolerance=2e-3):
    """Mean of a transient over start to stop.

    The means of the window's first and last fifths must agree with the whole
    window's within tolerance (relative), so the read is neither still settling
    nor drooping."""
    time, values = _checked("transient", time, values)
    if np.any(np.diff(time) <= 0):
        raise ModelError("transient time must rise")
    if not time[0] <= start < stop <= time[-1]:
        raise ModelError(f"window {start:g} to {stop:g} s lies outside the run, "
                         f"{time[0]:g} to {time[-1]:g} s")
    grid = np.linspace(start, stop, 501)
    window = np.interp(grid, time, values)
    mean = float(np.mean(window))
    if mean == 0:
        raise ModelError(f"transient is zero over {start:g} to {stop:g} s")
    for part in (window[:100], window[-100:]):
        if abs(np.mean(part) - mean) > tolerance * abs(mean):
            raise ModelError(f"transient moves by {abs(np.mean(part) - mean) / abs(mean):.2%} within "
                             f"{start:g} to {stop:g} s, more than {tolerance:.2%}")
    return mean


def transient_resistance(levels, currents, drop):
    """Ron(v) = drop / i as a spline, i the settled current from the follower side into the load.

    A current against the drop, or none, is a switch that does not conduct as wired."""
    levels, currents = _checked("switch transient", levels, currents)
    if levels.size < 4 or np.any(np.diff(levels) <= 0):
        raise ModelError("switch transient needs four or more rising levels")
    if not drop > 0:
        raise ModelError(f"drop {drop} V across the switch is not positive")
    if np.any(currents <= 0):
        raise ModelError("a switch current is zero or flows against the drop")
    return CubicSpline(levels, drop / currents)


def ramp_capacitance(time, current, start, stop, step):
    """C = Q / dV, Q the charge that a source delivers from start to stop as it steps by dV.

    current is ngspice's i(V) of the source, positive into its + terminal, so the
    charge delivered into the circuit is minus its integral. A straight line
    through the currents at the window's ends is taken off first, because hot
    junctions leak tens of nA through the tracking sampler, and those currents
    must lie within 2 % of the step's peak."""
    time, current = _checked("ramp transient", time, current)
    if np.any(np.diff(time) <= 0):
        raise ModelError("ramp transient time must rise")
    if not time[0] <= start < stop <= time[-1]:
        raise ModelError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    if inside.sum() < 10:
        raise ModelError("ramp window holds fewer than ten points")
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    baseline = values[0] + (values[-1] - values[0]) * (grid - start) / (stop - start)
    peak = np.max(np.abs(values - baseline))
    if peak == 0 or max(abs(values[0]), abs(values[-1])) > 0.02 * peak:
        raise ModelError("ramp current has not died away at the window's ends")
    value = -trapezoid(values - baseline, grid) / step
    if not value > 0:
        raise ModelError(f"ramp capacitance is {value:g} F, not positive")
    return float(value)


def capacitance(frequency, admittance, at):
    """C = Im(Y) / (2 pi f), read at one frequency of an AC sweep."""
    frequency, = _checked("admittance sweep", frequency)
    if not frequency[0] <= at <= frequency[-1]:
        raise ModelError(f"{at:g} Hz lies outside the sweep")
    susceptance = np.interp(np.log(at), np.log(frequency), np.asarray(admittance).imag)
    value = susceptance / (2 * np.pi * at)
    if not value > 0:
        raise ModelError(f"node capacitance at {at:g} Hz is {value:g} F, not positive")
    return float(value)


def output_pole(output_resistance, switch_ohms, node_capacitance, load_capacitance):
    """fp = 1 / (2 pi tau), tau = Rout (Cnode + Cs) + Ron Cs."""
    tau = output_resistance * (node_capacitance + load_capacitance) + switch_ohms * load_capacitance
    return 1 / (2 * np.pi * tau)


def input_response(frequency, input_capacitance, source_ohms=SOURCE_OHMS):
    """H_in = 1 / (1 + j 2 pi f Rs Cin), source to follower gate."""
    return 1 / (1 + 2j * np.pi * frequency * source_ohms * input_capacitance)


def bandwidth(input_capacitance, pole, source_ohms=SOURCE_OHMS):
    """-3 dB frequency of H_in(f) / (1 + j f / fp), the input network and the output pole."""
    def excess(frequency):
        response = input_response(frequency, input_capacitance, source_ohms) / (1 + 1j * frequency / pole)
        return abs(response) - np.sqrt(0.5)
    return float(brentq(excess, 1.0, 100 * pole))


# ----------------------------------------------------------------------------
# Tracking path: follower, its output resistance, switch and load
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Side:
    """One side of the tracking path.

    transfer: SFP = p(x), coefficients in x, shape (K,) or (K, parts)
    output_resistance: Rout(x), coefficients in x
    switch_ohms: Ron(v) at the follower-side voltage v, callable on arrays"""
    transfer: np.ndarray
    output_resistance: np.ndarray
    switch_ohms: object


@dataclass(frozen=True)
class Path:
    positive: Side
    negative: Side
    node_capacitance: float      # on SFP besides Cs: sampler side and the follower's own lag
    load_capacitance: float      # Cs, OUTP to ground with the switch open


def tracking_output(side, amplitude, frequency, node_capacitance, load_capacitance,
                    points=PERIOD_POINTS):
    """One period of a side's tracking output, x = A cos(theta).

    s = p(x) is the follower's static output. The load current (Cnode + Cs) ds/dt
    flows through Rout(x), and Cs ds/dt through Ron(s), so to first order in
    omega tau

        y = s - tau ds/dt,  tau = Rout(x) (Cnode + Cs) + Ron(s) Cs

    and the voltage dependence of tau is the dynamic distortion."""
    theta = 2 * np.pi * np.arange(points) / points
    x = amplitude * np.cos(theta)
    static = polynomial.polyval(x, side.transfer)
    gain = polynomial.polyval(x, polynomial.polyder(side.transfer))
    rate = -gain * amplitude * 2 * np.pi * frequency * np.sin(theta)
    tau = (polynomial.polyval(x, side.output_resistance) * (node_capacitance + load_capacitance)
           + side.switch_ohms(static) * load_capacitance)
    return static - tau * rate


def harmonics(record, orders=HARMONICS):
    """Phasors H_k / H_1 of a record that holds exactly one period."""
    record = np.asarray(record, dtype=float)
    if record.shape[-1] < 2 * max(orders) + 2:
        raise ModelError(f"{record.shape[-1]} points per period are too few for order {max(orders)}")
    spectrum = np.fft.rfft(record, axis=-1)
    fundamental = spectrum[..., 1]
    if np.any(np.abs(fundamental) == 0):
        raise ModelError("the record holds no fundamental")
    return {order: spectrum[..., order] / fundamental for order in orders}


def thd_db(phasors):
    """THD = 10 log sum |H_k / H_1|^2 over the orders given."""
    power = sum(np.abs(value) ** 2 for value in phasors.values())
    with np.errstate(divide="ignore"):
        return 10 * np.log10(power)


def level_db(phasor):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(phasor))


def path_harmonics(path, amplitude, frequency, static=False):
    """Harmonic phasors of y_p(x) - y_n(-x), x = A cos(theta), A per side at the gate.

    With static set, tau is zero and the phasors are those of the follower alone."""
    capacitances = (0.0, 0.0) if static else (path.node_capacitance, path.load_capacitance)
    record = (tracking_output(path.positive, amplitude, frequency, *capacitances)
              - tracking_output(path.negative, -amplitude, frequency, *capacitances))
    return harmonics(record)


# ----------------------------------------------------------------------------
# Noise, SNDR and step tail
# ----------------------------------------------------------------------------

def output_noise(frequency, density, switch_ohms, pole, load_capacitance, temperature,
                 low, high=np.inf):
    """Differential output noise in V rms from low to high.

    The follower's differential density S(f), read at SFP - SFN with no sampler
    attached, and each switch's 4 k T Ron reach the output through the pole:

        v^2 = integral S(f) / (1 + (f/fp)^2) df
              + 2 (kT / Cs) (Ron Cs / tau) (2/pi) [atan(high/fp) - atan(low/fp)]

    The second term is kT/C of both sides, scaled by the switch's share of tau."""
    frequency, density = _checked("noise density", frequency, density)
    if frequency[0] > low or (np.isfinite(high) and frequency[-1] < high):
        raise ModelError(f"noise sweep from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover "
                         f"{low:g} to {high:g} Hz")
    if np.any(density < 0):
        raise ModelError("noise density is negative")
    kelvin = temperature + CELSIUS
    tau = 1 / (2 * np.pi * pole)

    inside = (frequency >= low) & (frequency <= high)
    shaped = density[inside] ** 2 / (1 + (frequency[inside] / pole) ** 2)
    follower = trapezoid(shaped, frequency[inside])
    share = 2 / np.pi * (np.arctan(high / pole) - np.arctan(low / pole))
    switch = 2 * BOLTZMANN * kelvin / load_capacitance * (switch_ohms * load_capacitance / tau) * share
    return float(np.sqrt(follower + switch))


def sndr_db(signal_peak, thd, noise_rms):
    """SNDR = 10 log( (A^2/2) / (A^2/2 10^(THD/10) + vn^2) ), A the differential output peak."""
    signal = signal_peak ** 2 / 2
    return float(10 * np.log10(signal / (signal * 10 ** (thd / 10) + noise_rms ** 2)))


def coupling_time_constant(corner_hz):
    """Rb Cc = 1 / (2 pi f_c), from the measured high-pass corner of the coupling."""
    if not corner_hz > 0:
        raise ModelError(f"coupling corner {corner_hz} Hz is not positive")
    return 1 / (2 * np.pi * corner_hz)


def step_tail_lsb(gain_above, gain_below, step, time, time_constant, lsb=LSB):
    """Error t after a step V: |G_above - G_below| V exp(-t / Rb Cc), in LSB.

    Just after the step the output has moved by the bootstrapped gain. GP then
    decays back to VB, and the output settles to the plain follower's gain."""
    return abs(gain_above - gain_below) * step * np.exp(-time / time_constant) / lsb


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

def threshold_sigma(kind, area_um2):
    """sigma(Vth) = A_vt / sqrt(W L) of one device, or of fingers in parallel with their W L summed."""
    if kind not in THRESHOLD_SIGMA:
        raise ModelError(f"no threshold mismatch known for {kind}")
    if not area_um2 > 0:
        raise ModelError(f"gate area {area_um2} um2 is not positive")
    return THRESHOLD_SIGMA[kind] / np.sqrt(area_um2)


@dataclass(frozen=True)
class Sensitivity:
    """Change of one side per volt of threshold shift of one device.

    transfer: d c / d Vth, the transfer's coefficients
    switch: d Ron / d Vth, callable of the follower-side voltage"""
    sigma: float
    transfer: np.ndarray = None
    switch: object = None


@dataclass(frozen=True)
class Spread:
    parts: int
    thd_db: np.ndarray
    offset: np.ndarray

    @property
    def yield_pct(self):
        return float(100 * np.mean(self.thd_db <= THD_LIMIT_DB))

    @property
    def offset_sigma(self):
        return float(np.std(self.offset, ddof=1))


def _drawn_side(side, sensitivities, draws):
    for item in sensitivities:
        if item.transfer is not None and np.shape(item.transfer) != np.shape(side.transfer):
            raise ModelError("a transfer sensitivity has another degree than its transfer")
    transfer = side.transfer[:, None] + sum(
        np.outer(item.transfer, shift) for item, shift in zip(sensitivities, draws)
        if item.transfer is not None)
    switch_items = [(item.switch, shift) for item, shift in zip(sensitivities, draws)
                    if item.switch is not None]

    def switch_ohms(level):
        value = side.switch_ohms(level)
        for function, shift in switch_items:
            value = value + function(level) * shift[:, None]
        return value

    return Side(transfer, side.output_resistance, switch_ohms)


def mismatch_spread(path, sensitivities, amplitude, frequency, parts, seed):
    """Fixed-seed Monte Carlo of threshold mismatch through linear sensitivities.

    Each device of each side gets Vth ~ N(0, sigma). Its side's transfer and
    Ron move by sensitivity times shift, and each part's THD and offset follow
    from the path equations."""
    if parts < 2:
        raise ModelError("a spread needs two parts or more")
    generator = np.random.default_rng(seed)
    sides = []
    for side, items in zip((path.positive, path.negative), sensitivities):
        draws = [generator.normal(0, item.sigma, parts) for item in items]
        sides.append(_drawn_side(side, items, draws))
    drawn = Path(sides[0], sides[1], path.node_capacitance, path.load_capacitance)

    return Spread(parts, thd_db(path_harmonics(drawn, amplitude, frequency)),
                  sides[0].transfer[0] - sides[1].transfer[0])
