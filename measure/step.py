# ============================================================================
# step.py    settling time of the full-scale steps
# ============================================================================

import os
import sys

from measure import dac
from measure.runlog import MeasureError, need, run_post, run_values

FINAL_FROM = 1.60e-6
FINAL_TO = 1.85e-6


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


def figures(values, times, levels):
    done, up, down = need(values, "t_done", "t_step_up", "t_step_down")
    if done >= up:
        raise MeasureError("DONE rose after the step up")
    high = mean_between(times, levels, up + FINAL_FROM, up + FINAL_TO)
    low = mean_between(times, levels, down + FINAL_FROM, down + FINAL_TO)
    _, lsb = dac.span_and_lsb({0: low, dac.FULL_SCALE: high})
    return [
        ("lsb_uv", lsb * 1e6),
        ("settle_ns", settle_time(times, levels, up, high, lsb) * 1e9),
        ("settle_ns", settle_time(times, levels, down, low, lsb) * 1e9),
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
