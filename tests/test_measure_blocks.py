# ============================================================================
# test_measure_blocks.py    model parameters from block-bench figures
# ============================================================================

import math

import pytest

from measure import blocks
from measure.runlog import MeasureError

FEMTO = 1e-15
OMEGA = 2 * math.pi * blocks.FREQUENCY

# A made-up array with unequal units and small couplings across the bridge
UPPER = {5: (100, 0.5), 6: (201, 0.0), 7: (399, 0.0), 8: (802, 0.0), 9: (1598, 0.0), 10: (3210, 0.0)}
LOWER = {0: (0.2, 99), 1: (0.1, 202), 2: (0.0, 398), 3: (0.3, 805), 4: (0.2, 1590)}
TERM = (0.0, 101)
BRIDGE = 125
PARASITIC_X = 120
PARASITIC_Y = 40
TRIM = [0] + [62 * code + (5 if code % 2 else 0) for code in range(1, 16)]
HALF = 33
FLOATING_LOAD = 350
COUPLING_CHARGE = 0.02 * FEMTO


def totals(trim=0, floating=False, half=0):
    plates = list(UPPER.values()) + list(LOWER.values()) + [TERM]
    total_x = BRIDGE + PARASITIC_X + sum(x for x, _ in plates)
    total_y = BRIDGE + PARASITIC_Y + sum(y for _, y in plates) + TRIM[trim] + half
    if floating:
        total_x = BRIDGE + PARASITIC_X + UPPER[5][0] + FLOATING_LOAD + sum(x for x, _ in LOWER.values())
    return total_x * FEMTO, total_y * FEMTO


def solve(total_x, total_y, into_x, into_y):
    bridge = BRIDGE * FEMTO
    determinant = total_x * total_y - bridge * bridge
    return ((total_y * into_x + bridge * into_y) / determinant,
            (bridge * into_x + total_x * into_y) / determinant)


def record(values, state, name, plate, trim=0, floating=False, base=(0.001, 0.003)):
    x, y = solve(*totals(trim, floating), plate[0] * FEMTO, plate[1] * FEMTO)
    values[f"{state}_x_{name}"] = x + base[0]
    values[f"{state}_y_{name}"] = y + base[1]


def figures(half=HALF):
    values = {}
    base = (0.001, 0.003)
    values["normal_x_base"], values["normal_y_base"] = base
    for bit, plate in list(UPPER.items()) + list(LOWER.items()):
        record(values, "normal", f"b{bit}", plate)
    record(values, "normal", "term", TERM)

    for code in range(1, 16):
        trim_base = (0.0005 * code, 0.002 + 0.0001 * code)
        values[f"trim_x_base_{code}"], values[f"trim_y_base_{code}"] = trim_base
        x, y = solve(*totals(code), UPPER[10][0] * FEMTO, UPPER[10][1] * FEMTO)
        values[f"trim_x_b10_{code}"] = x + trim_base[0]
        values[f"trim_y_b10_{code}"] = y + trim_base[1]

    half_base = (0.0041, 0.0029)
    values["half_x_base"], values["half_y_base"] = half_base
    x, y = solve(*totals(8, half=half), UPPER[10][0] * FEMTO, UPPER[10][1] * FEMTO)
    values["half_x_b10"], values["half_y_b10"] = x + half_base[0], y + half_base[1]

    values["calibration_x_base"], values["calibration_y_base"] = 0.02, 0.005
    for bit in (4, 5):
        plate = LOWER.get(bit) or UPPER[bit]
        record(values, "calibration", f"b{bit}", plate, floating=True, base=(0.02, 0.005))
    state_a = [sum(plate[side] for plate in list(LOWER.values()) + [TERM]) for side in (0, 1)]
    total_x, total_y = totals(floating=True)
    x, y = solve(total_x, total_y, state_a[0] * FEMTO, state_a[1] * FEMTO)
    # coupling adds charge to X in polarity P (state A to B), so state A reads lower
    x -= COUPLING_CHARGE / blocks.PLATE_SWING * total_y / (total_x * total_y - (BRIDGE * FEMTO) ** 2)
    values["calibration_x_state_a"], values["calibration_y_state_a"] = x + 0.02, y + 0.005

    total_x, total_y = totals()
    bridge = BRIDGE * FEMTO
    determinant = total_x * total_y - bridge * bridge
    inverse = [[total_y / determinant, bridge / determinant], [bridge / determinant, total_x / determinant]]
    values["probe_x_x_imag"] = -inverse[0][0] / OMEGA
    values["probe_x_y_imag"] = -inverse[1][0] / OMEGA
    values["probe_y_x_imag"] = -inverse[0][1] / OMEGA
    values["probe_y_y_imag"] = -inverse[1][1] / OMEGA

    values.update(leakage_x_low=-1.5e-15, leakage_x_high=-2.5e-15, leakage_y=3e-15,
                  leakage_x_low_level=0.2, leakage_x_high_level=0.6)
    return values


def effective_upper(bit):
    total_y = totals()[1]
    into_x, into_y = UPPER[bit]
    return (into_x + into_y * BRIDGE * FEMTO / total_y) * FEMTO


