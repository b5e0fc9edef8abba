# ============================================================================
# dac.py    span, carry DNL and endpoint INL from measured levels
# ============================================================================

from measure.runlog import MeasureError

FULL_SCALE = 2047
CARRIES = [32 << bit for bit in range(6)]


def span_and_lsb(levels):
    if 0 not in levels or FULL_SCALE not in levels:
        raise MeasureError("the endpoints 0 and 2047 were not measured")
    span = levels[FULL_SCALE] - levels[0]
    if span <= 0:
        raise MeasureError(f"span {span:.6g} V is not positive")
    return span, span / FULL_SCALE


def code_of(level, levels):
    """The code that a level stands for, on the line through the endpoints."""
    _, lsb = span_and_lsb(levels)
    return (level - levels[0]) / lsb


def check_at_code(level, levels, code, tolerance, what):
    """The code of a level, which must lie within tolerance of the one written."""
    reached = code_of(level, levels)
    if abs(reached - code) > tolerance:
        raise MeasureError(f"{what} is at code {reached:.1f}, not {code:.0f}")
    return reached


def carry_dnl(levels):
    """DNL in LSB at each upper-bit carry, from the codes on either side."""
    _, lsb = span_and_lsb(levels)
    result = {}
    for carry in CARRIES:
        if carry - 1 not in levels or carry not in levels:
            raise MeasureError(f"codes {carry - 1} and {carry} were not both measured")
        result[carry] = (levels[carry] - levels[carry - 1]) / lsb - 1.0
    return result


def endpoint_inl(levels):
    """INL in LSB at every measured code, against the line through 0 and 2047."""
    _, lsb = span_and_lsb(levels)
    return {code: (level - levels[0]) / lsb - code for code, level in sorted(levels.items())}


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise MeasureError("nothing to pick a worst from")
    return max(values, key=abs)
