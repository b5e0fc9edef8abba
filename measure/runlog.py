# ============================================================================
# runlog.py    figures that an ngspice run printed
# ============================================================================

import math
import os
import re
import sys

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(?:\s.*)?$")


class MeasureError(RuntimeError):
    pass


def read_values(text):
    """Every 'name = number' line of an ngspice log; a name twice or a bad number fails."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, word = match.group(1).lower(), match.group(2)
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite: {word!r}")
        if name in values:
            raise MeasureError(f"{name} printed twice")
        values[name] = value
    return values


def read_columns(text, needed=()):
    """Columns of an ngspice wrdata file with one scale and the vectors' names, by name."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError("empty waveform file")
    header = lines[0]
    missing = [name for name in needed if name not in header]
    if missing:
        raise MeasureError("waveform file lacks " + ", ".join(missing))
    columns = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise MeasureError(f"waveform line {number} has {len(fields)} fields, not {len(header)}")
        for name, word in zip(header, fields):
            try:
                value = float(word)
            except ValueError:
                raise MeasureError(f"waveform line {number}: {word!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"waveform line {number}: {word!r} is not finite")
            columns[name].append(value)
    scale = columns[header[0]]
    if len(scale) < 2:
        raise MeasureError("waveform file holds fewer than two points")
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise MeasureError(f"waveform {header[0]} does not increase")
    return columns


def run_text(name, what, folder=None):
    """Text of one file of the run's folder, SIGNOFF_DIR unless folder is given."""
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        raise MeasureError(f"no {what} at {path}")
    with open(path) as handle:
        return handle.read()


def run_values(folder=None):
    return read_values(run_text("run.log", "run log", folder))


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError("not measured: " + ", ".join(missing))
    return [values[name] for name in names]


def run_post(bench, compute):
    """Print the figures that compute returns, or fail with the reason."""
    try:
        lines = compute()
    except (MeasureError, ValueError) as error:
        print(f"{bench} measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0
