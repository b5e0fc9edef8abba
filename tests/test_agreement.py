# ============================================================================
# test_agreement.py    agreement figures on runs built from the model
# ============================================================================

import random
from dataclasses import replace

import pytest

from model import agreement
from model import padtrim_model as model
from model.padtrim_model import Array, Comparator, ModelError

CU        = 2.0 ** -43
UNIT      = 102e-15
GAIN      = 1.98
OUT_SHIFT = 0.013
QUIET     = Comparator(offset=0.0, noise=0.0)
NOISY     = Comparator(offset=0.8e-3, noise=45e-6)


def ideal(**changes):
    """Binary units with an exact balance at trim code 8 (C_YY = 40 Cu = 32 Cb), plate t/2."""
    values = dict(
        upper=tuple(CU * 2 ** bit for bit in range(6)),
        lower=tuple(CU * 2 ** bit for bit in range(5)),
        termination=CU,
        bridge=1.25 * CU,
        parasitic_x=2.0 * CU,
        parasitic_y=1.75 * CU,
        trim=(0.625 * CU, 1.25 * CU, 2.5 * CU, 5.0 * CU),
        parasitic_x_calibration=0.5 * CU,
        half_plate=0.3125 * CU,
    )
    values.update(changes)
    return Array(**values)


def design(parasitic_y=35e-15, upper_error=(1,) * 6, lower_error=(1,) * 5, coupling=0.0):
    """102 fF units, Cb = (32 Cu + Cp,Y) / 27.25, t = Cb/2 and a plate of t/2, balance near 7.5."""
    bridge = (32 * UNIT + parasitic_y) / 27.25
    return Array(
        upper=tuple(UNIT * 2 ** bit * error for bit, error in enumerate(upper_error)),
        lower=tuple(UNIT * 2 ** bit * error for bit, error in enumerate(lower_error)),
        termination=UNIT,
        bridge=bridge,
        parasitic_x=200e-15,
        parasitic_y=parasitic_y,
        trim=tuple(bridge / 2 * 2 ** bit for bit in range(4)),
        parasitic_x_calibration=0.45e-12,
        half_plate=bridge / 4,
        coupling_calibration=coupling,
    )


def mismatched(**changes):
    return design(upper_error=(1.0008, 0.9994, 1.0003, 0.9998, 1.0002, 0.99985),
                  lower_error=(0.9990, 1.0007, 0.9996, 1.0004, 0.9998), **changes)


def run_of(array):
    """OUT levels of a forced-trim run, made by the model through a buffer."""
    levels = {}
    for trim, codes in agreement.NEEDED_CODES.items():
        levels[trim] = {code: GAIN * x + OUT_SHIFT for code, x in zip(codes, model.levels(array, trim, codes))}
    return levels


def model_code(array, comparator):
    return model.search(array, comparator, random.Random(agreement.SEARCH_SEED)).final_code


# ----------------------------------------------------------------------------
# Forced codes
# ----------------------------------------------------------------------------

