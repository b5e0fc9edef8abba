# ============================================================================
# linearity.py    span, carry DNL and endpoint INL from levels
# ============================================================================

FULL_SCALE = 2047
CARRIES = [32 << bit for bit in range(6)]


# A ValueError, so that a post script reports it as a failed measurement
# rather than a crash
class ModelError(ValueError):
    pass


def span_and_lsb(levels):
    if 0 not in levels or FULL_SCALE not in levels:
        raise ModelError("the endpoints 0 and 2047 were not measured")
    span = levels[FULL_SCALE] - levels[0]
    if span <= 0:
        raise ModelError(f"span {span:.6g} V is not positive")
    return span, span / FULL_SCALE


def code_of(level, levels):
    """The code that a level stands for, on the line through the endpoints."""
    _, lsb = span_and_lsb(levels)
    return (level - levels[0]) / lsb


def check_at_code(level, levels, code, tolerance, what):
    """The code of a level, which must lie within tolerance of the one written."""
    reached = code_of(level, levels)
    if abs(reached - code) > tolerance:
        raise ModelError(f"{what} is at code {reached:.1f}, not {code:.0f}")
    return reached


def carry_dnl(levels):
    """DNL in LSB at each upper-bit carry, from the codes on either side."""
    _, lsb = span_and_lsb(levels)
    result = {}
    for carry in CARRIES:
        if carry - 1 not in levels or carry not in levels:
            raise ModelError(f"codes {carry - 1} and {carry} were not both measured")
        result[carry] = (levels[carry] - levels[carry - 1]) / lsb - 1.0
    return result


def endpoint_inl(levels):
    """INL in LSB at every measured code, against the line through 0 and 2047."""
    _, lsb = span_and_lsb(levels)
    return {code: (level - levels[0]) / lsb - code for code, level in sorted(levels.items())}


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise ModelError("nothing to pick a worst from")
    return max(values, key=abs)
