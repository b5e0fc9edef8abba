# ============================================================================
# test_measure_benches.py    step, power and droop figures on known signals
# ============================================================================

import math

import pytest

from measure import droop, power, step
from measure.runlog import MeasureError
from model.linearity import ModelError

DONE = 20e-6
UP = 32.25e-6
DOWN = 34.25e-6
LOW = 0.4
HIGH = 1.2
LSB = (HIGH - LOW) / 2047


def exponential_steps(tau_up, tau_down, dt=1e-9):
    """Code 0 until UP, full scale until DOWN, then code 0, first-order edges."""
    times, levels = [], []
    time = UP - 2e-6
    while time <= DOWN + 2e-6:
        if time < UP:
            level = LOW
        elif time < DOWN:
            level = HIGH - (HIGH - LOW) * math.exp(-(time - UP) / tau_up)
        else:
            level = LOW + (HIGH - LOW) * math.exp(-(time - DOWN) / tau_down)
        times.append(time)
        levels.append(level)
        time += dt
    return times, levels


def settle_of(tau_up, tau_down):
    times, levels = exponential_steps(tau_up, tau_down)
    lines = step.figures(step_values(), times, levels)
    return [value for name, value in lines if name == "settle_ns"]


def step_values(**changes):
    values = {"t_done": DONE, "t_step_up": UP, "t_step_down": DOWN}
    values.update(changes)
    return values


def test_settle_matches_first_order_answer():
    # ln(2047) time constants reach one LSB
    up, down = settle_of(50e-9, 30e-9)
    assert up == pytest.approx(50 * math.log(2047), abs=2.0)
    assert down == pytest.approx(30 * math.log(2047), abs=2.0)


def test_settle_near_the_limit_is_measured():
    # 120 ns time constants reach one LSB after about 915 ns
    up, _ = settle_of(120e-9, 30e-9)
    assert up == pytest.approx(120 * math.log(2047), abs=2.0)


def test_settle_directions_not_swapped():
    up, down = settle_of(30e-9, 50e-9)
    assert up < down


def test_step_that_never_settles_fails():
    times, levels = exponential_steps(50e-9, 30e-9)
    levels = [level + (0.01 if UP + 1.7e-6 < time < DOWN else 0.0) for time, level in zip(times, levels)]
    with pytest.raises(MeasureError):
        step.figures(step_values(), times, levels)


def test_step_missing_edge_time_fails():
    times, levels = exponential_steps(50e-9, 30e-9)
    values = step_values()
    del values["t_step_down"]
    with pytest.raises(MeasureError):
        step.figures(values, times, levels)


def test_step_before_calibration_done_fails():
    times, levels = exponential_steps(50e-9, 30e-9)
    with pytest.raises(MeasureError):
        step.figures(step_values(t_done=UP + 10e-9), times, levels)
    values = step_values()
    del values["t_done"]
    with pytest.raises(MeasureError):
        step.figures(values, times, levels)


def slewed_steps(slew_up, slew_down, over_up, over_down, tau=40e-9, dt=1e-9):
    """Linear ramps at known rates past the final level, then first-order returns to it."""
    times, levels = [], []
    peak_up, peak_down = HIGH + over_up, LOW - over_down
    ramp_up = (peak_up - LOW) / slew_up
    ramp_down = (HIGH - peak_down) / slew_down
    time = UP - 2e-6
    while time <= DOWN + 2e-6:
        if time < UP:
            level = LOW
        elif time < UP + ramp_up:
            level = LOW + slew_up * (time - UP)
        elif time < DOWN:
            level = HIGH + over_up * math.exp(-(time - UP - ramp_up) / tau)
        elif time < DOWN + ramp_down:
            level = HIGH - slew_down * (time - DOWN)
        else:
            level = LOW - over_down * math.exp(-(time - DOWN - ramp_down) / tau)
        times.append(time)
        levels.append(level)
        time += dt
    return times, levels


def test_overshoot_and_slew_of_each_step():
    times, levels = slewed_steps(4.4e6, 8.0e6, 0.12, 0.03)
    lines = dict(step.figures(step_values(), times, levels))
    assert lines["overshoot_up_v"] == pytest.approx(0.12, rel=0.01)
    assert lines["overshoot_up_pct"] == pytest.approx(15.0, rel=0.01)
    assert lines["overshoot_down_v"] == pytest.approx(0.03, rel=0.01)
    assert lines["overshoot_down_pct"] == pytest.approx(3.75, rel=0.01)
    assert lines["slew_up_v_per_us"] == pytest.approx(4.4, rel=0.01)
    assert lines["slew_down_v_per_us"] == pytest.approx(8.0, rel=0.01)