def test_run_of_the_model_itself_agrees():
    array = mismatched()
    result = agreement.figures(run_of(array), array, NOISY)
    assert result["forced_gap_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert result["carry_gap_lsb"] == result["forced_gap_lsb"]
    assert result["code_gap_lsb"] is None and result["predicted_block"] is None
    assert result["measured"][8] == pytest.approx(model.carry_dnl(array, 8), abs=1e-9)


def test_run_weights_stand_in_for_the_unit_values():
    # Block-bench units are nominal, the run's are not; a forced run alone
    # takes the run's weights, so only a nominal run sees the difference.
    # The block's upper total, 0.004% above the run's, sets the scale.
    channel = mismatched()
    result = agreement.figures(run_of(channel), design(), QUIET)
    assert result["forced_gap_lsb"] < 0.002
    nominal = agreement.figures(run_of(channel), design(), QUIET, channel_code=8, nominal=True)
    assert nominal["forced_gap_lsb"] == pytest.approx(0.23, abs=0.01)


def test_block_units_enter_the_nominal_run():
    # Bit 10 of the channel 1/64 unit large: half an LSB at the 1024 carry.
    # Upper unit weight 40 Cu^2 at code 8 and 35 Cu^2 at code 0, lower 1.25 Cu^2.
    upper = list(ideal().upper)
    upper[5] += CU / 64
    channel = ideal(upper=tuple(upper))
    gaps = []
    for unit in (40.0, 35.0):
        step = (32 + 1 / 64) * unit - (31 * unit + 31 * 1.25)
        span = (63 + 1 / 64) * unit + 31 * 1.25
        block_step = unit - 31 * 1.25
        block_span = 63 * unit + 31 * 1.25
        gaps.append(step / (span / 2047) - block_step / (block_span / 2047))
    assert gaps[0] == pytest.approx(0.5, abs=0.01)

    result = agreement.figures(run_of(channel), ideal(), QUIET, channel_code=model_code(ideal(), QUIET),
                               nominal=True)
    assert result["forced_gap_lsb"] == pytest.approx(max(gaps), rel=1e-9)
    assert result["predicted_block"][8][1024] < result["measured"][8][1024]
    assert result["code_gap_lsb"] == 0.0


def test_model_without_parasitic_y_disagrees_at_code_0():
    # Taking away Cp,Y from C_YY while the weights at code 8 hold their ratios
    # shrinks the fitted C_YY to rest C_YY / (rest + Cp,Y), and the lower units
    # with it. Every carry moves alike with binary units.
    parasitic_y = 150e-15
    channel = design(parasitic_y=parasitic_y)
    bridge = channel.bridge
    rest = UNIT + bridge + 4 * bridge
    lower = 31 * UNIT
    c_yy = lower + rest + parasitic_y
    fitted_c_yy = rest * c_yy / (rest + parasitic_y)
    fitted_lower = lower * fitted_c_yy / c_yy

    def carry(c_yy, lower):
        return 2047 * (UNIT * c_yy - bridge * lower) / (63 * UNIT * c_yy + bridge * lower) - 1

    expected = carry(c_yy - 4 * bridge, lower) - carry(fitted_c_yy - 4 * bridge, fitted_lower)
    assert expected == pytest.approx(1.05, abs=0.02)

    result = agreement.figures(run_of(channel), replace(channel, parasitic_y=0.0), QUIET)
    assert result["forced_gap_lsb"] == pytest.approx(expected, rel=1e-6)
    assert result["carry_gap_lsb"] > 0.5
    assert result["predicted_run"][0][32] < result["measured"][0][32]
    assert result["predicted_run"][8][32] == pytest.approx(result["measured"][8][32], abs=1e-9)


def test_extracted_parasitic_y_left_out_gives_a_smaller_gap():
    # 35 fF, the extracted value, moves the code-0 carries by about 0.25 LSB
    channel = mismatched()
    result = agreement.figures(run_of(channel), replace(channel, parasitic_y=0.0), QUIET)
    assert result["carry_gap_lsb"] == pytest.approx(0.247, abs=0.005)


# ----------------------------------------------------------------------------
# Final codes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("distance", [1, -1])
def test_one_code_apart_is_one_trim_step(distance):
    array = ideal()
    assert model_code(array, QUIET) == 8
    result = agreement.figures(run_of(array), array, QUIET, channel_code=8 + distance, nominal=True)

    # Carry-32 DNL at code 9 (C_YY = 40.625 Cu) less that at code 8, which is zero
    step = 1.875 / (2598.125 / 2047) - 1
    assert result["code_gap_lsb"] == pytest.approx(step, rel=1e-9)
    assert result["carry_gap_lsb"] == pytest.approx(step, rel=1e-9)
    assert result["carry_gap_lsb"] < 0.5


@pytest.mark.parametrize("distance", [2, -2])
def test_two_codes_apart_fail(distance):
    array = ideal()
    result = agreement.figures(run_of(array), array, QUIET, channel_code=8 + distance, nominal=True)
    assert result["carry_gap_lsb"] == pytest.approx(2 * (1.875 / (2598.125 / 2047) - 1), rel=1e-9)
    assert result["carry_gap_lsb"] > 0.5


def test_model_search_uses_the_half_step_plate():
    # Cp,Y = 38.75 Cu - 32 Cu - 7.3 t puts the balance at 7.3; with the
    # plate in polarity P the search ends at 7, without it at the ceiling, 8
    array = ideal(parasitic_y=(38.75 - 32 - 7.3 * 0.625) * CU)
    assert model.balance_code(array) == pytest.approx(7.3, abs=0.01)
    centred = agreement.figures(run_of(array), array, QUIET, channel_code=7, nominal=True)
    assert centred["model_code"] == 7 and centred["code_gap_lsb"] == 0.0
    ceiling = agreement.figures(run_of(array), array, QUIET, channel_code=8, nominal=True)
    assert ceiling["code_gap_lsb"] == pytest.approx(model.trim_step_lsb(array), rel=1e-9)


def test_model_search_uses_the_comparator():
    # An offset beyond the code-0 step fails the self-test: the model ends at 0
    array = ideal()
    result = agreement.figures(run_of(array), array, Comparator(1.0, 0.0), channel_code=8, nominal=True)
    assert result["model_code"] == 0
    assert result["code_gap_lsb"] == pytest.approx(8 * model.trim_step_lsb(array), rel=1e-9)


# ----------------------------------------------------------------------------
# Balance from the forced carries
# ----------------------------------------------------------------------------

def test_balance_of_ideal_run():
    result = agreement.figures(run_of(ideal()), ideal(), QUIET)
    assert result["balance_code"] == pytest.approx(8.0, abs=1e-9)


def test_balance_of_mismatched_run_matches_the_model():
    array = mismatched()
    result = agreement.figures(run_of(array), array, QUIET)
    assert result["balance_code"] == pytest.approx(model.balance_code(array), abs=0.01)


@pytest.mark.parametrize("coupling_lsb", [0.2, -0.2])
def test_balance_moves_with_the_coupling(coupling_lsb):
    # The run's levels carry no coupling; the fitted model adds it. A charge
    # of 0.2 LSB moves balance by about 0.4 code, down for a positive charge.
    array = mismatched(coupling=coupling_lsb * UNIT * 0.4 / 32)
    result = agreement.figures(run_of(array), array, QUIET)
    uncoupled = agreement.figures(run_of(array), mismatched(), QUIET)
    moved = result["balance_code"] - uncoupled["balance_code"]
    assert moved == pytest.approx(-coupling_lsb / 0.485, rel=0.1)
    assert result["balance_code"] == pytest.approx(model.balance_code(array), abs=0.01)


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("trim, code", [(8, 64), (8, 4), (8, 0), (8, 2047), (0, 31), (0, 1024), (0, 0)])
def test_missing_level_fails(trim, code):
    levels = run_of(ideal())
    del levels[trim][code]
    with pytest.raises(ModelError):
        agreement.figures(levels, ideal(), QUIET)


@pytest.mark.parametrize("trim", [0, 8])
def test_missing_trim_fails(trim):
    levels = run_of(ideal())
    del levels[trim]
    with pytest.raises(ModelError):
        agreement.figures(levels, ideal(), QUIET)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "0.8"])
def test_garbled_level_fails(value):
    levels = run_of(ideal())
    levels[8][256] = value
    with pytest.raises(ModelError):
        agreement.figures(levels, ideal(), QUIET)


def test_inverted_span_fails():
    levels = {trim: {code: -level for code, level in codes.items()} for trim, codes in run_of(ideal()).items()}
    with pytest.raises(ModelError):
        agreement.figures(levels, ideal(), QUIET)


@pytest.mark.parametrize("channel_code, nominal", [(None, True), (16, True), (7.5, True), (8, False), (8, "yes")])
def test_bad_channel_code_fails(channel_code, nominal):
    with pytest.raises(ModelError):
        agreement.figures(run_of(ideal()), ideal(), QUIET, channel_code=channel_code, nominal=nominal)


def test_missing_comparator_fails_in_a_nominal_run():
    with pytest.raises(ModelError):
        agreement.figures(run_of(ideal()), ideal(), None, channel_code=8, nominal=True)


def test_forced_run_needs_no_comparator():
    result = agreement.figures(run_of(ideal()), ideal(), None)
    assert result["code_gap_lsb"] is None
    assert result["forced_gap_lsb"] == pytest.approx(0.0, abs=1e-6)
