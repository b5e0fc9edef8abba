# ============================================================================
# refresh.py    output step across a refresh, in LSB of the measured span
# ============================================================================

import sys

from measure import dac
from measure.runlog import need, run_post, run_values

CODE_TOLERANCE = 8


def figures(values):
    low, high, before, after, code = need(values, "level_0", "level_2047", "held_before",
                                           "held_after", "held_code")
    levels = {0: low, dac.FULL_SCALE: high}
    _, lsb = dac.span_and_lsb(levels)
    for name, level in (("before", before), ("after", after)):
        dac.check_at_code(level, levels, code, CODE_TOLERANCE, f"output {name} the refresh")
    return [("refresh_step_lsb", (after - before) / lsb)]


def main():
    return run_post("refresh", lambda: figures(run_values()))


if __name__ == "__main__":
    sys.exit(main())
