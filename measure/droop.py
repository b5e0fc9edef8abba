# ============================================================================
# droop.py    hold droop in LSB of the measured span
# ============================================================================

import sys

from measure.runlog import MeasureError, need, run_post, run_values

FULL_SCALE = 2047
CODE_TOLERANCE = 8


def figures(values):
    low, high, start, end, code = need(values, "level_0", "level_2047", "held_start", "held_end", "held_code")
    span = high - low
    if span <= 0:
        raise MeasureError(f"span {span:.4g} V is not positive")
    lsb = span / FULL_SCALE

    # The held code must be on the plates, not a reset level
    reached = (start - low) / lsb
    if abs(reached - code) > CODE_TOLERANCE:
        raise MeasureError(f"held output is at code {reached:.1f}, not {code:.0f}")
    return [
        ("held_code_lsb", reached),
        ("droop_signed_lsb", (end - start) / lsb),
        ("droop_lsb", abs(end - start) / lsb),
    ]


def main():
    return run_post("droop", lambda: figures(run_values()))


if __name__ == "__main__":
    sys.exit(main())
