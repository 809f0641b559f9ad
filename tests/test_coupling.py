# ============================================================================
# test_coupling.py
# Coupling corner of the bootstrapped variant's ac bench
# ============================================================================
import numpy as np
import pytest

from caspian.post import main
from rawwriter import write_raw

GATES = ["--gp", "v(gp)", "--gn", "v(gn)"]


def coupling_file(path, corner=7e3, drop=None):
    """Differential high pass of the given corner from INP - INN onto GP - GN."""
    frequency = np.logspace(0, 10, 401)
    gate = 0.97 * (1j * frequency / corner) / (1 + 1j * frequency / corner)
    vectors = {"frequency": frequency + 0j,
               "v(inp)": 0.5 + 0j * frequency, "v(inn)": -0.5 + 0j * frequency,
               "v(gp)": gate / 2, "v(gn)": -gate / 2}
    vectors.pop(drop, None)
    return write_raw(path, [("AC Analysis", vectors)])


def figures(capsys, *argv):
    code = main(["coupling", *map(str, argv)])
    lines = capsys.readouterr().out.splitlines()
    return code, {name: float(value) for name, value in (line.split(" = ") for line in lines)}


@pytest.mark.parametrize("corner", [7e3, 4.2e3])
def test_known_corner(tmp_path, capsys, corner):
    code, values = figures(capsys, "--raw", coupling_file(tmp_path / "ac.raw", corner), *GATES)
    assert code == 0
    assert values == {"boot_corner_hz": pytest.approx(corner, rel=2e-3)}


def test_gate_and_input_swapped_refused(tmp_path, capsys):
    raw = coupling_file(tmp_path / "ac.raw")
    assert figures(capsys, "--raw", raw, "--gp", "v(inp)", "--gn", "v(inn)",
                   "--inp", "v(gp)", "--inn", "v(gn)") == (1, {})


@pytest.mark.parametrize("fault", ["missing", "truncated", "garbled", "absent"])
def test_broken_file_refused(tmp_path, capsys, fault):
    raw = tmp_path / "ac.raw"
    if fault != "absent":
        whole = coupling_file(raw, drop="v(gn)" if fault == "missing" else None).read_bytes()
        if fault == "truncated":
            raw.write_bytes(whole[:-300])
        elif fault == "garbled":
            raw.write_bytes(whole.replace(b"Flags: complex", b"Flags: real complex"))
    assert figures(capsys, "--raw", raw, *GATES) == (1, {})


def test_ngspice_network(ngspice, capsys):
    code, values = figures(capsys, "--raw", ngspice("rc_network.sp", ascii=True), *GATES)
    assert code == 0
    assert values["boot_corner_hz"] == pytest.approx(1 / (2 * np.pi * 1e5 * 1e-8), rel=2e-3)
