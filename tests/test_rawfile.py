# ============================================================================
# test_rawfile.py
# Reading whole, broken and garbled raw files
# ============================================================================
import numpy as np
import pytest

from caspian.rawfile import RawFileError, find_plot, read
from rawwriter import plot_bytes, write_raw

TIME = np.linspace(0, 1e-6, 11)
TRANSIENT = {"time": TIME, "v(outp)": 1.4 + 0.1 * np.sin(TIME * 1e7), "v(outn)": np.full(11, 1.4)}
FREQUENCY = np.logspace(3, 6, 7)
AC = {"frequency": FREQUENCY + 0j, "v(out)": 1 / (1 + 1j * FREQUENCY / 1e5)}


@pytest.fixture(params=["binary", "ascii"])
def binary(request):
    return request.param == "binary"


# ----------------------------------------------------------------------------
# Whole files
# ----------------------------------------------------------------------------

def test_plots_round_trip(tmp_path, binary):
    path = write_raw(tmp_path / "two.raw", [("Transient Analysis", TRANSIENT), ("AC Analysis", AC)], binary)
    transient, sweep = read(path)

    assert transient.name == "Transient Analysis" and not transient.is_complex
    assert transient.names == ["time", "v(outp)", "v(outn)"]
    np.testing.assert_allclose(transient["V(OUTP)"], TRANSIENT["v(outp)"], rtol=1e-14)
    assert sweep.is_complex and sweep.scale == "frequency"
    np.testing.assert_allclose(sweep["v(out)"], AC["v(out)"], rtol=1e-14)
    assert find_plot([transient, sweep], "frequency") is sweep


def test_upper_case_names_are_lowered(tmp_path):
    path = write_raw(tmp_path / "upper.raw", [("Transient Analysis", {"TIME": TIME, "V(OutP)": TIME})])
    assert read(path)[0].names == ["time", "v(outp)"]


def test_ngspice_files_read(ngspice):
    for ascii in (False, True):
        plot, = read(ngspice("rc_network.sp", ascii=ascii))
        assert plot.is_complex and plot["frequency"].size == 161
        assert abs(plot["v(outp)"][0] - 0.25) < 1e-6


# ----------------------------------------------------------------------------
# Missing and ambiguous data
# ----------------------------------------------------------------------------

def test_missing_vector_raises(tmp_path):
    plot, = read(write_raw(tmp_path / "one.raw", [("Transient Analysis", TRANSIENT)]))
    assert "v(outn)" in plot and "v(gp)" not in plot
    with pytest.raises(RawFileError, match="no vector v\\(gp\\)"):
        plot["v(gp)"]


def test_missing_or_doubled_plot_raises(tmp_path):
    plots = read(write_raw(tmp_path / "two.raw", [("Transient Analysis", TRANSIENT)] * 2))
    with pytest.raises(RawFileError, match="found 2"):
        find_plot(plots, "time")
    with pytest.raises(RawFileError, match="found 0"):
        find_plot(plots, "frequency")


def test_missing_and_empty_files_raise(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"\n\n")
    with pytest.raises(RawFileError, match="empty"):
        read(tmp_path / "empty.raw")


# ----------------------------------------------------------------------------
# Truncated files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("share", [0.05, 0.3, 0.6, 0.95])
def test_truncated_file_raises(tmp_path, binary, share):
    whole = plot_bytes("AC Analysis", AC, binary)
    (tmp_path / "cut.raw").write_bytes(whole[:int(len(whole) * share)])
    with pytest.raises(RawFileError):
        read(tmp_path / "cut.raw")


def test_one_byte_short_raises(tmp_path, binary):
    whole = plot_bytes("Transient Analysis", TRANSIENT, binary).rstrip()
    (tmp_path / "cut.raw").write_bytes(whole[:-1] if binary else whole[:whole.rindex(b"\t")])
    with pytest.raises(RawFileError, match="truncated"):
        read(tmp_path / "cut.raw")


def test_second_plot_truncated_raises(tmp_path, binary):
    whole = plot_bytes("Transient Analysis", TRANSIENT, binary) + plot_bytes("AC Analysis", AC, binary)
    (tmp_path / "cut.raw").write_bytes(whole[:-40])
    with pytest.raises(RawFileError):
        read(tmp_path / "cut.raw")


# ----------------------------------------------------------------------------
# Garbled files
# ----------------------------------------------------------------------------

GARBLES = {
    "count":     (b"No. Points: 11", b"No. Points: 1l"),
    "flags":     (b"Flags: real", b"Flags: rea1"),
    "variables": (b"Variables:\n", b""),
    "index":     (b"\t1\tv(outp)", b"\t7\tv(outp)"),
    "binary":    (b"Plotname:", b"\x93\x00\xffname:"),
    "name":      (b"Plotname: Transient Analysis", b"Flotsam"),
}


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_header_raises(tmp_path, binary, garble):
    old, new = GARBLES[garble]
    whole = plot_bytes("Transient Analysis", TRANSIENT, binary)
    assert old in whole
    (tmp_path / "garbled.raw").write_bytes(whole.replace(old, new, 1))
    with pytest.raises(RawFileError):
        read(tmp_path / "garbled.raw")


def test_garbled_ascii_value_raises(tmp_path):
    whole = plot_bytes("Transient Analysis", TRANSIENT, binary=False)
    (tmp_path / "garbled.raw").write_bytes(whole.replace(b"\t1.4", b"\t1.4x", 1))
    with pytest.raises(RawFileError, match="garbled value"):
        read(tmp_path / "garbled.raw")


def test_garbage_after_plot_raises(tmp_path, binary):
    whole = plot_bytes("Transient Analysis", TRANSIENT, binary)
    (tmp_path / "garbled.raw").write_bytes(whole + b"\x01\x02 not a header\n")
    with pytest.raises(RawFileError, match="after plot 1"):
        read(tmp_path / "garbled.raw")


@pytest.mark.parametrize("stated", [10, 12])
def test_wrong_point_count_raises(tmp_path, binary, stated):
    whole = plot_bytes("Transient Analysis", TRANSIENT, binary)
    (tmp_path / "count.raw").write_bytes(whole.replace(b"No. Points: 11", f"No. Points: {stated}".encode()))
    with pytest.raises(RawFileError):
        read(tmp_path / "count.raw")


@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf])
def test_non_finite_value_raises(tmp_path, binary, value):
    vectors = dict(TRANSIENT, **{"v(outn)": np.where(TIME > 5e-7, value, 1.4)})
    path = write_raw(tmp_path / "nan.raw", [("Transient Analysis", vectors)], binary)
    with pytest.raises(RawFileError, match="v\\(outn\\) holds a non-finite"):
        read(path)
