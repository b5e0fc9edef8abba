# ============================================================================
# test_measure_memory.py    comparator memory figure on known values
# ============================================================================

import pytest

from measure import memory
from measure.runlog import MeasureError, read_values


def run_values(**changes):
    values = {
        "vdd_v": 1.8,
        "bracket_mv": 0.015625,
        "above_decision_channel_v": 1.8,
        "below_decision_channel_v": 0.0,
        "above_decision_v": 1.8,
        "above_bus_start": 0.3934,
        "above_bus_end": 0.3936,
        "above_held": 0.39280,
        "below_decision_v": 0.0,
        "below_bus_start": 0.3934,
        "below_bus_end": 0.3934,
        "below_held": 0.39275,
    }
    values.update(changes)
    return values


def figure(values, name="memory_mv"):
    return dict(memory.figures(values))[name]


def test_difference_of_held_values():
    assert figure(run_values()) == pytest.approx(0.05, abs=1e-9)


def test_sign_kept_in_signed_figure_both_orders():
    assert figure(run_values(), "memory_signed_mv") == pytest.approx(0.05, abs=1e-9)
    swapped = run_values(above_held=0.39275, below_held=0.39280)
    assert figure(swapped, "memory_signed_mv") == pytest.approx(-0.05, abs=1e-9)
    assert figure(swapped) == pytest.approx(0.05, abs=1e-9)


def test_large_memory_is_not_halved():
    assert figure(run_values(above_held=0.39375)) == pytest.approx(1.0, abs=1e-9)


def test_decisions_that_do_not_follow_the_input_fail():
    with pytest.raises(MeasureError):
        figure(run_values(above_decision_v=0.0, below_decision_v=1.8))
    with pytest.raises(MeasureError):
        figure(run_values(below_decision_v=1.8))
    with pytest.raises(MeasureError):
        figure(run_values(above_decision_channel_v=0.0))
    with pytest.raises(MeasureError):
        figure(run_values(below_decision_channel_v=1.8))


def test_steps_not_straddling_the_trip_point_fail():
    with pytest.raises(MeasureError):
        figure(run_values(above_bus_end=0.3935))
    with pytest.raises(MeasureError):
        figure(run_values(above_bus_end=0.3934, below_bus_end=0.3936))


def test_wide_bracket_fails():
    with pytest.raises(MeasureError):
        figure(run_values(bracket_mv=0.5))


@pytest.mark.parametrize("name", ["below_held", "above_decision_channel_v", "vdd_v"])
def test_missing_value_fails(name):
    values = run_values()
    del values[name]
    with pytest.raises(MeasureError):
        figure(values)


def test_garbled_log_fails():
    with pytest.raises(MeasureError):
        read_values("above_held = 0.3928V\n")
