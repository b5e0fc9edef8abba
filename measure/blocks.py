# ============================================================================
# blocks.py    model parameters from the block benches
# ============================================================================

import math

from measure.runlog import MeasureError, need

FREQUENCY = 100e3
UPPER_BITS = range(5, 11)
LOWER_BITS = range(5)
TRIM_CODES = range(1, 16)
HALF_PLATE_CODE = 8
PLATE_SWING = 0.4


# ----------------------------------------------------------------------------
# Array bench
# ----------------------------------------------------------------------------

def response(values, state, name):
    """Change of X and Y per volt on the switched plates, against the state's base."""
    x, y, x0, y0 = need(values, f"{state}_x_{name}", f"{state}_y_{name}",
                        f"{state}_x_base", f"{state}_y_base")
    return x - x0, y - y0


def inverse_capacitance(values):
    """The 2 x 2 inverse capacitance matrix of X and Y from the two charge probes.

    A current I at angular frequency w into a node gives v = I M / (j w), so
    each entry of M is -w times the imaginary part of the response to 1 A.
    """
    omega = 2 * math.pi * FREQUENCY
    xx, yx, xy, yy = need(values, "probe_x_x_imag", "probe_x_y_imag", "probe_y_x_imag", "probe_y_y_imag")
    matrix = [[-omega * xx, -omega * xy], [-omega * yx, -omega * yy]]
    if min(matrix[0][0], matrix[1][1]) <= 0:
        raise MeasureError("a charge probe gave no capacitance")
    if abs(matrix[0][1] - matrix[1][0]) > 0.01 * abs(matrix[0][1]):
        raise MeasureError("the charge probes disagree on the coupling of X and Y")
    return matrix


def invert(matrix):
    (a, b), (c, d) = matrix
    determinant = a * d - b * c
    if determinant <= 0:
        raise MeasureError("the capacitance matrix of X and Y is not positive")
    return [[d / determinant, -b / determinant], [-c / determinant, a / determinant]]


def plate_couplings(capacitance, x, y):
    """Capacitance from one switched plate into X and into Y, C (x, y)."""
    return (capacitance[0][0] * x + capacitance[0][1] * y,
            capacitance[1][0] * x + capacitance[1][1] * y)


def array_parameters(values):
    """Bit, bridge, parasitic, trim and half-step capacitances of the channel's array.

    Every plate also couples a little into the other top plate (bit 4 about
    0.2 fF into X). The model joins each plate to one top plate, so that
    coupling is folded into the plate's own value by the ratio that gives
    the same change of X at trim code 0.
    """
    capacitance = invert(inverse_capacitance(values))
    total_x, bridge, total_y = capacitance[0][0], -capacitance[0][1], capacitance[1][1]
    if bridge <= 0:
        raise MeasureError("X and Y show no bridge")
    ratio_y = total_y / bridge

    couplings = {}
    for bit in list(UPPER_BITS) + list(LOWER_BITS):
        couplings[bit] = plate_couplings(capacitance, *response(values, "normal", f"b{bit}"))
    couplings["term"] = plate_couplings(capacitance, *response(values, "normal", "term"))
    for name, (into_x, into_y) in couplings.items():
        if max(into_x, into_y) <= 0:
            plate = "termination" if name == "term" else f"b{name}"
            raise MeasureError(f"plate {plate} couples into neither top plate")

    upper = tuple(couplings[bit][0] + couplings[bit][1] / ratio_y for bit in UPPER_BITS)
    lower = tuple(couplings[bit][1] + couplings[bit][0] * ratio_y for bit in LOWER_BITS)
    termination = couplings["term"][1] + couplings["term"][0] * ratio_y
    parasitic_x = total_x - bridge - sum(upper)
    parasitic_y = total_y - bridge - sum(lower) - termination

    # Y's total at each trim code, from the change of X and Y that bit 10 gives
    b10_x, b10_y = couplings[10]

    def probed_total_y(x, y):
        ratio = x / y
        return (ratio * (bridge * b10_x + total_x * b10_y) - bridge * b10_y) / b10_x

    trim = [0.0]
    code_totals_y = {}
    for code in TRIM_CODES:
        x, y, x0, y0 = need(values, f"trim_x_b10_{code}", f"trim_y_b10_{code}",
                            f"trim_x_base_{code}", f"trim_y_base_{code}")
        code_totals_y[code] = probed_total_y(x - x0, y - y0)
        trim.append(code_totals_y[code] - total_y)

    # half-step plate, on top of trim code 8
    half_plate = probed_total_y(*response(values, "half", "b10")) - code_totals_y[HALF_PLATE_CODE]

    # calibration: bits 6 to 10 float, which changes only X's own capacitance
    b4_x, b4_y = couplings[4]
    x, y = response(values, "calibration", "b4")
    total_x_calibration = ((y / x) * (total_y * b4_x + bridge * b4_y) - bridge * b4_x) / b4_y
    parasitic_x_calibration = total_x_calibration - bridge - upper[0]

    # The plates that move in a comparison also couple into the floating
    # bits; what the measured step holds beyond the capacitances is that
    # coupling, as a charge on X in polarity P.
    step_x = response(values, "calibration", "b5")[0] - response(values, "calibration", "state_a")[0]
    lower_units = sum(lower) + termination
    determinant = total_x_calibration * total_y - bridge * bridge
    ideal_x = (upper[0] * total_y - bridge * lower_units) / determinant
    coupling = (step_x - ideal_x) * PLATE_SWING * determinant / total_y

    for name, value in (("parasitic_x", parasitic_x), ("parasitic_y", parasitic_y),
                        ("parasitic_x_calibration", parasitic_x_calibration), ("half_plate", half_plate)):
        if value <= 0:
            raise MeasureError(f"{name} is not positive: {value:.4g} F")

    return dict(upper=upper, lower=lower, termination=termination, bridge=bridge,
                parasitic_x=parasitic_x, parasitic_y=parasitic_y, trim=tuple(trim),
                parasitic_x_calibration=parasitic_x_calibration, coupling_calibration=coupling,
                half_plate=half_plate)


def leakage_parameters(values):
    x_low, x_high, y, low_level, high_level = need(
        values, "leakage_x_low", "leakage_x_high", "leakage_y", "leakage_x_low_level", "leakage_x_high_level")
    if high_level <= low_level:
        raise MeasureError("the leakage levels of X are not in order")
    return dict(x_low=x_low, x_high=x_high, x_low_level=low_level, x_high_level=high_level, y=y)


# ----------------------------------------------------------------------------
# Comparator benches
# ----------------------------------------------------------------------------

def comparator_parameters(offset_values, noise_values):
    """Offset and noise referred to X; the decision is high for X + offset above the held level.

    The trip point is the BUS step at which the decision turns high, so the
    offset at X is minus half of it (buffer gain of 2).
    """
    low, high, bracket, trip = need(offset_values, "low_decision", "high_decision", "bracket_mv", "trip_mv")
    if (low, high) != (0, 1):
        raise MeasureError("the bisection's ends did not decide as their sides")
    if bracket > 0.05:
        raise MeasureError(f"the trip point is bracketed only to {bracket:.3g} mV")
    (noise_uv,) = need(noise_values, "comparator_uv")
    if noise_uv <= 0:
        raise MeasureError("the comparator noise is not positive")
    return dict(offset=-trip * 1e-3 / 2, noise=noise_uv * 1e-6)
