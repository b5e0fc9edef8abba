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
    missed = 0
    for name, high in DECISIONS:
        (level,) = need(values, name)
        if (level > vdd / 2) != high:
            missed += 1
    lines = [("missed_decisions", missed)]

    # The two held values are compared only after opposite decisions
    above = side(values, "above")
    below = side(values, "below")
    spread = above["step_mv"] - below["step_mv"]
    if abs(spread - 2 * TEST_STEP_MV) > STEP_TOLERANCE_MV:
        raise MeasureError(
            f"steps of {above['step_mv']:.4g} mV and {below['step_mv']:.4g} mV "
            f"are not {2 * TEST_STEP_MV} mV apart")
    if above["decision"] > vdd / 2 > below["decision"]:
        memory_mv = (above["held"] - below["held"]) * 1e3
        lines += [("memory_signed_mv", memory_mv), ("memory_mv", abs(memory_mv))]
    return lines


def side(values, name):
    decision, start, end, held = need(
        values, f"{name}_decision_v", f"{name}_bus_start", f"{name}_bus_end", f"{name}_held")
    return {"decision": decision, "step_mv": (end - start) * 1e3, "held": held}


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
