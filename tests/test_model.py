# ============================================================================
# test_model.py    array model, trim search and figures on known arrays
# ============================================================================

import math
import random
import statistics
from dataclasses import replace

import pytest

from model import padtrim_model as model
from model.padtrim_model import Array, Comparator, Leakage, ModelError

# A power of two (114 fF), so that every sum of the ideal array is exact and
# its calibration step is exactly zero at trim code 8
CU    = 2.0 ** -43
SWING = 0.6 - 0.2
BOLTZMANN = 1.380649e-23


def ideal(balance=8.0, bridge=1.25, **changes):
    """Binary units, t = Cb/2, a half-step plate of t/2, and Cp,Y set for an exact balance.

    31 Cb = 32 Cu + Cp,Y + balance t, so by default Cp,Y = 1.75 Cu and
    C_YY at code 8 is 40 Cu = 32 Cb.
    """
    values = dict(
        upper=tuple(CU * 2 ** bit for bit in range(6)),
        lower=tuple(CU * 2 ** bit for bit in range(5)),
        termination=CU,
        bridge=bridge * CU,
        parasitic_x=2.0 * CU,
        parasitic_y=(31 * bridge - 32 - balance * bridge / 2) * CU,
        trim=tuple(bridge / 2 * 2 ** bit * CU for bit in range(4)),
        parasitic_x_calibration=0.5 * CU,
        half_plate=bridge / 4 * CU,
    )
    values.update(changes)
    return Array(**values)


def mismatched():
    """Realistic units (102 fF) with a fixed mismatch, balance near code 7.45."""
    unit = 102e-15
    parasitic_y = 35e-15
    bridge = (32 * unit + parasitic_y) / 27.25
    upper_error = (1.0008, 0.9994, 1.0003, 0.9998, 1.0002, 0.99985)
    lower_error = (0.9990, 1.0007, 0.9996, 1.0004, 0.9998)
    return Array(
        upper=tuple(unit * 2 ** bit * error for bit, error in enumerate(upper_error)),
        lower=tuple(unit * 2 ** bit * error for bit, error in enumerate(lower_error)),
        termination=unit,
        bridge=bridge,
        parasitic_x=200e-15,
        parasitic_y=parasitic_y,
        trim=tuple(bridge / 2 * 2 ** bit for bit in range(4)),
        parasitic_x_calibration=0.45e-12,
        half_plate=bridge / 4,
    )


QUIET    = Comparator(offset=0.0, noise=0.0)
NO_LEAK  = Leakage(x_low=0.0, x_high=0.0, x_low_level=0.2, x_high_level=0.6, y=0.0)


def carry_lsb(upper_weight, lower_weight):
    """Every carry of binary units: one upper unit less 31 lower ones, in endpoint LSB."""
    lsb = (63 * upper_weight + 31 * lower_weight) / 2047
    return (upper_weight - 31 * lower_weight) / lsb - 1.0


class Scripted:
    """Comparator noise from a list, in units of its sigma, then zeros."""

    def __init__(self, values):
        self.values = list(values)

    def gauss(self, mean, sigma):
        return mean + sigma * (self.values.pop(0) if self.values else 0.0)


def votes_by_polarity(result):
    return (sum(d.vote for d in result.decisions if d.polarity == "P"),
            sum(d.vote for d in result.decisions if d.polarity == "N"))


# ----------------------------------------------------------------------------
# Ideal array
# ----------------------------------------------------------------------------

