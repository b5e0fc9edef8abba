# ============================================================================
# test_measure_memory.py    comparator memory figures on known values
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


def figures(values):
    return dict(memory.figures(values))


def test_difference_of_held_values():
    result = figures(run_values())
    assert result["memory_mv"] == pytest.approx(0.05, abs=1e-9)
    assert result["missed_decisions"] == 0


def test_sign_kept_in_signed_figure_both_orders():
    assert figures(run_values())["memory_signed_mv"] == pytest.approx(0.05, abs=1e-9)
    swapped = figures(run_values(above_held=0.39275, below_held=0.39280))
    assert swapped["memory_signed_mv"] == pytest.approx(-0.05, abs=1e-9)
    assert swapped["memory_mv"] == pytest.approx(0.05, abs=1e-9)


def test_large_memory_is_not_halved():
    assert figures(run_values(above_held=0.39375))["memory_mv"] == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("name, level", [
    ("above_decision_channel_v", 0.0),
    ("below_decision_channel_v", 1.8),
    ("above_decision_v", 0.0),
    ("below_decision_v", 1.8),
])
def test_each_decision_against_the_input_counts(name, level):
    assert figures(run_values(**{name: level}))["missed_decisions"] == 1


def test_swapped_decisions_count_all_four():
    result = figures(run_values(above_decision_channel_v=0.0, below_decision_channel_v=1.8,
                                above_decision_v=0.0, below_decision_v=1.8))
    assert result["missed_decisions"] == 4
    assert "memory_mv" not in result


def test_no_memory_figure_without_opposite_decisions():
    result = figures(run_values(below_decision_v=1.8))
    assert "memory_mv" not in result
    assert "memory_mv" in figures(run_values(below_decision_channel_v=1.8))


def test_steps_not_straddling_the_trip_point_fail():
    with pytest.raises(MeasureError):
        figures(run_values(above_bus_end=0.3935))
    with pytest.raises(MeasureError):
        figures(run_values(above_bus_end=0.3934, below_bus_end=0.3936))


def test_wide_bracket_fails():
    with pytest.raises(MeasureError):
        figures(run_values(bracket_mv=0.5))


@pytest.mark.parametrize("name", ["below_held", "above_decision_channel_v", "vdd_v"])
def test_missing_value_fails(name):
    values = run_values()
    del values[name]
    with pytest.raises(MeasureError):
        figures(values)


def test_garbled_log_fails():
    with pytest.raises(MeasureError):
        read_values("above_held = 0.3928V\n")
