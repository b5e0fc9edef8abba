# ============================================================================
# memory.py    comparator memory from decisions either side of the trip point
# ============================================================================

import sys

from measure.runlog import MeasureError, need, run_post, run_values

TEST_STEP_MV = 0.1
STEP_TOLERANCE_MV = 0.05
BRACKET_LIMIT_MV = 0.05


def figures(values):
    vdd, bracket = need(values, "vdd_v", "bracket_mv")
    above = side(values, "above")
    below = side(values, "below")

    if vdd <= 0:
        raise MeasureError(f"supply of {vdd} V")
    if not 0 < bracket <= BRACKET_LIMIT_MV:
        raise MeasureError(f"trip point bracket of {bracket} mV")

    # OUT is high when BUS ends above the held value, at both step controls
    channel = need(values, "above_decision_channel_v", "below_decision_channel_v")
    for control, (high, low) in (("channel", channel), ("default", (above["decision"], below["decision"]))):
        if high < vdd / 2 or low > vdd / 2:
            raise MeasureError(
                f"decisions {high:.3g} V above and {low:.3g} V below the trip point "
                f"at the {control} step control do not follow the input")

    # The two steps must straddle the trip point by the test step each way
    spread = above["step_mv"] - below["step_mv"]
    if abs(spread - 2 * TEST_STEP_MV) > STEP_TOLERANCE_MV:
        raise MeasureError(
            f"steps of {above['step_mv']:.4g} mV and {below['step_mv']:.4g} mV "
            f"are not {2 * TEST_STEP_MV} mV apart")

    memory_mv = (above["held"] - below["held"]) * 1e3
    return [
        ("memory_signed_mv", memory_mv),
        ("memory_mv", abs(memory_mv)),
    ]


def side(values, name):
    decision, start, end, held = need(
        values, f"{name}_decision_v", f"{name}_bus_start", f"{name}_bus_end", f"{name}_held")
    return {"decision": decision, "step_mv": (end - start) * 1e3, "held": held}


def main():
    return run_post("memory", lambda: figures(run_values()))


if __name__ == "__main__":
    sys.exit(main())
