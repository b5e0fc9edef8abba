# ============================================================================
# refresh.py    refresh excursion, its duration and the refresh interval
# ============================================================================

import os
import sys

from measure.runlog import MeasureError, need, run_post, run_values
from measure.step import read_waveform
from model import linearity

CODE_TOLERANCE = 8

# OUT must be back at its held level before the held_after window opens
SETTLE_BEFORE = 2.0e-6

# Interval at half the time the held level takes to drift 1 LSB
MARGIN = 2.0


def window_after(times, values, start):
    """Samples (time, value) from start for SETTLE_BEFORE."""
    window = [(time, value) for time, value in zip(times, values) if start <= time <= start + SETTLE_BEFORE]
    if not window:
        raise MeasureError(f"no samples after the refresh at {start:.4g} s")
    return window


def excursion(times, values, start, held):
    """Lowest sample from start for SETTLE_BEFORE, and how far it lies below held."""
    low = min(value for _, value in window_after(times, values, start))
    return low, held - low


def overshoot(times, values, start, final):
    """How far OUT passes its final level on the way back."""
    return max(value for _, value in window_after(times, values, start)) - final


def duration(times, values, start, final, band):
    """Time from start to the last sample outside final +/- band before the held window."""
    if times[-1] < start + SETTLE_BEFORE:
        raise MeasureError(f"the waveform ends at {times[-1]:.4g} s, before the refresh had settled")
    window = window_after(times, values, start)
    outside = [time for time, value in window if abs(value - final) > band]
    if not outside:
        return 0.0
    if outside[-1] == window[-1][0]:
        raise MeasureError(f"OUT was not back within 1 LSB {SETTLE_BEFORE * 1e6:.1f} us after the refresh")
    return outside[-1] - start


def figures(values, times, levels):
    low_level, high_level, before, after, end, code, hold, start = need(
        values, "level_0", "level_2047", "held_before", "held_after", "held_end",
        "held_code", "held_time", "t_refresh")
    endpoints = {0: low_level, linearity.FULL_SCALE: high_level}
    _, lsb = linearity.span_and_lsb(endpoints)
    for name, level in (("before", before), ("after", after)):
        linearity.check_at_code(level, endpoints, code, CODE_TOLERANCE, f"output {name} the refresh")
    if hold <= 0:
        raise MeasureError(f"hold time {hold:.4g} s is not positive")

    low, fall = excursion(times, levels, start, before)
    settle = duration(times, levels, start, after, lsb)

    # Drift of the held level after the refresh
    drift = (end - after) / lsb
    if drift == 0:
        raise MeasureError("the held level did not move, so no interval follows from it")
    rate = drift / hold
    interval = 1.0 / abs(rate) / MARGIN

    return [
        ("lsb_uv", lsb * 1e6),
        ("held_before_v", before),
        ("held_after_v", after),
        ("refresh_step_lsb", (after - before) / lsb),
        ("low_v", low),
        ("low_code", linearity.code_of(low, endpoints)),
        ("excursion_v", fall),
        ("excursion_lsb", fall / lsb),
        ("duration_ns", settle * 1e9),
        ("overshoot_v", overshoot(times, levels, start, after)),
        ("hold_us", hold * 1e6),
        ("droop_lsb", drift),
        ("droop_lsb_per_ms", rate * 1e-3),
        ("interval_us", interval * 1e6),
    ]


def measured():
    folder = os.environ.get("SIGNOFF_DIR", "")
    values = run_values(folder)
    times, levels = read_waveform(os.path.join(folder, "refresh_out.txt"))
    return figures(values, times, levels)


def main():
    return run_post("refresh", measured)


if __name__ == "__main__":
    sys.exit(main())
