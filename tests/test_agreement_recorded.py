# ============================================================================
# test_agreement_recorded.py    agreement figure on one recorded run
# ============================================================================

import os
from dataclasses import replace

import pytest

from measure import blocks, forced
from measure.runlog import read_values
from model import agreement
from model import padtrim_model as model

CASE = os.path.join(os.path.dirname(__file__), "cases", "agreement_tt")


def recorded(name):
    with open(os.path.join(CASE, f"{name}.txt")) as handle:
        return read_values(handle.read())


def parameters():
    array = model.Array(**blocks.array_parameters(recorded("array")))
    comparator = model.Comparator(**blocks.comparator_parameters(recorded("offset"), recorded("noise")))
    return array, comparator


def run():
    values = recorded("channel")
    return forced.forced_levels(values), forced.calibrated_code(values)


def test_recorded_run_agrees_with_its_block_benches():
    array, comparator = parameters()
    levels, channel_code = run()
    result = agreement.figures(levels, array, comparator, channel_code, nominal=True)
    assert channel_code == 7 and result["model_code"] == 7
    assert result["carry_gap_lsb"] < 0.05
    assert 7.2 < result["balance_code"] < 7.5


def test_recorded_forced_codes_agree_with_its_block_benches():
    # The forced codes run without the plate, and the model's search with it
    # ends at the code nearest the balance that the forced run shows
    array, comparator = parameters()
    levels, channel_code = run()
    result = agreement.figures(levels, array, comparator, channel_code, nominal=True)
    assert result["forced_gap_lsb"] < 0.05
    assert 7.2 < result["balance_code"] < 7.5
    assert result["model_code"] == round(result["balance_code"]) == 7
    assert result["code_gap_lsb"] == 0.0


def test_model_without_parasitic_y_moves_the_carries():
    array, comparator = parameters()
    levels, channel_code = run()
    whole = agreement.figures(levels, array, comparator, channel_code, nominal=True)
    without = agreement.figures(levels, replace(array, parasitic_y=0.0), comparator, channel_code, nominal=True)
    # Cp,Y of 49 fF on about 3.6 pF weakens the lower array by 1.3%, about
    # 0.4 LSB at each carry before the trim takes it out
    assert without["forced_gap_lsb"] > whole["forced_gap_lsb"] + 0.25


@pytest.mark.xfail(strict=True, reason="listed miss: the extracted core's Cp,Y is 49 fF, not the "
                   "150 fF of the plan, and leaving it out moves the carries by about 0.49 LSB")
def test_model_without_parasitic_y_fails_the_row():
    array, comparator = parameters()
    levels, channel_code = run()
    result = agreement.figures(levels, replace(array, parasitic_y=0.0), comparator, channel_code, nominal=True)
    assert result["carry_gap_lsb"] > 0.5


def test_bridge_left_large_by_two_percent_fails_the_row():
    array, comparator = parameters()
    levels, channel_code = run()
    result = agreement.figures(levels, replace(array, bridge=1.02 * array.bridge), comparator,
                               channel_code, nominal=True)
    assert result["carry_gap_lsb"] > 0.5
