# ============================================================================
# test_measure_decision.py    decision time figures on known waveforms
# ============================================================================

import math

import pytest

from measure import decision
from measure.runlog import MeasureError

VDD = 1.8
TRIP_MV = 0.12
PERIOD = 750e-9
EDGE = 1e-9

# (overdrive in uV, decision time in ns, or None where the latch keeps its state)
SWEEP = [(-10000, 40.0), (10000, 40.0), (-10000, 41.0), (100, 43.0), (-100, 42.0), (10, 44.5), (-10, 45.5)]


def build(sweep=SWEEP, trip_mv=TRIP_MV, decide=None):
    """Waveforms as the deck writes them: strobe from 500 ns of each comparison.

    The output edge is centred on the strobe's crossing plus the decision
    time, and goes the way decide(overdrive) says, by default the sign.
    """
    decide = decide or (lambda overdrive: overdrive > 0)
    points = [(0.0, 0.0, 0.0, 0.0)]
    level = 0.0
    for number, (overdrive, time_ns) in enumerate(sweep):
        start = number * PERIOD
        step = trip_mv + overdrive * 1e-3
        rise = start + 500e-9
        cross = rise + EDGE / 2
        fall = start + PERIOD
        points += [(start + 250e-9, 0.0, level, 0.0), (start + 251e-9, 0.0, level, step),
                   (rise, 0.0, level, step), (rise + EDGE, VDD, level, step)]
        if time_ns is not None:
            new = VDD if decide(overdrive) else 0.0
            centre = cross + time_ns * 1e-9
            points += [(centre - EDGE / 2, VDD, level, step), (centre + EDGE / 2, VDD, new, step)]
            level = new
        points += [(fall, VDD, level, step), (fall + EDGE, 0.0, level, step),
                   (fall + 5e-9, 0.0, level, step), (fall + 6e-9, 0.0, level, 0.0)]
    names = ("time", "v(strobe)", "v(comp)", "step_mv")
    return {name: [point[index] for point in points] for index, name in enumerate(names)}


def values(**changes):
    result = {"vdd_v": VDD, "trip_mv": TRIP_MV, "bracket_uv": 0.98, "search_mv": 4.0}
    result.update(changes)
    return result


def figures(waves=None, **changes):
    return dict(decision.figures(values(**changes), waves or build()))


def text(waves):
    names = list(waves)
    rows = [" ".join(names)]
    rows += [" ".join(f"{waves[name][index]:.12e}" for name in names) for index in range(len(waves["time"]))]
    return "\n".join(rows) + "\n"


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_times_from_the_strobe_rise_to_the_output_crossing():
    result = figures()
    assert result["decision_10000uv_ns"] == pytest.approx(41.0, abs=0.01)
    assert result["decision_100uv_ns"] == pytest.approx(43.0, abs=0.01)
    assert result["decision_10uv_ns"] == pytest.approx(45.5, abs=0.01)
    assert result["wrong_decisions"] == 0
    assert result["undecided"] == 0


def test_file_round_trip_keeps_the_times():
    waves = decision.read_waves(text(build()))
    assert dict(decision.figures(values(), waves))["decision_10uv_ns"] == pytest.approx(45.5, abs=0.01)


def test_first_comparison_only_sets_the_latch():
    sweep = [(-10000, 200.0)] + SWEEP[1:]
    assert "decision_10000uv_ns" in figures(build(sweep))
    assert figures(build(sweep))["decision_10000uv_ns"] == pytest.approx(41.0, abs=0.01)


def test_regeneration_per_decade_between_the_two_smallest():
    assert figures()["regeneration_ns_per_decade"] == pytest.approx(45.5 - 43.0, abs=0.01)
    sweep = [(-30, 40.0), (30, 43.0), (-30, 43.0), (10, 44.0), (-10, 44.0)]
    expected = (44.0 - 43.0) / math.log10(3)
    assert figures(build(sweep))["regeneration_ns_per_decade"] == pytest.approx(expected, abs=0.01)


def test_overdrive_counts_from_the_trip_point():
    moved = build(trip_mv=-0.5)
    assert figures(moved, trip_mv=-0.5)["decision_10uv_ns"] == pytest.approx(45.5, abs=0.01)
    with pytest.raises(MeasureError):
        decision.figures(values(), moved)