def test_ideal_array_is_linear_after_trim():
    result = model.figures(ideal(), QUIET, NO_LEAK, seed=1)
    assert result["trim_code"] == 8
    assert result["failed"] is False
    assert result["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert result["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert list(result["carry_dnl_after"].values()) == pytest.approx([0.0] * 6, abs=1e-9)


def test_ideal_array_before_trim():
    # At code 0, C_YY = 35 Cu: upper unit weight 35 Cu^2, lower unit 1.25 Cu^2
    before = carry_lsb(35.0, 1.25)
    assert before == pytest.approx(-4.4212, abs=1e-4)
    result = model.figures(ideal(), QUIET, NO_LEAK, seed=1)
    assert list(result["carry_dnl_before"].values()) == pytest.approx([before] * 6, abs=1e-9)
    assert result["dnl_before_lsb"] == pytest.approx(before, abs=1e-9)
    assert abs(result["inl_before_lsb"]) == pytest.approx(31 * (1.25 * 2047 / 2243.75 - 1), abs=1e-9)


def test_calibration_step_at_code_0():
    # C_XX = Cu + Cb + 0.5 Cu, C_YY = 35 Cu; X falls in polarity P
    det = 2.75 * 35 - 1.25 ** 2
    expected = (35 * SWING - 1.25 * 32 * SWING) / det
    assert model.calibration_step(ideal(), 0) == pytest.approx(expected, rel=1e-12)
    assert expected < 0
    assert model.calibration_step(ideal(), 8) == 0.0


def test_balance_and_trim_step_of_ideal_array():
    assert model.balance_code(ideal()) == pytest.approx(8.0, abs=1e-12)

    # Code 9 adds t = 0.625 Cu to C_YY
    step = carry_lsb(40.625, 1.25) - carry_lsb(40.0, 1.25)
    assert step == pytest.approx(0.4773, abs=1e-4)
    assert model.trim_step_lsb(ideal()) == pytest.approx(step, rel=1e-9)


# ----------------------------------------------------------------------------
# Bridge and coupling
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("scale", [1.01, 0.99])
def test_bridge_error_moves_every_carry(scale):
    # Cb enters C_YY too, so the upper unit weight grows with it
    bridge = 1.25 * scale
    expected = carry_lsb(38.75 + bridge, bridge)
    assert abs(expected) == pytest.approx(0.30, abs=0.01)
    assert math.copysign(1.0, expected) == (-1.0 if scale > 1 else 1.0)
    carries = model.carry_dnl(ideal(bridge=bridge, parasitic_y=1.75 * CU, trim=ideal().trim), 8)
    assert list(carries.values()) == pytest.approx([expected] * 6, rel=1e-9)


def test_coupling_adds_its_charge_to_the_step():
    charge = 0.1 * CU * SWING / 32
    det = 2.75 * 40 - 1.25 ** 2
    expected = 40 * charge / (det * CU)
    assert model.calibration_step(ideal(coupling_calibration=charge), 8) == pytest.approx(expected, rel=1e-9)


def test_coupling_moves_balance_down_by_its_share_of_a_step():
    # 0.1 LSB of charge on X; C_YY is 39.375 Cu at code 7 and 40 Cu at 8
    charge = 0.1 / 32
    step_7 = (39.375 * (1 + charge) - 40) / (2.75 * 39.375 - 1.25 ** 2)
    step_8 = (40.0 * (1 + charge) - 40) / (2.75 * 40.0 - 1.25 ** 2)
    expected = 7 + step_7 / (step_7 - step_8)
    assert expected == pytest.approx(7.80, abs=0.01)
    moved = model.balance_code(ideal(coupling_calibration=charge * CU * SWING))
    assert moved == pytest.approx(expected, abs=1e-9)
    assert model.balance_code(ideal(coupling_calibration=-charge * CU * SWING)) > 8.0


def test_carry_at_balance_of_ideal_array():
    # The termination unit weighs one lower unit against the endpoint LSB
    assert model.carry_at_balance(ideal(), 8) == pytest.approx(0.0, abs=1e-12)
    assert model.carry_at_balance(ideal(), 0) == pytest.approx(1.25 * 2047 / 2243.75 - 1, rel=1e-9)


# ----------------------------------------------------------------------------
# Comparator offset
# ----------------------------------------------------------------------------

def ideal_step(trim):
    """Calibration step of the ideal array: C_YY = 35 Cu + trim t, C_XX = 2.75 Cu.

    The half-step plate adds t/2 to C_YY, so with it the step is ideal_step(trim + 0.5).
    """
    c_yy = 35 + 0.625 * trim
    return (c_yy - 40) * SWING / (2.75 * c_yy - 1.25 ** 2)


@pytest.mark.parametrize("offset", [1e-3, -1e-3])
def test_offset_moves_crossings_equal_and_opposite(offset):
    crossing_p, crossing_n = model.polarity_crossings(ideal(), Comparator(offset, 0.0))

    # N stops voting where the step reaches +offset, about 0.43 code from 8
    below = offset / (ideal_step(8) - ideal_step(7))
    above = offset / (ideal_step(9) - ideal_step(8))
    expected_n = 8 + above if offset > 0 else 8 + below
    assert crossing_n == pytest.approx(expected_n, abs=1e-9)
    assert abs(crossing_n - 8) == pytest.approx(0.43, abs=0.02)

    # P, with the plate, stops where the step half a code up reaches -offset,
    # between codes 7 and 8 for either sign
    low, high = ideal_step(7.5) + offset, ideal_step(8.5) + offset
    assert low < 0 <= high
    assert crossing_p == pytest.approx(7 + low / (low - high), abs=1e-9)
    assert crossing_p == pytest.approx(7.5 - (crossing_n - 8), abs=0.02)
    assert model.search(ideal(), Comparator(offset, 0.0), random.Random(1)).final_code == 8


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_offset_leaves_the_final_code(sign):
    array = ideal(balance=7.7)
    assert model.balance_code(array) == pytest.approx(7.7, abs=0.01)
    slope = model.calibration_step(array, 8) - model.calibration_step(array, 7)
    centred = model.search(array, QUIET, random.Random(1))
    shifted = model.search(array, Comparator(sign * slope, 0.0), random.Random(1))
    assert centred.final_code == shifted.final_code == 8

    # P crossing near 7.2 with the plate, N near 7.7
    assert votes_by_polarity(centred) == (8, 8)

    # P near 6.2 and N near 8.7, or P near 8.2 and N near 6.7
    assert votes_by_polarity(shifted) == ((7, 9) if sign > 0 else (9, 7))


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def test_balance_on_a_code_ends_on_it():
    # Balance exactly at 8: with the plate P stops voting at code 8, and N's
    # step there is exactly zero, which is not a vote
    result = model.search(ideal(), QUIET, random.Random(1))
    assert votes_by_polarity(result) == (8, 8)
    assert (result.votes, result.final_code, result.restarts) == (16, 8, 0)
    assert len(result.decisions) == 2 * 9


def test_halving_rounds_down():
    # Balance 7.25: P crosses at 6.75 and N at 7.25, so 15 votes give 7,
    # counted up to code 8, the first where neither votes
    result = model.search(ideal(balance=7.25), QUIET, random.Random(1))
    assert votes_by_polarity(result) == (7, 8)
    assert (result.votes, result.final_code, result.restarts) == (15, 7, 0)
    assert len(result.decisions) == 2 * 9


def test_halving_of_an_even_count():
    result = model.search(ideal(balance=7.5), QUIET, random.Random(1))
    assert (result.votes, result.final_code, result.failed) == (16, 8, False)


def test_search_saturates_at_15():
    # Quarter-size trim capacitors put balance near code 32: every code votes
    result = model.search(ideal(trim=tuple(c / 4 for c in ideal().trim)), QUIET, random.Random(1))
    assert result.votes == 32
    assert result.final_code == 15
    assert result.failed is True
    assert result.decisions[-1].trim == 15


def test_search_ending_at_14_is_not_a_failure():
    array = ideal(balance=13.5, bridge=1.5)
    assert model.balance_code(array) == pytest.approx(13.5, abs=0.01)
    result = model.search(array, QUIET, random.Random(1))
    assert (result.votes, result.final_code, result.failed) == (28, 14, False)


def test_search_ending_at_15_fails():
    result = model.search(ideal(balance=14.5, bridge=1.5), QUIET, random.Random(1))
    assert (result.votes, result.final_code, result.failed) == (30, 15, True)


@pytest.mark.parametrize("offset", [1.0, -1.0])
def test_dead_comparator_restarts_three_times_then_fails(offset):
    result = model.search(ideal(), Comparator(offset, 0.0), random.Random(1))
    assert result.restarts == 3
    assert result.failed is True
    assert result.final_code == 0
    assert [(d.attempt, d.trim, d.polarity) for d in result.decisions] == [
        (attempt, 0, polarity) for attempt in range(4) for polarity in "PN"]


def test_one_missed_self_test_restarts_and_recovers():
    # A 50-sigma upward kick on the first decision keeps P from voting
    comparator = Comparator(0.0, 1e-3)
    result = model.search(ideal(balance=7.5), comparator, Scripted([50.0]))
    assert result.decisions[0].vote is False
    assert result.decisions[2].attempt == 1 and result.decisions[2].trim == 0
    assert (result.restarts, result.final_code, result.failed) == (1, 8, False)


def test_noise_is_drawn_from_the_seed():
    comparator = Comparator(0.0, 2e-3)
    first = model.search(mismatched(), comparator, random.Random(5))
    again = model.search(mismatched(), comparator, random.Random(5))
    assert first == again
    others = [model.search(mismatched(), comparator, random.Random(seed)).decisions for seed in range(6, 16)]
    assert any(decisions != first.decisions for decisions in others)


def test_failed_search_reports_code_0_figures():
    result = model.figures(ideal(), Comparator(1.0, 0.0), NO_LEAK, seed=1)
    assert result["failed"] is True and result["trim_code"] == 0 and result["restarts"] == 3
    assert result["carry_dnl_after"] == result["carry_dnl_before"]


# ----------------------------------------------------------------------------
# Half-step plate
# ----------------------------------------------------------------------------

def centring(balance):
    """The ideal array with a linear trim table, k t at code k, and the plate of exactly t/2."""
    return ideal(balance=balance, trim=tuple(0.625 * code * CU for code in range(16)))


def test_plate_joins_y_in_the_calibration_step():
    # C_YY = 40 Cu + t/2 = 40.3125 Cu at code 8
    expected = 0.3125 * SWING / (2.75 * 40.3125 - 1.25 ** 2)
    assert model.calibration_step(ideal(), 8, half=True) == pytest.approx(expected, rel=1e-12)
    assert model.calibration_step(ideal(), 7, half=True) == pytest.approx(ideal_step(7.5), rel=1e-12)
    assert model.calibration_step(ideal(), 8) == 0.0


def test_plate_step_of_ideal_array():
    # With the plate the step crosses zero between codes 7 and 8, as
    # interpolated from the steps at 7.5 and 8.5
    low, high = ideal_step(7.5), ideal_step(8.5)
    assert model.plate_step_codes(ideal()) == pytest.approx(1 - low / (low - high), abs=1e-9)
    assert model.plate_step_codes(ideal()) == pytest.approx(0.5, abs=0.005)


def test_plate_leaves_normal_operation():
    larger = replace(ideal(), half_plate=2 * ideal().half_plate)
    assert model.levels(larger, 8, (0, 31, 32, 2047)) == model.levels(ideal(), 8, (0, 31, 32, 2047))
    assert model.balance_code(larger) == model.balance_code(ideal())
    assert model.plate_step_codes(larger) == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("balance, code", [(7.3, 7), (7.7, 8)])
def test_search_ends_at_the_nearest_code(balance, code):
    array = centring(balance)
    assert model.balance_code(array) == pytest.approx(balance, abs=0.01)
    assert model.plate_step_codes(array) == pytest.approx(0.5, abs=0.01)
    crossing_p, crossing_n = model.polarity_crossings(array, QUIET)
    assert crossing_p == pytest.approx(balance - 0.5, abs=0.01)
    assert crossing_n == model.balance_code(array)
    assert model.search(array, QUIET, random.Random(1)).final_code == code


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_crossings_parted_by_an_offset_still_round(sign):
    # Without the plate the crossings would be 7.45 and 8.35: 8 and 9 votes.
    # The step is not quite linear in the code, so 8.35 is 8.36.
    array = centring(7.9)
    assert model.balance_code(array) == pytest.approx(7.9, abs=0.01)
    assert model.plate_step_codes(array) == pytest.approx(0.5, abs=0.01)
    below, above = model.calibration_step(array, 7), model.calibration_step(array, 8)
    offset = -sign * (below + 0.45 * (above - below))
    crossing_p, crossing_n = model.polarity_crossings(array, Comparator(offset, 0.0))
    if sign > 0:
        assert crossing_p == pytest.approx(6.95, abs=0.01)
        assert crossing_n == pytest.approx(8.35, abs=0.02)
    else:
        assert crossing_p == pytest.approx(7.85, abs=0.02)
        assert crossing_n == pytest.approx(7.45, abs=1e-12)

    result = model.search(array, Comparator(offset, 0.0), random.Random(1))
    assert votes_by_polarity(result) == ((7, 9) if sign > 0 else (8, 8))
    assert result.final_code == 8


@pytest.mark.parametrize("balance, code", [(7.3, 7), (7.7, 8)])
def test_residual_figures(balance, code):
    # C_YY is 40 Cu at the balance, t = 0.625 Cu a code
    step = carry_lsb(40 + 0.625 * (8 - balance), 1.25) - carry_lsb(40 + 0.625 * (7 - balance), 1.25)
    result = model.figures(centring(balance), QUIET, NO_LEAK, seed=1)
    assert result["trim_code"] == code
    assert result["trim_step_lsb"] == pytest.approx(step, rel=1e-9)
    assert result["residual_steps"] == pytest.approx(code - balance, abs=0.01)
    assert result["residual_lsb"] == pytest.approx((code - balance) * step, abs=0.005)
    assert result["plate_step_codes"] == pytest.approx(0.5, abs=0.01)


def residuals(plate_share):
    """Final code less balance over a uniform balance and an offset of 0.6 code rms.

    Forty balances evenly over one code and twenty offsets at the normal
    quantiles part the two polarities' crossings by plus and minus the offset.
    """
    spread = statistics.NormalDist(0.0, 0.6)
    found = []
    for index in range(40):
        array = centring(7.0 + (index + 0.5) / 40)
        array = replace(array, half_plate=plate_share * 2 * array.half_plate)
        per_code = model.calibration_step(array, 8) - model.calibration_step(array, 7)
        balance = model.balance_code(array)
        for quantile in range(20):
            offset = spread.inv_cdf((quantile + 0.5) / 20) * per_code
            final = model.search(array, Comparator(offset, 0.0), random.Random(1)).final_code
            found.append(final - balance)
    return found


def test_residual_with_the_plate_is_centred():
    found = residuals(0.5)
    assert statistics.fmean(found) == pytest.approx(0.0, abs=0.02)
    assert math.sqrt(statistics.fmean(value * value for value in found)) == pytest.approx(0.32, abs=0.02)
    assert -0.77 < min(found) < -0.7 and 0.7 < max(found) < 0.77


def test_residual_without_the_plate_is_the_ceiling():
    # A plate of a millionth of a step moves no crossing past a code
    found = residuals(1e-6)
    assert statistics.fmean(found) == pytest.approx(0.25, abs=0.02)
    assert math.sqrt(statistics.fmean(value * value for value in found)) == pytest.approx(0.41, abs=0.02)
    assert -0.52 < min(found) < -0.4 and 0.95 < max(found) < 1.02


# ----------------------------------------------------------------------------
# Worst DNL with its sign
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_worst_dnl_kept_with_its_sign(sign):
    # Bits 6 and 7 off by +0.3 and +0.2 LSB (one LSB is Cu / 32 upstairs):
    # +0.3 at code 64, -0.1 at 128 and -0.5 at 256, on a span 0.5 LSB longer
    upper = list(ideal().upper)
    upper[1] += sign * 0.3 * CU / 32
    upper[2] += sign * 0.2 * CU / 32
    _, dnl = model.linearity(ideal(upper=tuple(upper)), 8)
    assert dnl == pytest.approx((1 - sign * 0.5) / (1 + sign * 0.5 / 2047) - 1, abs=1e-6)


# ----------------------------------------------------------------------------
# Droop and kT/C
# ----------------------------------------------------------------------------

def test_droop_from_both_leakages():
    leakage = Leakage(x_low=1e-12, x_high=3e-12, x_low_level=0.2, x_high_level=0.6, y=20e-12)
    quiet = model.levels(ideal(), 8, (0, 2047))
    drooped = model.levels(ideal(), 8, (0, 2047), leakage)

    # C_XX = 66.25 Cu, C_YY = 40 Cu at code 8; Y reaches X through Cb
    det = (66.25 * 40 - 1.25 ** 2) * CU
    for level, after in zip(quiet, drooped):
        into_x = 1e-12 + 2e-12 * (level - 0.2) / 0.4
        assert after - level == pytest.approx(100e-6 * (40 * into_x + 1.25 * 20e-12) / det, rel=1e-6)


def test_reset_noise_is_kt_over_c_at_x():
    leakage = replace(NO_LEAK, temperature=85.0)
    rng = random.Random(3)
    offsets = [model.levels(ideal(), 8, (0,), leakage, rng)[0] - 0.2 for _ in range(4000)]

    # X sees C_XX less Cb in series with C_YY
    capacitance = (66.25 - 1.25 ** 2 / 40) * CU
    assert statistics.pstdev(offsets) == pytest.approx(math.sqrt(BOLTZMANN * 358.15 / capacitance), rel=0.04)


def test_reset_noise_moves_every_level_alike():
    leakage = replace(NO_LEAK, temperature=85.0)
    quiet = model.levels(ideal(), 8, (0, 1024, 2047))
    noisy = model.levels(ideal(), 8, (0, 1024, 2047), leakage, random.Random(3))
    shifts = [after - level for level, after in zip(quiet, noisy)]
    assert abs(shifts[0]) > 1e-6
    assert shifts == pytest.approx([shifts[0]] * 3, abs=1e-15)


# ----------------------------------------------------------------------------
# Unit values from weights
# ----------------------------------------------------------------------------

def weights_at(array, trim, gain=1.97, offset=0.013):
    codes = [0] + [1 << bit for bit in range(11)]
    out = [gain * level + offset for level in model.levels(array, trim, codes)]
    return {bit: out[bit + 1] - out[0] for bit in range(11)}


def nominal_like(array):
    unit = sum(array.upper) / 63
    return replace(array, upper=tuple(unit * 2 ** bit for bit in range(6)),
                   lower=tuple(unit * 2 ** bit for bit in range(5)))


def test_units_from_weights_round_trip():
    true = mismatched()
    recovered = model.units_from_weights(nominal_like(true), weights_at(true, 5), 5)
    assert recovered.upper == pytest.approx(true.upper, rel=1e-12)
    assert recovered.lower == pytest.approx(true.lower, rel=1e-12)
    assert recovered.bridge == true.bridge and recovered.parasitic_y == true.parasitic_y


def test_units_from_weights_at_another_trim_code_scale_the_lower_array():
    # Taken as code 9 (t0 + t3) for code 5 (t0 + t2), C_YY and every lower
    # unit grow with the fixed part of Y
    true = mismatched()
    fixed = true.termination + true.bridge + true.parasitic_y + true.trim[0]
    scale = (fixed + true.trim[3]) / (fixed + true.trim[2])
    assert scale == pytest.approx(1.4, abs=0.1)
    recovered = model.units_from_weights(nominal_like(true), weights_at(true, 5), 9)
    assert recovered.lower == pytest.approx([c * scale for c in true.lower], rel=1e-12)
    assert recovered.upper == pytest.approx(true.upper, rel=1e-12)


@pytest.mark.parametrize("change", ["missing", "extra", "nan", "negative", "text", "float_key"])
def test_bad_weights_fail(change):
    weights = weights_at(mismatched(), 5)
    if change == "missing":
        del weights[3]
    elif change == "extra":
        weights[11] = weights[10]
    elif change == "nan":
        weights[4] = float("nan")
    elif change == "negative":
        weights[7] = -weights[7]
    elif change == "text":
        weights[0] = "0.0002"
    else:
        weights[2.0] = weights.pop(2)
    with pytest.raises(ModelError):
        model.units_from_weights(mismatched(), weights, 5)


def test_weights_as_a_list_fail():
    weights = weights_at(mismatched(), 5)
    with pytest.raises(ModelError):
        model.units_from_weights(mismatched(), [weights[bit] for bit in range(11)], 5)


# ----------------------------------------------------------------------------
# Missing or garbled parameters
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, value", [
    ("upper", tuple(CU * 2 ** bit for bit in range(5))),
    ("lower", (CU, 2 * CU, float("nan"), 8 * CU, 16 * CU)),
    ("trim", (0.625 * CU, 1.25 * CU, 2.5 * CU)),
    ("parasitic_y", None),
    ("parasitic_x", -1e-15),
    ("bridge", 0.0),
    ("termination", "102f"),
    ("parasitic_x_calibration", float("inf")),
    ("coupling_calibration", None),
    ("vrefp", 0.2),
    ("half_plate", 0.0),
    ("half_plate", -0.3125 * CU),
    ("half_plate", float("nan")),
    ("half_plate", None),
])
def test_bad_array_parameter_fails(name, value):
    with pytest.raises(ModelError):
        ideal(**{name: value})


