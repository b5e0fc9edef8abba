# ============================================================================
# decision.py    comparator decision time against overdrive
# ============================================================================

import math
import sys

from measure.runlog import MeasureError, need, read_columns, run_post, run_text, run_values

DATA = "decision.dat"
COLUMNS = ("time", "v(strobe)", "v(comp)", "step_mv")

# The trip point must be known to a tenth of the smallest overdrive
BRACKET_SHARE = 0.1
STEP_TOLERANCE_MV = 1e-6


# ----------------------------------------------------------------------------
# Waveforms written by the deck
# ----------------------------------------------------------------------------

def read_waves(text):
    """Columns of the deck's wrdata file, by name; time is its scale."""
    columns = read_columns(text, COLUMNS)
    if next(iter(columns)) != "time":
        raise MeasureError("waveform file does not start with time")
    return columns


def crossings(times, values, level, start, stop):
    """(time, +1 rising or -1 falling) of every crossing of level in (start, stop]."""
    found = []
    for index in range(1, len(times)):
        if times[index] <= start or times[index - 1] > stop:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) == (after < 0):
            continue
        time = times[index - 1] + before / (before - after) * (times[index] - times[index - 1])
        if start < time <= stop:
            found.append((time, 1 if after >= 0 else -1))
    return found


def value_at(times, values, time):
    for index in range(1, len(times)):
        if times[index] >= time:
            share = (time - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise MeasureError(f"no point at {time:.4g} s")


# ----------------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------------

def comparisons(waves, half, trip_mv):
    """Overdrive in uV, decision and decision time in ns of every strobe."""
    times = waves["time"]
    edges = crossings(times, waves["v(strobe)"], half, -math.inf, math.inf)
    rises = [time for time, sense in edges if sense > 0]
    falls = [time for time, sense in edges if sense < 0]
    if not rises or len(falls) != len(rises) or any(fall <= rise for rise, fall in zip(rises, falls)):
        raise MeasureError(f"strobe has {len(rises)} rising and {len(falls)} falling edges, not in pairs")

    found = []
    for rise, fall in zip(rises, falls):
        step = value_at(times, waves["step_mv"], rise)
        held = [value for time, value in zip(times, waves["step_mv"]) if rise <= time <= fall]
        held.append(value_at(times, waves["step_mv"], fall))
        if max(abs(value - step) for value in held) > STEP_TOLERANCE_MV:
            raise MeasureError(f"BUS moves during the strobe at {rise:.4g} s")
        high = value_at(times, waves["v(comp)"], fall) > half

        # The output settles at its last crossing; with none, the output
        # latch kept the last decision
        edges = crossings(times, waves["v(comp)"], half, rise, fall)
        time_ns = (edges[-1][0] - rise) * 1e9 if edges else None
        found.append(((step - trip_mv) * 1e3, high, time_ns))
    return found


def figures(values, waves):
    vdd, trip_mv, bracket_uv, search_mv = need(values, "vdd_v", "trip_mv", "bracket_uv", "search_mv")
    if vdd <= 0:
        raise MeasureError(f"supply of {vdd} V")
    if abs(trip_mv) + bracket_uv * 1e-3 >= search_mv:
        raise MeasureError(f"trip point {trip_mv} mV at the edge of the +/-{search_mv} mV search")

    # Comparison 0 only sets the output latch
    swept = comparisons(waves, vdd / 2, trip_mv)[1:]
    if not swept:
        raise MeasureError("no comparison after the first")

    times = {}
    wrong = undecided = 0
    for overdrive_uv, high, time_ns in swept:
        right = overdrive_uv != 0 and (overdrive_uv > 0) == high
        if time_ns is None:
            undecided += 1
        elif not right:
            wrong += 1
        key = (round(abs(overdrive_uv)), 1 if overdrive_uv > 0 else -1)
        if key in times:
            raise MeasureError(f"overdrive of {overdrive_uv:.4g} uV swept twice")
        times[key] = time_ns if right else None

    sizes = sorted({size for size, _ in times})
    unpaired = [size for size in sizes if (size, 1) not in times or (size, -1) not in times]
    if unpaired:
        raise MeasureError("overdrives not swept in both signs: " + ", ".join(f"{size} uV" for size in unpaired))
    if bracket_uv <= 0 or bracket_uv > BRACKET_SHARE * sizes[0]:
        raise MeasureError(f"trip point bracket of {bracket_uv} uV against {sizes[0]} uV of overdrive")

    # Worse sign at each overdrive, where both decided in time
    lines = [("wrong_decisions", wrong), ("undecided", undecided)]
    worst = {}
    for size in sizes:
        pair = (times[(size, 1)], times[(size, -1)])
        if None not in pair:
            worst[size] = max(pair)
            lines.append((f"decision_{size}uv_ns", worst[size]))

    # Regeneration between the two smallest overdrives, per decade
    if len(sizes) > 1 and sizes[0] in worst and sizes[1] in worst:
        decades = math.log10(sizes[1] / sizes[0])
        lines.append(("regeneration_ns_per_decade", (worst[sizes[0]] - worst[sizes[1]]) / decades))
    return lines


def read_data(folder=None):
    return read_waves(run_text(DATA, "waveform file", folder))


def main():
    return run_post("decision", lambda: figures(run_values(), read_data()))


if __name__ == "__main__":
    sys.exit(main())