def effective_lower(plate):
    total_y = totals()[1]
    into_x, into_y = plate
    return (into_y + into_x * total_y / (BRIDGE * FEMTO)) * FEMTO


def test_array_recovers_every_capacitance():
    result = blocks.array_parameters(figures())
    assert result["bridge"] == pytest.approx(BRIDGE * FEMTO, rel=1e-9)
    for index, bit in enumerate(range(5, 11)):
        assert result["upper"][index] == pytest.approx(effective_upper(bit), rel=1e-9)
    for bit in range(5):
        assert result["lower"][bit] == pytest.approx(effective_lower(LOWER[bit]), rel=1e-9)
    assert result["termination"] == pytest.approx(effective_lower(TERM), rel=1e-9)
    assert result["trim"][0] == 0
    for code in range(1, 16):
        assert result["trim"][code] == pytest.approx(TRIM[code] * FEMTO, rel=1e-6)


def test_half_plate_is_what_it_adds_to_code_8():
    result = blocks.array_parameters(figures())
    assert result["half_plate"] == pytest.approx(HALF * FEMTO, rel=1e-6)
    assert blocks.array_parameters(figures(half=2 * HALF))["half_plate"] == pytest.approx(2 * HALF * FEMTO, rel=1e-6)


def test_array_parasitics_and_calibration():
    result = blocks.array_parameters(figures())
    total_x, total_y = totals()
    assert result["bridge"] + result["parasitic_x"] + sum(result["upper"]) == pytest.approx(total_x, rel=1e-9)
    assert (result["bridge"] + result["parasitic_y"] + sum(result["lower"]) + result["termination"]
            == pytest.approx(total_y, rel=1e-9))
    floating_x = totals(floating=True)[0]
    assert (result["parasitic_x_calibration"] + result["bridge"] + result["upper"][0]
            == pytest.approx(floating_x, rel=1e-6))
    assert result["coupling_calibration"] == pytest.approx(COUPLING_CHARGE, rel=0.02)


def test_unit_bits_keep_their_order():
    result = blocks.array_parameters(figures())
    assert result["upper"][5] > 1.9 * result["upper"][4]
    assert result["lower"][3] > 1.9 * result["lower"][2]


def test_probe_of_wrong_sign_fails():
    values = figures()
    values["probe_x_x_imag"] = -values["probe_x_x_imag"]
    with pytest.raises(MeasureError):
        blocks.array_parameters(values)


def test_missing_trim_code_fails():
    values = figures()
    del values["trim_y_b10_9"]
    with pytest.raises(MeasureError, match="trim_y_b10_9"):
        blocks.array_parameters(values)


def test_missing_half_plate_value_fails():
    values = figures()
    del values["half_y_b10"]
    with pytest.raises(MeasureError, match="half_y_b10"):
        blocks.array_parameters(values)


@pytest.mark.parametrize("half", [0, -HALF])
def test_half_plate_that_adds_nothing_fails(half):
    with pytest.raises(MeasureError, match="half_plate"):
        blocks.array_parameters(figures(half=half))


def test_dead_plate_fails():
    values = figures()
    values["normal_x_b3"] = values["normal_x_base"]
    values["normal_y_b3"] = values["normal_y_base"]
    with pytest.raises(MeasureError, match="b3"):
        blocks.array_parameters(values)


def test_leakage_levels_in_order():
    result = blocks.leakage_parameters(figures())
    assert result["x_low"] == -1.5e-15 and result["x_high"] == -2.5e-15
    values = figures()
    values["leakage_x_low_level"], values["leakage_x_high_level"] = 0.6, 0.2
    with pytest.raises(MeasureError):
        blocks.leakage_parameters(values)


# ----------------------------------------------------------------------------
# Comparator
# ----------------------------------------------------------------------------

def offset_figures(trip_mv):
    return {"low_decision": 0, "high_decision": 1, "bracket_mv": 0.03125, "trip_mv": trip_mv}


def test_offset_is_half_the_trip_point_with_opposite_sign():
    result = blocks.comparator_parameters(offset_figures(1.2), {"comparator_uv": 30})
    assert result["offset"] == pytest.approx(-0.6e-3)
    assert result["noise"] == pytest.approx(30e-6)
    result = blocks.comparator_parameters(offset_figures(-0.4), {"comparator_uv": 30})
    assert result["offset"] == pytest.approx(0.2e-3)


def test_bisection_ends_must_decide_as_their_sides():
    figures_swapped = dict(offset_figures(0.1), low_decision=1, high_decision=0)
    with pytest.raises(MeasureError):
        blocks.comparator_parameters(figures_swapped, {"comparator_uv": 30})


def test_wide_bracket_fails():
    with pytest.raises(MeasureError):
        blocks.comparator_parameters(dict(offset_figures(0.1), bracket_mv=0.0625), {"comparator_uv": 30})


def test_missing_noise_fails():
    with pytest.raises(MeasureError):
        blocks.comparator_parameters(offset_figures(0.1), {"output_uv": 120})