@pytest.mark.parametrize("omitted", ["parasitic_y", "half_plate"])
def test_omitted_array_parameter_fails(omitted):
    values = dict(upper=ideal().upper, lower=ideal().lower, termination=CU, bridge=1.25 * CU,
                  parasitic_x=0.0, parasitic_y=1.75 * CU, trim=ideal().trim, parasitic_x_calibration=0.0,
                  half_plate=0.3125 * CU)
    Array(**values)
    del values[omitted]
    with pytest.raises(TypeError):
        Array(**values)


@pytest.mark.parametrize("build", [
    lambda: Comparator(0.0, -1e-6),
    lambda: Comparator(float("nan"), 1e-6),
    lambda: Comparator(None, 1e-6),
    lambda: Leakage(1e-12, 2e-12, 0.4, 0.4, 0.0),
    lambda: Leakage(1e-12, 2e-12, 0.2, 0.6, float("nan")),
    lambda: Leakage(1e-12, 2e-12, 0.2, 0.6, 0.0, temperature=-300.0),
    lambda: Leakage(1e-12, 2e-12, 0.2, 0.6, 0.0, hold_time=-1e-6),
])
def test_bad_comparator_or_leakage_fails(build):
    with pytest.raises(ModelError):
        build()


@pytest.mark.parametrize("call", [
    lambda: model.carry_dnl(ideal(), 16),
    lambda: model.carry_dnl(ideal(), 1.5),
    lambda: model.carry_dnl(ideal(), True),
    lambda: model.levels(ideal(), 8, (0, 2048)),
    lambda: model.levels(ideal(), 8, (0,), None, random.Random(1)),
    lambda: model.figures(ideal(), QUIET, None, 1),
    lambda: model.figures(ideal(), QUIET, NO_LEAK, "1"),
    lambda: model.figures({"upper": ideal().upper}, QUIET, NO_LEAK, 1),
    lambda: model.search(ideal(), None, random.Random(1)),
    lambda: model.calibration_step(ideal(), 8, half=1),
    lambda: model.plate_step_codes(None),
])
def test_bad_call_fails(call):
    with pytest.raises(ModelError):
        call()


