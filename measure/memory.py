# ============================================================================
# memory.py    comparator memory from decisions either side of the trip point
# ============================================================================

import sys

from measure.runlog import MeasureError, need, run_post, run_values

TEST_STEP_MV = 0.1
STEP_TOLERANCE_MV = 0.05
BRACKET_LIMIT_MV = 0.05

# Decisions 0.1 mV above and below the trip point, at the channel's step
# control and at the default one
DECISIONS = (
    ("above_decision_channel_v", True),
    ("below_decision_channel_v", False),
    ("above_decision_v", True),
    ("below_decision_v", False),
)


def figures(values):
    vdd, bracket = need(values, "vdd_v", "bracket_mv")
    if vdd <= 0:
        raise MeasureError(f"supply of {vdd} V")
    if not 0 < bracket <= BRACKET_LIMIT_MV:
        raise MeasureError(f"trip point bracket of {bracket} mV")

    # OUT is high when BUS ends above the held value
    followed = {}
    for name, high in DECISIONS:
        (level,) = need(values, name)
        followed[name] = (level > vdd / 2) == high
    lines = [("missed_decisions", list(followed.values()).count(False))]

    # The two held values are compared only after opposite decisions
    above_step, above_held = side(values, "above")
    below_step, below_held = side(values, "below")
    if abs(above_step - below_step - 2 * TEST_STEP_MV) > STEP_TOLERANCE_MV:
        raise MeasureError(
            f"steps of {above_step:.4g} mV and {below_step:.4g} mV "
            f"are not {2 * TEST_STEP_MV} mV apart")
    if followed["above_decision_v"] and followed["below_decision_v"]:
        memory_mv = (above_held - below_held) * 1e3
        lines += [("memory_signed_mv", memory_mv), ("memory_mv", abs(memory_mv))]
    return lines


def side(values, name):
    """Step at BUS in mV and held value in V of one final run."""
    start, end, held = need(values, f"{name}_bus_start", f"{name}_bus_end", f"{name}_held")
    return (end - start) * 1e3, held


def main():
    def compute():
        lines = figures(run_values())
        if "memory_mv" not in dict(lines):
            print("memory: the decisions either side of the trip point were not opposite, "
                  "so no memory figure", file=sys.stderr)
        return lines

    return run_post("memory", compute)


if __name__ == "__main__":
    sys.exit(main())
