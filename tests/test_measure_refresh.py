# ============================================================================
# test_measure_refresh.py    refresh figures on known signals
# ============================================================================

import math

import pytest

from measure import refresh
from measure.runlog import MeasureError
from model.linearity import ModelError

LOW = 0.4
HIGH = 1.2
LSB = (HIGH - LOW) / 2047
EDGE = 11.25e-6
HOLD = 20e-6

# Known refresh: OUT falls 20 ns after the edge, sits low, then returns on tau
FALL_DELAY = 20e-9
RETURN_AT = 1.0e-6
TAU = 60e-9


def refresh_waveform(low=LOW, final=HIGH, tau=TAU, end=EDGE + 2.5e-6, dt=1e-9):
    times, levels = [], []
    time = EDGE - 1e-6
    while time <= end:
        if time < EDGE + FALL_DELAY:
            level = HIGH
        elif time < EDGE + FALL_DELAY + 50e-9:
            level = HIGH + (low - HIGH) * (time - EDGE - FALL_DELAY) / 50e-9
        elif time < EDGE + RETURN_AT:
            level = low
        else:
            level = final - (final - low) * math.exp(-(time - EDGE - RETURN_AT) / tau)
        times.append(time)
        levels.append(level)
        time += dt
    return times, levels


def write_waveform(path):
    times, levels = refresh_waveform()
    path.write_text("".join(f" {time:.9e} {level:.9e}\n" for time, level in zip(times, levels)))


def refresh_values(before=HIGH, after=HIGH, drift_lsb=-0.01, **changes):
    values = {"level_0": LOW, "level_2047": HIGH, "held_before": before, "held_after": after,
              "held_end": after + drift_lsb * LSB, "held_code": 2047, "held_time": HOLD,
              "t_refresh": EDGE}
    values.update(changes)
    return values


def figures_of(values=None, **waveform):
    times, levels = refresh_waveform(**waveform)
    return dict(refresh.figures(values or refresh_values(), times, levels))


def test_excursion_to_code_zero():
    lines = figures_of()
    assert lines["excursion_v"] == pytest.approx(HIGH - LOW, rel=1e-6)
    assert lines["excursion_lsb"] == pytest.approx(2047, rel=1e-6)
    assert lines["low_code"] == pytest.approx(0, abs=1e-6)


def test_excursion_half_way():
    lines = figures_of(low=(LOW + HIGH) / 2)
    assert lines["excursion_v"] == pytest.approx((HIGH - LOW) / 2, rel=1e-6)
    assert lines["low_code"] == pytest.approx(1023.5, abs=1e-3)


def test_first_order_return_does_not_overshoot():
    assert -LSB < figures_of()["overshoot_v"] < 1e-12


def test_upward_excursion_is_no_fall():
    lines = figures_of(low=HIGH + 0.1, final=HIGH)
    assert lines["excursion_v"] == pytest.approx(0.0, abs=1e-9)
    assert lines["low_v"] == pytest.approx(HIGH)
    assert lines["overshoot_v"] == pytest.approx(0.1, rel=1e-6)


def test_duration_from_the_edge_that_takes_refresh():
    # Back within 1 LSB tau ln(span / LSB) after the return starts
    expected = (RETURN_AT + TAU * math.log(2047)) * 1e9
    assert figures_of()["duration_ns"] == pytest.approx(expected, abs=2.0)


def test_duration_grows_with_the_return():
    short = figures_of(tau=30e-9)["duration_ns"]
    long = figures_of(tau=120e-9)["duration_ns"]
    assert long - short == pytest.approx(90 * math.log(2047), abs=3.0)


def test_held_levels_and_step():
    lines = figures_of(refresh_values(after=HIGH + 0.4 * LSB), final=HIGH + 0.4 * LSB)
    assert lines["held_before_v"] == pytest.approx(HIGH)
    assert lines["held_after_v"] == pytest.approx(HIGH + 0.4 * LSB)
    assert lines["refresh_step_lsb"] == pytest.approx(0.4, rel=1e-6)
    lines = figures_of(refresh_values(before=HIGH + 0.3 * LSB))
    assert lines["refresh_step_lsb"] == pytest.approx(-0.3, rel=1e-6)


def test_interval_is_half_the_time_to_drift_one_lsb():
    falling = figures_of(refresh_values(drift_lsb=-0.01))
    assert falling["droop_lsb_per_ms"] == pytest.approx(-0.5, rel=1e-6)
    assert falling["interval_us"] == pytest.approx(1000.0, rel=1e-6)
    rising = figures_of(refresh_values(drift_lsb=0.04))
    assert rising["droop_lsb_per_ms"] == pytest.approx(2.0, rel=1e-6)
    assert rising["interval_us"] == pytest.approx(250.0, rel=1e-6)


def test_no_drift_gives_no_interval():
    with pytest.raises(MeasureError):
        figures_of(refresh_values(drift_lsb=0.0))


def test_output_that_never_returns_fails():
    with pytest.raises(MeasureError):
        figures_of(tau=400e-9)


def test_waveform_that_ends_early_fails():
    with pytest.raises(MeasureError):
        figures_of(end=EDGE + 1.5e-6)


def test_output_off_its_code_fails():
    with pytest.raises(ModelError):
        figures_of(refresh_values(after=LOW), final=LOW)
    with pytest.raises(ModelError):
        figures_of(refresh_values(before=LOW + 200 * LSB))


@pytest.mark.parametrize("name", ["t_refresh", "held_end", "held_time", "level_0"])
def test_missing_figure_fails(name):
    values = refresh_values()
    del values[name]
    with pytest.raises(MeasureError):
        figures_of(values)


def test_garbled_or_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        refresh.measured()
    log = "\n".join(f"{name} = {value!r}" for name, value in refresh_values().items())
    (tmp_path / "run.log").write_text(log + "\n")
    with pytest.raises(MeasureError):
        refresh.measured()
    (tmp_path / "refresh_out.txt").write_text(" 1e-6 1.2\n 2e-6 abc\n")
    with pytest.raises(MeasureError):
        refresh.measured()
    write_waveform(tmp_path / "refresh_out.txt")
    assert dict(refresh.measured())["excursion_lsb"] == pytest.approx(2047, rel=1e-6)
    (tmp_path / "run.log").write_text(log.replace(f"{EDGE!r}", "garbled") + "\n")
    with pytest.raises(MeasureError):
        refresh.measured()
