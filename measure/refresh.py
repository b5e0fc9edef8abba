# ============================================================================
# refresh.py    output step across a refresh, in LSB of the measured span
# ============================================================================

import sys

from measure.runlog import MeasureError, need, run_post, run_values

FULL_SCALE = 2047
CODE_TOLERANCE = 8


def figures(values):
    low, high, before, after, code = need(values, "level_0", "level_2047", "held_before",
                                           "held_after", "held_code")
    span = high - low
    if span <= 0:
        raise MeasureError(f"span {span:.4g} V is not positive")
    lsb = span / FULL_SCALE
    for name, level in (("before", before), ("after", after)):
        reached = (level - low) / lsb
        if abs(reached - code) > CODE_TOLERANCE:
            raise MeasureError(f"output {name} the refresh is at code {reached:.1f}, not {code:.0f}")
    return [("refresh_step_lsb", (after - before) / lsb)]


def main():
    return run_post("refresh", lambda: figures(run_values()))


if __name__ == "__main__":
    sys.exit(main())
