# ============================================================================
# droop.py    hold droop in LSB of the measured span
# ============================================================================

import sys

from measure.runlog import need, run_post, run_values
from model import linearity

CODE_TOLERANCE = 8


def figures(values):
    low, high, start, end, code = need(values, "level_0", "level_2047", "held_start", "held_end", "held_code")
    levels = {0: low, linearity.FULL_SCALE: high}
    _, lsb = linearity.span_and_lsb(levels)

    # The held code must be on the plates, not a reset level
    reached = linearity.check_at_code(start, levels, code, CODE_TOLERANCE, "held output")
    return [
        ("held_code_lsb", reached),
        ("droop_signed_lsb", (end - start) / lsb),
        ("droop_lsb", abs(end - start) / lsb),
    ]


def main():
    return run_post("droop", lambda: figures(run_values()))


if __name__ == "__main__":
    sys.exit(main())
