# ============================================================================
# post.py
# Figures of the ngspice benches from their raw files
# ============================================================================
import argparse
import math
import re
import sys

import numpy as np

from caspian import rawfile
from caspian.acsweep import gain_db, highpass_corner, lowpass_corner
from caspian.errors import MeasurementError
from caspian.sinefit import fit_sine
from caspian.spectrum import distortion
from caspian.stepbw import step_response

# Linear interpolation errs by at most (2 pi fin h)^2 / 8 of the tone, so a
# step h above this phase would let the resampling alone reach -80 dBc.
MAX_STEP_PHASE = 0.028


class PostError(MeasurementError):
    """A bench result that does not hold the record asked for."""


# ----------------------------------------------------------------------------
# Shared steps
# ----------------------------------------------------------------------------

def transient_plot(path):
    """The one transient plot in a raw file, with a time vector that runs forwards."""
    plot = rawfile.find_plot(rawfile.read(path), "time", is_complex=False)
    time = plot["time"]
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise PostError("time vector is too short or runs backwards")
    return plot


def differential_transient(path, outp, outn):
    """Time and v(outp) - v(outn) of the one transient plot in a raw file."""
    plot = transient_plot(path)
    return plot["time"], plot[outp] - plot[outn]


def resample(time, values, instants):
    """Values interpolated at the instants, which must lie inside the record."""
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise PostError(f"record from {time[0]:.6g} to {time[-1]:.6g} s is too short for "
                        f"instants from {instants[0]:.6g} to {instants[-1]:.6g} s")
    return np.interp(instants, time, values)


def largest_step(time, first, last):
    """Largest simulator step that touches the interval from first to last."""
    begin = max(int(np.searchsorted(time, first, side="right")) - 1, 0)
    end = min(int(np.searchsorted(time, last, side="left")), time.size - 1)
    return float(np.max(np.diff(time[begin:end + 1]))) if end > begin else 0.0


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def coherent_distortion(time, difference, args):
    """Distortion of the coherent record that args describe, resampled from the simulator's points."""
    rate = args.fin * args.points / args.cycles
    start = time[-1] - args.points / rate if args.settle is None else args.settle
    instants = start + np.arange(args.points) / rate
    record = resample(time, difference, instants)

    step = largest_step(time, instants[0], instants[-1])
    if 2 * np.pi * args.fin * step > MAX_STEP_PHASE:
        raise PostError(f"simulator step of {step:.3g} s is too coarse for a tone at {args.fin:.6g} Hz")

    return distortion(record, args.cycles)


def tone(args):
    time, difference = differential_transient(args.raw, args.outp, args.outn)
    result = coherent_distortion(time, difference, args)
    figures = {
        "thd_db":  result.thd_db,
        "hd2_db":  result.harmonics[2],
        "hd3_db":  result.harmonics[3],
        "hd5_db":  result.harmonics[5],
        "fund_mv": result.fundamental * 1e3,
    }
    if args.bench == "mismatch":
        figures["offset_mv"] = result.offset * 1e3
    return figures


def tones(args):
    names = [name for name, _, _ in args.pair]
    if len(set(names)) != len(names):
        raise PostError(f"pair names {', '.join(names)} are not all different")

    plot = transient_plot(args.raw)
    figures = {}
    for name, outp, outn in args.pair:
        result = coherent_distortion(plot["time"], plot[outp] - plot[outn], args)
        figures |= {
            f"{name}_thd_db":  result.thd_db,
            f"{name}_hd2_db":  result.harmonics[2],
            f"{name}_hd3_db":  result.harmonics[3],
            f"{name}_fund_mv": result.fundamental * 1e3,
        }
    return figures


def ac(args):
    plot = rawfile.find_plot(rawfile.read(args.raw), "frequency", is_complex=True)
    frequency = plot["frequency"].real

    # Output over the differential source, taken as 1 V when the deck saves no source vectors
    output = plot[args.outp] - plot[args.outn]
    if args.srcp in plot or args.srcn in plot:
        output = output / (plot[args.srcp] - plot[args.srcn])
    coupling = (plot[args.gp] - plot[args.gn]) / (plot[args.inp] - plot[args.inn])

    return {
        "bw_hz":          lowpass_corner(frequency, output, args.gain_at),
        "boot_corner_hz": highpass_corner(frequency, coupling),
        "gain_db":        gain_db(frequency, output, args.gain_at),
    }


def coupling(args):
    plot = rawfile.find_plot(rawfile.read(args.raw), "frequency", is_complex=True)
    frequency = plot["frequency"].real
    response = (plot[args.gp] - plot[args.gn]) / (plot[args.inp] - plot[args.inn])
    return {"boot_corner_hz": highpass_corner(frequency, response)}


def stepbw(args):
    plot = transient_plot(args.raw)
    result = step_response(plot["time"], plot[args.srcp] - plot[args.srcn],
                           plot[args.outp] - plot[args.outn], args.top)
    return {
        "bw_hz":        result.bandwidth,
        "step_gain_db": 20 * math.log10(abs(result.gain)),
    }


