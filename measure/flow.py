# ============================================================================
# flow.py    slack and violations from the routed logic's reports
# ============================================================================

import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

from measure.runlog import MeasureError

CORNERS = ("slow", "fast")
COUNTS = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations", "antenna_nets")

SLACK = re.compile(r"^(\w+)\s+(setup|hold)_slack_ns\s+(\S+)$")
COUNT = re.compile(r"^(\w+)\s+(\S+)$")
MARKER = re.compile(r"^\s*violation type:")

# Slack beyond this is what OpenSTA gives when no path is timed
SLACK_BOUND_NS = 1.0e6


def read(folder, name):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise MeasureError(f"no {name} in {folder}")
    with open(path, errors="replace") as handle:
        return handle.read()


# ----------------------------------------------------------------------------
# Final checks: slack by corner, electrical and antenna counts
# ----------------------------------------------------------------------------

def final_checks(text):
    slack = {}
    counts = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        match = SLACK.match(line)
        if match:
            corner, check, word = match.groups()
            key = (corner, check)
            if corner not in CORNERS:
                raise MeasureError(f"final checks line {number}: unknown corner {corner}")
            if key in slack:
                raise MeasureError(f"final checks: {check} slack of {corner} given twice")
            try:
                value = float(word)
            except ValueError:
                raise MeasureError(f"final checks line {number}: slack {word!r} is not a number") from None
            if not math.isfinite(value) or abs(value) > SLACK_BOUND_NS:
                raise MeasureError(f"final checks line {number}: {check} slack {word} at {corner}, no path timed")
            slack[key] = value
            continue
        match = COUNT.match(line)
        if not match or match.group(1) not in COUNTS:
            raise MeasureError(f"final checks line {number} not understood: {line!r}")
        name, word = match.groups()
        if name in counts:
            raise MeasureError(f"final checks: {name} given twice")
        if not word.isdigit():
            raise MeasureError(f"final checks line {number}: {name} {word!r} is not a count")
        counts[name] = int(word)

    missing = [f"{check} slack at {corner}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slack]
    missing += [name for name in COUNTS if name not in counts]
    if missing:
        raise MeasureError("final checks lack " + ", ".join(missing))
    return slack, counts


# ----------------------------------------------------------------------------
# Router's DRC markers and KLayout's DRC database
# ----------------------------------------------------------------------------

def route_markers(text):
    """Markers left by the detailed router. An empty report means none."""
    lines = [line for line in text.splitlines() if line.strip()]
    if lines and not MARKER.match(lines[0]):
        raise MeasureError(f"route DRC report does not start with a marker: {lines[0]!r}")
    return sum(1 for line in lines if MARKER.match(line))


def klayout_items(text):
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise MeasureError(f"KLayout DRC database does not parse: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise MeasureError("KLayout DRC database has no items section")
    return len(items.findall("item"))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(folder):
    slack, counts = final_checks(read(folder, "6_final_checks.rpt"))
    markers = route_markers(read(folder, "5_route_drc.rpt"))
    items = klayout_items(read(folder, "6_drc.lyrdb"))
    return [
        ("setup_slack_ns", min(slack[(corner, "setup")] for corner in CORNERS)),
        ("hold_slack_ns", min(slack[(corner, "hold")] for corner in CORNERS)),
        ("violations", markers + items + sum(counts.values())),
    ]


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.flow REPORT_FOLDER", file=sys.stderr)
        return 2
    try:
        lines = figures(argv[1])
    except MeasureError as error:
        print(f"flow measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
