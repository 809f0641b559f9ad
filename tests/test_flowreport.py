# ============================================================================
# test_flowreport.py
# Flow report figures, worst picks and broken reports
# ============================================================================
import re
from pathlib import Path

import pytest

from caspian.flowreport import FlowReportError, figures, main, read

CASE = Path(__file__).parent / "cases" / "flow_report.rpt"

KNOWN = {
    "setup_slack_slow_ns": 0.40,
    "hold_slack_slow_ns":  0.29,
    "setup_slack_fast_ns": -0.25,
    "hold_slack_fast_ns":  -0.05,
    "route_violations":    3,
}

ROW = re.compile(r"\((MET|VIOLATED)\)$")


def case_text():
    return CASE.read_text()


def reversed_rows(text):
    """The report with the rows of every table in the opposite order."""
    lines = text.splitlines()
    rows = [index for index, line in enumerate(lines) if ROW.search(line)]
    out = list(lines)
    start = 0
    while start < len(rows):
        end = start
        while end + 1 < len(rows) and rows[end + 1] == rows[end] + 1:
            end += 1
        block = rows[start:end + 1]
        for place, source in zip(block, reversed(block)):
            out[place] = lines[source]
        start = end + 1
    return "\n".join(out) + "\n"


def reversed_sections(text):
    """The report with its sections in the opposite order, the end marker last."""
    parts = re.split(r"(?m)^(?=== )", text)
    body = [part for part in parts if part.strip() and not part.startswith("== end")]
    return "".join(reversed(body)) + "== end\n"


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_known_report():
    values, worst = read(CASE)
    assert values == pytest.approx(KNOWN, abs=1e-9)
    assert worst["setup_slack_fast_ns"].startswith("TRKB (output)")
    assert worst["hold_slack_fast_ns"].startswith("u_ready.count[1]")


@pytest.mark.parametrize("reorder", [reversed_rows, reversed_sections,
                                     lambda text: reversed_sections(reversed_rows(text))])
def test_worst_in_any_order(reorder):
    text = case_text()
    assert reorder(text) != text
    values, _ = figures(reorder(text))
    assert values == pytest.approx(KNOWN, abs=1e-9)


def test_violations_add_up():
    text = case_text().replace("drc_markers 2", "drc_markers 0").replace("antenna_nets 1", "antenna_nets 4")
    assert figures(text)[0]["route_violations"] == 4


# ----------------------------------------------------------------------------
# Broken reports
# ----------------------------------------------------------------------------

BROKEN = {
    "garbled number":      lambda text: text.replace("0.6000    0.4000", "0.6000    0.4O00"),
    "slack off its sum":   lambda text: text.replace("0.6000    0.4000", "0.6000    0.5000"),
    "violated as met":     lambda text: text.replace("-0.2500 (VIOLATED)", "-0.2500 (MET)"),
    "no paths":            lambda text: re.sub(r"(?s)== hold slow\n.*?(?=== setup fast)",
                                               "== hold slow\nNo paths found.\n\n", text),
    "empty section":       lambda text: re.sub(r"(?s)== hold slow\n.*?(?=== setup fast)",
                                               "== hold slow\n", text),
    "hold under setup":    lambda text: text.replace("== setup fast\nmax_delay/setup",
                                                     "== setup fast\nmin_delay/hold"),
    "missing corner":      lambda text: re.sub(r"(?s)== hold fast\n.*?(?=== end)", "", text),
    "section twice":       lambda text: text.replace("== end", "== route\ndrc_markers 0\nantenna_nets 0\n== end"),
    "cut short":           lambda text: text[:text.index("== hold fast")],
    "missing count":       lambda text: text.replace("antenna_nets 1\n", ""),
    "count not integer":   lambda text: text.replace("drc_markers 2", "drc_markers two"),
    "stray text":          lambda text: text.replace("== hold slow\n", "== hold slow\nError: STA-0001\n"),
    "text after end":      lambda text: text + "drc_markers 5\n",
    "empty":               lambda text: "",
}


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken_report_fails(name):
    text = BROKEN[name](case_text())
    assert text != case_text()
    with pytest.raises(FlowReportError):
        figures(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowReportError):
        read(tmp_path / "caspian_flow.rpt")


def test_command_prints_no_figure_on_failure(tmp_path, capsys):
    report = tmp_path / "caspian_flow.rpt"
    report.write_text(BROKEN["cut short"](case_text()))
    assert main([str(report)]) == 1
    assert " = " not in capsys.readouterr().out


def test_command_prints_figures(capsys):
    assert main([str(CASE)]) == 0
    out = capsys.readouterr().out
    assert "setup_slack_fast_ns = -0.2500" in out
    assert "route_violations = 3" in out