# ----------------------------------------------------------------------------
# Worse sign, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("above, below", [(44.0, 47.0), (47.0, 44.0)])
def test_worse_sign_is_taken(above, below):
    sweep = [(-10000, 40.0), (10, above), (-10, below), (100, 43.0), (-100, 43.0)]
    assert figures(build(sweep))["decision_10uv_ns"] == pytest.approx(47.0, abs=0.01)


# ----------------------------------------------------------------------------
# Wrong, undecided and swapped
# ----------------------------------------------------------------------------

def test_swapped_sign_counts_every_decision_wrong():
    result = figures(build(decide=lambda overdrive: overdrive < 0))
    assert result["wrong_decisions"] == 6
    assert not [name for name in result if name.startswith("decision_")]


def test_undecided_comparison_drops_its_overdrive():
    # The output stays low through +10 uV, so -10 uV does not move it either
    sweep = [(-10000, 40.0), (10000, 40.0), (-10000, 41.0), (10, None), (-10, 45.0), (100, 43.0), (-100, 42.0)]
    result = figures(build(sweep))
    assert result["undecided"] == 2
    assert result["wrong_decisions"] == 0
    assert "decision_10uv_ns" not in result
    assert result["decision_100uv_ns"] == pytest.approx(43.0, abs=0.01)


def insert(waves, moment, **levels):
    """A point at moment, with the given levels and the others interpolated."""
    time = waves["time"]
    index = next(number for number, value in enumerate(time) if value > moment)
    for name, column in waves.items():
        if name == "time":
            continue
        share = (moment - time[index - 1]) / (time[index] - time[index - 1])
        level = column[index - 1] + share * (column[index] - column[index - 1])
        column.insert(index, levels.get(name, level))
    time.insert(index, moment)


def test_output_that_turns_back_is_timed_at_its_last_crossing():
    # The last comparison falls 45.5 ns after its strobe, after a glitch at 25 ns
    waves = build()
    glitch = 6 * PERIOD + 500.5e-9 + 25e-9
    insert(waves, glitch, **{"v(comp)": 0.0})
    insert(waves, glitch + 0.5e-9, **{"v(comp)": VDD})
    result = figures(waves)
    assert result["decision_10uv_ns"] == pytest.approx(45.5, abs=0.01)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["vdd_v", "trip_mv", "bracket_uv", "search_mv"])
def test_missing_value_fails(name):
    given = values()
    del given[name]
    with pytest.raises(MeasureError):
        decision.figures(given, build())


def test_wide_bracket_fails():
    with pytest.raises(MeasureError):
        figures(bracket_uv=1.5)


def test_trip_point_at_the_search_edge_fails():
    with pytest.raises(MeasureError):
        figures(build(trip_mv=3.9995), trip_mv=3.9995)


def test_one_sign_only_fails():
    with pytest.raises(MeasureError):
        figures(build(SWEEP[:-1]))


def test_bus_moving_in_the_strobe_fails():
    waves = build()
    insert(waves, 6 * PERIOD + 600e-9, step_mv=0.0)
    with pytest.raises(MeasureError):
        figures(waves)


def test_strobe_left_high_fails():
    waves = build()
    cut = next(number for number, value in enumerate(waves["time"]) if value > 6 * PERIOD + 600e-9)
    with pytest.raises(MeasureError):
        figures({name: column[:cut] for name, column in waves.items()})


@pytest.mark.parametrize("damage", [
    lambda lines: lines[:1],
    lambda lines: [lines[0].replace("v(comp)", "v(out)")] + lines[1:],
    lambda lines: lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:],
    lambda lines: lines[:5] + [" ".join(lines[5].split()[:3])] + lines[6:],
    lambda lines: lines[:5] + [lines[5].replace(lines[5].split()[1], "nan", 1)] + lines[6:],
    lambda lines: lines[:5] + [lines[6], lines[5]] + lines[7:],
    lambda lines: [],
])
def test_garbled_waveform_file_fails(damage):
    lines = text(build()).splitlines()
    with pytest.raises(MeasureError):
        decision.read_waves("\n".join(damage(lines)))


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        decision.read_data(str(tmp_path))
