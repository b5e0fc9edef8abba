# ============================================================================
# step.py    settling, overshoot and slew of the full-scale steps
# ============================================================================

import os
import sys

from measure.runlog import MeasureError, need, run_post, run_values
from model import linearity

FINAL_FROM = 1.60e-6
FINAL_TO = 1.85e-6

# Slew rate between these fractions of the step
SLEW_FROM = 0.2
SLEW_TO = 0.8


def read_waveform(path):
    if not os.path.exists(path):
        raise MeasureError(f"no waveform at {path}")
    times, values = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                times.append(float(words[0]))
                values.append(float(words[1]))
            except (ValueError, IndexError):
                raise MeasureError(f"{path}:{number}: not a time and a value") from None
    if len(times) < 2:
        raise MeasureError(f"{path} holds no waveform")
    return times, values


def mean_between(times, values, start, stop):
    window = [value for time, value in zip(times, values) if start <= time <= stop]
    if not window:
        raise MeasureError(f"no samples between {start:.4g} s and {stop:.4g} s")
    return sum(window) / len(window)


def settle_time(times, values, start, final, band):
    """Time from start to the last sample outside final +/- band."""
    last_out = None
    for time, value in zip(times, values):
        if time < start or time > start + FINAL_TO:
            continue
        if abs(value - final) > band:
            last_out = time
    if last_out is None:
        return 0.0
    if last_out >= start + FINAL_FROM:
        raise MeasureError(f"the step from {start:.4g} s had not settled before its final window")
    return last_out - start


def crossing(times, values, start, level, rising):
    """First time after start that the waveform crosses level in the given sense."""
    previous = None
    for time, value in zip(times, values):
        if time < start:
            continue
        if time > start + FINAL_FROM:
            break
        if previous is not None:
            before_time, before = previous
            if (before < level <= value) if rising else (before > level >= value):
                return before_time + (level - before) / (value - before) * (time - before_time)
        previous = (time, value)
    raise MeasureError(f"the step from {start:.4g} s never crossed {level:.4g} V")


def overshoot(times, values, start, initial, final):
    """How far the waveform passes final, away from initial, before the final window."""
    window = [value for time, value in zip(times, values) if start <= time <= start + FINAL_FROM]
    if not window:
        raise MeasureError(f"no samples after the step at {start:.4g} s")
    if final > initial:
        return max(window) - final
    return final - min(window)


def slew_rate(times, values, start, initial, final):
    """Rate in V/s between SLEW_FROM and SLEW_TO of the step, positive both ways."""
    rising = final > initial
    early = crossing(times, values, start, initial + SLEW_FROM * (final - initial), rising)
    late = crossing(times, values, early, initial + SLEW_TO * (final - initial), rising)
    if late <= early:
        raise MeasureError(f"the step from {start:.4g} s has no slewing edge")
    return (SLEW_TO - SLEW_FROM) * abs(final - initial) / (late - early)


def step_figures(times, levels, start, initial, final, direction):
    over = overshoot(times, levels, start, initial, final)
    return [
        (f"overshoot_{direction}_v", over),
        (f"overshoot_{direction}_pct", 100 * over / abs(final - initial)),
        (f"slew_{direction}_v_per_us", slew_rate(times, levels, start, initial, final) * 1e-6),
    ]


def figures(values, times, levels):
    done, up, down = need(values, "t_done", "t_step_up", "t_step_down")
    if done >= up:
        raise MeasureError("DONE rose after the step up")
    if down <= up + FINAL_TO:
        raise MeasureError("the step down comes before the step up has settled")
    high = mean_between(times, levels, up + FINAL_FROM, up + FINAL_TO)
    low = mean_between(times, levels, down + FINAL_FROM, down + FINAL_TO)
    _, lsb = linearity.span_and_lsb({0: low, linearity.FULL_SCALE: high})
    return [
        ("lsb_uv", lsb * 1e6),
        ("settle_ns", settle_time(times, levels, up, high, lsb) * 1e9),
        ("settle_ns", settle_time(times, levels, down, low, lsb) * 1e9),
        *step_figures(times, levels, up, low, high, "up"),
        *step_figures(times, levels, down, high, low, "down"),
    ]


def measured():
    folder = os.environ.get("SIGNOFF_DIR", "")
    values = run_values(folder)
    times, levels = read_waveform(os.path.join(folder, "step_out.txt"))
    return figures(values, times, levels)


def main():
    return run_post("step", measured)


if __name__ == "__main__":
    sys.exit(main())
