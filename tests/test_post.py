# ============================================================================
# test_post.py
# Bench figures from synthetic and simulated raw files
# ============================================================================
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from caspian.post import main, resample
from rawwriter import plot_bytes, write_raw

ROOT = Path(__file__).parents[1]
FIN = 4.25e6


def run(capsys, *argv):
    """Exit code and figures of one post-processing run, with stdout held to 'name = number' lines."""
    code = main([str(arg) for arg in argv])
    out = capsys.readouterr().out
    lines = out.splitlines()
    assert all(re.fullmatch(r"\w+ = [-+0-9.e]+", line) for line in lines), out
    if code != 0:
        assert out == ""
    return code, {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def grid(stop, step=1e-10, seed=3):
    """Uneven simulator time points from 0 to stop."""
    steps = step * np.random.default_rng(seed).uniform(0.5, 1.5, int(1.2 * stop / step))
    time = np.concatenate([[0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def tone_file(path, levels=None, offset=1.5e-3, stop=4.5e-6, step=1e-10, fin=FIN, drop=None):
    """Differential tone of 0.25 V peak with harmonics at the given dBc, split over two outputs."""
    time = grid(stop, step)
    phase = 2 * np.pi * fin * time
    difference = offset + 0.25 * np.sin(phase)
    for order, level in (levels or {}).items():
        difference += 0.25 * 10 ** (level / 20) * np.sin(order * phase + 0.2)
    vectors = {"time": time, "v(outp)": 1.4 + difference / 2, "v(outn)": 1.4 - difference / 2}
    vectors.pop(drop, None)
    return write_raw(path, [("Transient Analysis", vectors)])


THD = ["thd", "--cycles", 17, "--points", 1024, "--fin", FIN]
MISMATCH = ["mismatch", "--cycles", 17, "--points", 1024, "--fin", FIN]


# ----------------------------------------------------------------------------
# thd and mismatch
# ----------------------------------------------------------------------------

def test_thd_known_levels(tmp_path, capsys):
    raw = tone_file(tmp_path / "thd.raw", {2: -70.0, 3: -60.0, 5: -75.0})
    code, figures = run(capsys, *THD, "--raw", raw)
    assert code == 0
    assert set(figures) == {"thd_db", "hd2_db", "hd3_db", "hd5_db", "fund_mv"}
    assert figures["hd2_db"] == pytest.approx(-70.0, abs=0.1)
    assert figures["hd3_db"] == pytest.approx(-60.0, abs=0.1)
    assert figures["hd5_db"] == pytest.approx(-75.0, abs=0.1)
    assert figures["thd_db"] == pytest.approx(10 * np.log10(1e-7 + 1e-6 + 10 ** -7.5), abs=0.1)
    assert figures["fund_mv"] == pytest.approx(250.0, rel=1e-3)


def test_mismatch_offset_sign_and_swapped_pair(tmp_path, capsys):
    raw = tone_file(tmp_path / "mismatch.raw", {3: -62.0}, offset=-2.5e-3, stop=2e-6)
    arguments = ["mismatch", "--cycles", 7, "--points", 256, "--fin", FIN, "--raw", raw]

    code, figures = run(capsys, *arguments)
    assert code == 0
    assert figures["offset_mv"] == pytest.approx(-2.5, abs=0.01)
    assert figures["hd3_db"] == pytest.approx(-62.0, abs=0.1)

    code, swapped = run(capsys, *arguments, "--outp", "v(outn)", "--outn", "v(outp)")
    assert code == 0
    assert swapped["offset_mv"] == pytest.approx(2.5, abs=0.01)


def test_settle_time_places_record(tmp_path, capsys):
    # A start-up glitch lies before 0.3 us, inside a record that starts at 0.
    raw = tmp_path / "glitch.raw"
    time = grid(4.5e-6)
    difference = 0.25 * np.sin(2 * np.pi * FIN * time) + 0.05 * (time < 0.3e-6)
    write_raw(raw, [("Transient Analysis", {"time": time, "v(outp)": difference, "v(outn)": 0 * time})])

    assert run(capsys, *THD, "--raw", raw, "--settle", 0.4e-6)[0] == 0
    code, figures = run(capsys, *THD, "--raw", raw, "--settle", 0)
    assert code != 0 or figures["thd_db"] > -50
    assert run(capsys, *THD, "--raw", raw, "--settle", 0.6e-6)[0] == 1


@pytest.mark.parametrize("fin", [4e6, 2 * FIN, FIN / 2])
def test_wrong_frequency_refused(tmp_path, capsys, fin):
    raw = tone_file(tmp_path / "thd.raw", {3: -60.0}, stop=9e-6)
    assert run(capsys, "thd", "--cycles", 17, "--points", 1024, "--fin", fin, "--raw", raw) == (1, {})


@pytest.mark.parametrize("fault", ["short", "missing", "coarse", "truncated", "garbled", "absent"])
def test_broken_transient_refused(tmp_path, capsys, fault):
    raw = tmp_path / "thd.raw"
    if fault == "short":
        tone_file(raw, stop=3e-6)
    elif fault == "missing":
        tone_file(raw, drop="v(outn)")
    elif fault == "coarse":
        tone_file(raw, step=2e-9)
    elif fault in ("truncated", "garbled"):
        whole = tone_file(raw).read_bytes()
        raw.write_bytes(whole[:-100] if fault == "truncated" else whole.replace(b"Flags: real", b"Flags:"))
    assert run(capsys, *THD, "--raw", raw) == (1, {})


def test_ngspice_tone(ngspice, capsys):
    raw = ngspice("tone_hd3.sp")
    code, figures = run(capsys, *MISMATCH, "--raw", raw)
    assert code == 0
    assert figures["hd3_db"] == pytest.approx(-60.0, abs=0.5)
    assert figures["thd_db"] == pytest.approx(-60.0, abs=0.5)
    assert figures["fund_mv"] == pytest.approx(250.0, rel=1e-3)
    assert figures["offset_mv"] == pytest.approx(1.5, abs=0.01)


# ----------------------------------------------------------------------------
# tones
# ----------------------------------------------------------------------------

def pairs_file(path, drop=None):
    """Two differential tones in one transient: 250 mV with HD3 at -60 dBc, 125 mV with HD2 at -70 dBc."""
    time = grid(4.5e-6)
    phase = 2 * np.pi * FIN * time
    strong = 0.25 * np.sin(phase) + 0.25e-3 * np.sin(3 * phase + 0.2)
    weak = 0.125 * np.sin(phase) + 0.125 * 10 ** -3.5 * np.sin(2 * phase + 0.2)
    vectors = {"time": time,
               "v(outp_a)": 1.4 + strong / 2, "v(outn_a)": 1.4 - strong / 2,
               "v(sfp_b)": 0.6 + weak / 2, "v(sfn_b)": 0.6 - weak / 2}
    vectors.pop(drop, None)
    return write_raw(path, [("Transient Analysis", vectors)])


TONES = ["tones", "--cycles", 17, "--points", 1024, "--fin", FIN,
         "--pair", "a_out=v(outp_a),v(outn_a)", "--pair", "b_sf=v(sfp_b),v(sfn_b)"]


def test_tones_known_levels_per_pair(tmp_path, capsys):
    code, figures = run(capsys, *TONES, "--raw", pairs_file(tmp_path / "tones.raw"))
    assert code == 0
    assert set(figures) == {f"{name}_{figure}" for name in ("a_out", "b_sf")
                            for figure in ("thd_db", "hd2_db", "hd3_db", "fund_mv")}
    assert figures["a_out_fund_mv"] == pytest.approx(250.0, rel=1e-3)
    assert figures["b_sf_fund_mv"] == pytest.approx(125.0, rel=1e-3)
    assert figures["a_out_hd3_db"] == pytest.approx(-60.0, abs=0.1)
    assert figures["a_out_thd_db"] == pytest.approx(-60.0, abs=0.1)
    assert figures["b_sf_hd2_db"] == pytest.approx(-70.0, abs=0.1)
    assert figures["b_sf_thd_db"] == pytest.approx(-70.0, abs=0.1)


def test_tones_pair_order_keeps_names(tmp_path, capsys):
    raw = pairs_file(tmp_path / "tones.raw")
    swapped = ["tones", "--cycles", 17, "--points", 1024, "--fin", FIN,
               "--pair", "b_sf=v(sfp_b),v(sfn_b)", "--pair", "a_out=v(outp_a),v(outn_a)"]
    assert run(capsys, *TONES, "--raw", raw) == run(capsys, *swapped, "--raw", raw)


@pytest.mark.parametrize("fault", ["missing", "truncated", "garbled", "duplicate"])
def test_tones_refused(tmp_path, capsys, fault):
    raw = tmp_path / "tones.raw"
    pairs_file(raw, drop="v(sfn_b)" if fault == "missing" else None)
    whole = raw.read_bytes()
    if fault == "truncated":
        raw.write_bytes(whole[:-100])
    elif fault == "garbled":
        raw.write_bytes(whole.replace(b"No. Points:", b"No. Points: many"))
    arguments = [*TONES, "--raw", raw]
    if fault == "duplicate":
        arguments += ["--pair", "a_out=v(sfp_b),v(sfn_b)"]
    assert run(capsys, *arguments) == (1, {})


@pytest.mark.parametrize("text", ["a_out", "a_out=v(outp_a)", "a out=v(outp_a),v(outn_a)", "=v(outp_a),v(outn_a)"])
def test_tones_malformed_pair_refused(tmp_path, capsys, text):
    raw = pairs_file(tmp_path / "tones.raw")
    with pytest.raises(SystemExit) as stop:
        main(["tones", "--cycles", "17", "--points", "1024", "--fin", str(FIN), "--raw", str(raw), "--pair", text])
    assert stop.value.code != 0
    assert capsys.readouterr().out == ""


# ----------------------------------------------------------------------------
# ac
# ----------------------------------------------------------------------------

def sweep_file(path, source=True, drop=None, binary=True):
    """Differential low pass at 220 MHz with gain 0.9 and a 7 kHz coupling high pass."""
    frequency = np.logspace(0, 10, 201)
    s = 1j * frequency
    drive = 2.0 if source else 1.0       # 2 V differential with sources, 1 V without
    output = drive * 0.9 / (1 + s / 2.2e8)
    gate = 0.97 * (s / 7e3) / (1 + s / 7e3)
    vectors = {"frequency": frequency + 0j,
               "v(outp)": output / 2, "v(outn)": -output / 2,
               "v(inp)": 0.5 + 0j * frequency, "v(inn)": -0.5 + 0j * frequency,
               "v(gp)": gate / 2, "v(gn)": -gate / 2}
    if source:
        vectors |= {"v(srcp)": 1 + 0j * frequency, "v(srcn)": -1 + 0j * frequency}
    vectors.pop(drop, None)
    return write_raw(path, [("AC Analysis", vectors)], binary)


@pytest.mark.parametrize("source", [True, False])
def test_ac_known_corners(tmp_path, capsys, source):
    code, figures = run(capsys, "ac", "--raw", sweep_file(tmp_path / "ac.raw", source))
    assert code == 0
    assert figures["bw_hz"] == pytest.approx(2.2e8, rel=2e-3)
    assert figures["boot_corner_hz"] == pytest.approx(7e3, rel=2e-3)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(0.9), abs=1e-3)


@pytest.mark.parametrize("drop", ["v(srcn)", "v(gp)", "v(inn)", "v(outp)"])
def test_ac_missing_vector_refused(tmp_path, capsys, drop):
    assert run(capsys, "ac", "--raw", sweep_file(tmp_path / "ac.raw", drop=drop)) == (1, {})


def test_ac_transient_file_refused(tmp_path, capsys):
    assert run(capsys, "ac", "--raw", tone_file(tmp_path / "tone.raw")) == (1, {})


def test_ac_ngspice_network(ngspice, capsys):
    raw = ngspice("rc_network.sp", ascii=True)
    code, figures = run(capsys, "ac", "--raw", raw)
    assert code == 0
    assert figures["bw_hz"] == pytest.approx(1 / (2 * np.pi * 500 * 1e-9), rel=2e-3)
    assert figures["boot_corner_hz"] == pytest.approx(1 / (2 * np.pi * 1e5 * 1e-8), rel=2e-3)
    assert figures["gain_db"] == pytest.approx(-6.0206, abs=1e-3)


# ----------------------------------------------------------------------------
# chain
# ----------------------------------------------------------------------------

RATE = 40e6
START = 0.2e-6
PEDESTAL = 3e-3


def chain_file(path, stop=2e-6):
    """Track while the clock is high, then hold the falling-edge value plus a pedestal."""
    time = grid(stop, 5e-11)
    edges = START + (np.arange(int((stop - START) * RATE) + 1) + 0.5) / RATE
    time = np.union1d(time, np.concatenate([edges - 1e-12, edges]))
    time = time[time <= stop]

    def tone(instants):
        return 0.25 * np.sin(2 * np.pi * RATE * 7 / 64 * instants + 0.3)

    position = (time - START) * RATE - np.floor((time - START) * RATE)
    falling = START + (np.floor((time - START) * RATE) + 0.5) / RATE
    difference = np.where(position < 0.5, tone(time), tone(falling) + PEDESTAL)
    write_raw(path, [("Transient Analysis", {"time": time, "v(outp)": difference / 2, "v(outn)": -difference / 2})])
    return path, time, difference


CHAIN = ["chain", "--fs", RATE, "--cycles", 7, "--samples", 64, "--start", START]


def test_chain_samples_hold_phase(tmp_path, capsys):
    raw, time, difference = chain_file(tmp_path / "chain.raw")
    code, figures = run(capsys, *CHAIN, "--raw", raw)
    assert code == 0
    assert figures["offset_mv"] == pytest.approx(PEDESTAL * 1e3, abs=0.01)
    assert figures["amp_mv"] == pytest.approx(250.0, rel=1e-4)
    assert figures["sinad_db"] > 100

    # The track half of the same waveform has no pedestal, so a swapped edge shows.
    tracked = resample(time, difference, START + (np.arange(64) + 0.25) / RATE)
    assert abs(tracked.mean()) < 1e-4


def test_chain_swapped_pair(tmp_path, capsys):
    raw = chain_file(tmp_path / "chain.raw")[0]
    code, figures = run(capsys, *CHAIN, "--raw", raw, "--outp", "v(outn)", "--outn", "v(outp)")
    assert code == 0
    assert figures["offset_mv"] == pytest.approx(-PEDESTAL * 1e3, abs=0.01)


@pytest.mark.parametrize("extra", [["--phase", 0.25], ["--phase", 1.0], ["--start", 0.5e-6],
                                   ["--cycles", 8], ["--samples", 12]])
def test_chain_refused(tmp_path, capsys, extra):
    raw = chain_file(tmp_path / "chain.raw")[0]
    assert run(capsys, *CHAIN, "--raw", raw, *extra) == (1, {})


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_module_runs_from_project_root(tmp_path):
    raw = sweep_file(tmp_path / "ac.raw")
    done = subprocess.run([sys.executable, "-m", "caspian.post", "ac", "--raw", str(raw)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert [line.split(" = ")[0] for line in done.stdout.splitlines()] == ["bw_hz", "boot_corner_hz", "gain_db"]

    raw.write_bytes(raw.read_bytes()[:-8])
    done = subprocess.run([sys.executable, "-m", "caspian.post", "ac", "--raw", str(raw)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and done.stdout == "" and "truncated" in done.stderr
