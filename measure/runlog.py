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


def run_values(folder=None):
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    path = os.path.join(folder, "run.log")
    if not os.path.exists(path):
        raise MeasureError(f"no run log at {path}")
    with open(path) as handle:
        return read_values(handle.read())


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