def test_overshoot_directions_not_swapped():
    times, levels = slewed_steps(8.0e6, 4.4e6, 0.01, 0.08)
    lines = dict(step.figures(step_values(), times, levels))
    assert lines["overshoot_up_v"] == pytest.approx(0.01, abs=0.5e-3)
    assert lines["overshoot_down_v"] == pytest.approx(0.08, rel=0.01)
    assert lines["slew_up_v_per_us"] == pytest.approx(8.0, rel=0.01)
    assert lines["slew_down_v_per_us"] == pytest.approx(4.4, rel=0.01)


def test_first_order_steps_do_not_overshoot():
    # An approach from the starting side reads as no overshoot, never as one
    times, levels = exponential_steps(50e-9, 30e-9)
    lines = dict(step.figures(step_values(), times, levels))
    assert -LSB < lines["overshoot_up_v"] < 1e-12
    assert -LSB < lines["overshoot_down_v"] < 1e-12
    # 20% to 80% of a first-order edge takes tau ln 4
    assert lines["slew_up_v_per_us"] == pytest.approx(0.6 * 0.8 / (0.05 * math.log(4)), rel=0.01)
    assert lines["slew_down_v_per_us"] == pytest.approx(0.6 * 0.8 / (0.03 * math.log(4)), rel=0.01)


def test_step_down_before_the_step_up_settled_fails():
    times, levels = exponential_steps(50e-9, 30e-9)
    with pytest.raises(MeasureError):
        step.figures(step_values(t_step_down=UP + 1.0e-6), times, levels)


def test_step_that_never_moves_fails():
    times = [UP - 2e-6 + index * 1e-9 for index in range(6000)]
    levels = [LOW] * len(times)
    with pytest.raises(ModelError):
        step.figures(step_values(), times, levels)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "step_out.txt"
    path.write_text(" 1e-6 0.4\n 2e-6 abc\n")
    with pytest.raises(MeasureError):
        step.read_waveform(str(path))
    with pytest.raises(MeasureError):
        step.read_waveform(str(tmp_path / "absent.txt"))


def power_values(**changes):
    values = {"supply_v": 1.8, "supply_a": -60e-6, "refp_v": 0.6, "refp_a": -2e-6,
              "refn_v": 0.2, "refn_a": 1e-6, "ibias_v": 0.6, "ibias_a": 5e-6}
    values.update(changes)
    return values


def test_power_sums_sources_with_their_signs():
    lines = dict(power.figures(power_values()))
    assert lines["supply_uw"] == pytest.approx(108.0)
    assert lines["reference_uw"] == pytest.approx(1.2 - 0.2)
    assert lines["bias_uw"] == pytest.approx(3.0)
    assert lines["power_uw"] == pytest.approx(112.0)


def test_power_with_supply_sign_flipped_fails():
    with pytest.raises(MeasureError):
        power.figures(power_values(supply_a=60e-6))


def test_power_missing_current_fails():
    values = power_values()
    del values["refn_a"]
    with pytest.raises(MeasureError):
        power.figures(values)


def droop_values(start_code=2000.0, drop_lsb=0.0):
    start = LOW + start_code * LSB
    return {"level_0": LOW, "level_2047": HIGH, "held_start": start,
            "held_end": start - drop_lsb * LSB, "held_code": 2000}


def test_droop_in_lsb_both_signs():
    falling = dict(droop.figures(droop_values(drop_lsb=0.6)))
    rising = dict(droop.figures(droop_values(drop_lsb=-0.3)))
    assert falling["droop_lsb"] == pytest.approx(0.6)
    assert falling["droop_signed_lsb"] == pytest.approx(-0.6)
    assert rising["droop_lsb"] == pytest.approx(0.3)


def test_droop_rejects_output_not_at_held_code():
    with pytest.raises(ModelError):
        droop.figures(droop_values(start_code=0.0))


def test_droop_missing_endpoint_fails():
    values = droop_values()
    del values["level_2047"]
    with pytest.raises(MeasureError):
        droop.figures(values)