# ----------------------------------------------------------------------------
# Trim table
# ----------------------------------------------------------------------------

def binary_table(array):
    return tuple(sum(capacitance for bit, capacitance in enumerate(array.trim) if code >> bit & 1)
                 for code in range(16))


def test_trim_table_of_binary_sums_gives_the_same_levels():
    binary = mismatched()
    table = replace(binary, trim=binary_table(binary))
    for trim in (0, 5, 8, 15):
        assert model.levels(table, trim, (0, 31, 32, 2047)) == pytest.approx(
            model.levels(binary, trim, (0, 31, 32, 2047)), abs=1e-15)
    assert model.balance_code(table) == pytest.approx(model.balance_code(binary), abs=1e-12)


def test_trim_table_step_moves_only_its_code():
    binary = mismatched()
    entries = list(binary_table(binary))
    entries[7] += 0.1 * binary.bridge
    table = replace(binary, trim=tuple(entries))
    assert model.calibration_step(table, 7) > model.calibration_step(binary, 7)
    assert model.calibration_step(table, 6) == pytest.approx(model.calibration_step(binary, 6), abs=1e-15)
    assert model.calibration_step(table, 8) == pytest.approx(model.calibration_step(binary, 8), abs=1e-15)


def test_trim_table_must_start_at_zero_and_hold_sixteen():
    binary = mismatched()
    entries = binary_table(binary)
    with pytest.raises(ModelError):
        replace(binary, trim=(1e-15,) + entries[1:])
    with pytest.raises(ModelError):
        replace(binary, trim=entries[:15])
