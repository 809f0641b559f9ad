# ============================================================================
# flowreport.py
# Slacks and route violations of the logic flow
# ============================================================================
import argparse
import re
import sys
from pathlib import Path

from caspian.errors import MeasurementError
from caspian.worst import lowest

CORNERS = ("slow", "fast")
CHECKS  = {"setup": "max_delay/setup", "hold": "min_delay/hold"}
COUNTS  = ("drc_markers", "antenna_nets")

# Rounding of a four-digit report, in ns
TOLERANCE = 2e-4

NUMBER = r"-?\d+(?:\.\d+)?"
ENDPOINT_ROW = re.compile(rf"^(?P<endpoint>\S+(?: \([^)]*\))?)\s+(?P<required>{NUMBER})\s+"
                          rf"(?P<actual>{NUMBER})\s+(?P<slack>{NUMBER}) \((?P<state>MET|VIOLATED)\)$")
GROUP_HEADER = re.compile(r"^(?P<kind>max_delay/setup|min_delay/hold) group (?P<group>.+)$")
TABLE_LINES = (re.compile(r"^\s*Required\s+Actual$"),
               re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$"),
               re.compile(r"^-+$"))


class FlowReportError(MeasurementError):
    """A flow report that is missing, cut short or not understood."""


# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------

def sections(text):
    """{title: [lines]} of a report, which must close with its end marker."""
    found = {}
    title = None
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("== "):
            title = line[3:].strip()
            if title in found:
                raise FlowReportError(f"line {number}: section '{title}' appears twice")
            found[title] = []
        elif title is None:
            if line.strip():
                raise FlowReportError(f"line {number}: text before the first section")
        else:
            found[title].append((number, line))
    if "end" not in found:
        raise FlowReportError("report has no end marker, so it was cut short")
    if found["end"] and any(line.strip() for _, line in found["end"]):
        raise FlowReportError("text after the end marker")
    expected = {f"{check} {corner}" for corner in CORNERS for check in CHECKS} | {"route", "end"}
    if set(found) != expected:
        missing = sorted(expected - set(found))
        extra = sorted(set(found) - expected)
        raise FlowReportError(f"sections missing {missing}, unexpected {extra}")
    return found


# ----------------------------------------------------------------------------
# Slack tables
# ----------------------------------------------------------------------------

def endpoint_slacks(lines, check):
    """[(endpoint, slack)] of one check's endpoint tables, each row checked."""
    kind = CHECKS[check]
    slacks = []
    group = None
    for number, line in lines:
        if not line.strip() or any(pattern.match(line) for pattern in TABLE_LINES):
            continue
        header = GROUP_HEADER.match(line)
        if header:
            if header["kind"] != kind:
                raise FlowReportError(f"line {number}: {header['kind']} table under {check}")
            group = header["group"]
            continue
        row = ENDPOINT_ROW.match(line)
        if not row or group is None:
            raise FlowReportError(f"line {number}: not understood: {line!r}")
        required, actual, slack = (float(row[name]) for name in ("required", "actual", "slack"))
        margin = required - actual if check == "setup" else actual - required
        if abs(margin - slack) > TOLERANCE:
            raise FlowReportError(f"line {number}: slack {slack} does not follow from "
                                  f"required {required} and actual {actual}")
        if (row["state"] == "MET") != (slack >= 0):
            raise FlowReportError(f"line {number}: slack {slack} is marked {row['state']}")
        slacks.append((f"{row['endpoint']} in {group}", slack))
    if not slacks:
        raise FlowReportError(f"no {check} paths in the report")
    return slacks


# ----------------------------------------------------------------------------
# Route counts
# ----------------------------------------------------------------------------

def route_counts(lines):
    counts = {}
    for number, line in lines:
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in COUNTS or not fields[1].isdigit():
            raise FlowReportError(f"line {number}: not understood: {line!r}")
        if fields[0] in counts:
            raise FlowReportError(f"line {number}: {fields[0]} appears twice")
        counts[fields[0]] = int(fields[1])
    missing = [name for name in COUNTS if name not in counts]
    if missing:
        raise FlowReportError(f"route counts missing: {', '.join(missing)}")
    return counts


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(text):
    """{figure: value} and {figure: worst endpoint} of a whole report."""
    found = sections(text)
    values = {}
    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            endpoint, slack = lowest(endpoint_slacks(found[f"{check} {corner}"], check))
            values[f"{check}_slack_{corner}_ns"] = slack
            worst[f"{check}_slack_{corner}_ns"] = endpoint
    values["route_violations"] = sum(route_counts(found["route"]).values())
    return values, worst


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"no report at {path}")
    return figures(path.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("report", help="report written by flow/report.tcl")
    arguments = parser.parse_args(argv)
    try:
        values, worst = read(arguments.report)
    except MeasurementError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, endpoint in worst.items():
        print(f"worst {name[:-3].replace('_', ' ')}: {endpoint}")
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