def chain(args):
    if not 0.5 < args.phase < 1:
        raise PostError(f"phase {args.phase} is not in the hold half of the clock period (0.5 to 1)")
    if not 2 <= args.cycles < args.samples / 2 or math.gcd(args.cycles, args.samples) != 1:
        raise PostError(f"{args.cycles} cycles in {args.samples} samples must be coprime and below Nyquist")

    time, difference = differential_transient(args.raw, args.outp, args.outn)
    instants = args.start + (np.arange(args.samples) + args.phase) / args.fs
    held = resample(time, difference, instants)

    fit = fit_sine(instants, held, args.fs * args.cycles / args.samples, refine=args.refine)
    return {
        "sinad_db":  fit.sinad_db,
        "amp_mv":    fit.amplitude * 1e3,
        "offset_mv": fit.offset * 1e3,
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def positive(text):
    value = float(text)
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def count(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a positive count")
    return value


def pair(text):
    match = re.fullmatch(r"(\w+)=([^,\s]+),([^,\s]+)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"{text} is not NAME=POSITIVE,NEGATIVE")
    return match.groups()


def parser():
    top = argparse.ArgumentParser(prog="python3 -m caspian.post",
                                  description="Print a bench's figures as 'name = number' lines.")
    benches = top.add_subparsers(dest="bench", required=True)

    def bench(name, measure, summary):
        sub = benches.add_parser(name, help=summary)
        sub.set_defaults(measure=measure)
        sub.add_argument("--raw", required=True, help="raw file that the deck wrote")
        sub.add_argument("--outp", default="v(outp)")
        sub.add_argument("--outn", default="v(outn)")
        return sub

    for name in ("thd", "mismatch"):
        sub = bench(name, tone, "coherent-FFT THD of the tracking output, and offset for mismatch")
        sub.add_argument("--cycles", type=count, required=True, help="signal cycles in the record")
        sub.add_argument("--points", type=count, required=True, help="points in the record")
        sub.add_argument("--fin", type=positive, required=True, help="tone frequency in Hz")
        sub.add_argument("--settle", type=float, help="record start in s (default: the end less one record)")

    sub = benches.add_parser("tones", help="coherent-FFT THD of several differential pairs in one transient")
    sub.set_defaults(measure=tones)
    sub.add_argument("--raw", required=True, help="raw file that the deck wrote")
    sub.add_argument("--pair", type=pair, action="append", required=True,
                     help="NAME=POSITIVE,NEGATIVE, printed as NAME_thd_db and so on; repeat for each pair")
    sub.add_argument("--cycles", type=count, required=True, help="signal cycles in the record")
    sub.add_argument("--points", type=count, required=True, help="points in the record")
    sub.add_argument("--fin", type=positive, required=True, help="tone frequency in Hz")
    sub.add_argument("--settle", type=float, help="record start in s (default: the end less one record)")

    sub = bench("ac", ac, "bandwidth, gain and coupling corner from an .ac sweep")
    sub.add_argument("--inp", default="v(inp)")
    sub.add_argument("--inn", default="v(inn)")
    sub.add_argument("--gp", default="v(gp)")
    sub.add_argument("--gn", default="v(gn)")
    sub.add_argument("--srcp", default="v(srcp)", help="source vectors, 1 V differential if absent")
    sub.add_argument("--srcn", default="v(srcn)")
    sub.add_argument("--gain-at", type=positive, help="frequency of the low-frequency gain (default: the first point)")

    sub = bench("coupling", coupling, "coupling corner onto the follower gates from an .ac sweep")
    sub.add_argument("--inp", default="v(inp)")
    sub.add_argument("--inn", default="v(inn)")
    sub.add_argument("--gp", default="v(gp)")
    sub.add_argument("--gn", default="v(gn)")

    sub = bench("stepbw", stepbw, "bandwidth from the response to a small differential step")
    sub.add_argument("--srcp", default="v(srcp)", help="source vectors of the step")
    sub.add_argument("--srcn", default="v(srcn)")
    sub.add_argument("--top", type=positive, default=2e9, help="highest frequency of the response in Hz")

    sub = bench("chain", chain, "sine fit to the held samples of the clocked chain")
    sub.add_argument("--fs", type=positive, required=True, help="sample clock in Hz, tracking while high")
    sub.add_argument("--cycles", type=count, required=True, help="signal cycles in the record")
    sub.add_argument("--samples", type=count, required=True, help="held samples in the record")
    sub.add_argument("--start", type=float, required=True, help="rising clock edge of the first sample in s")
    sub.add_argument("--phase", type=float, default=0.75, help="sampling instant as a share of the period")
    sub.add_argument("--refine", action="store_true", help="refine the frequency (four-parameter fit)")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        figures = args.measure(args)
    except MeasurementError as error:
        print(f"caspian.post {args.bench}: {error}", file=sys.stderr)
        return 1

    return print_figures(f"caspian.post {args.bench}", figures)


def print_figures(source, figures):
    """Print 'name = number' lines, or nothing and 1 when a figure is not finite."""
    broken = [name for name, value in figures.items() if not math.isfinite(value)]
    if broken:
        print(f"{source}: {', '.join(broken)} not finite", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
