# ============================================================================
# test_measure_forced.py    forced-trim levels and calibrated code
# ============================================================================

import re
import sys
from pathlib import Path

import pytest

from measure import forced
from measure.runlog import MeasureError, read_values
from model.linearity import ModelError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import stimulus  # noqa: E402

LSB = 0.383e-3
OFFSET = 0.399
TRIM_ZERO_CARRY = -3.3


def known_levels():
    """Trim 8 on the line through its endpoints; trim 0 with every carry 3.3 LSB short."""
    levels = {8: {}, 0: {}}
    for code in forced.CODES[8]:
        levels[8][code] = OFFSET + code * LSB
    for code in forced.CODES[0]:
        lower = code % 32
        upper = code - lower
        # The strong lower array adds to the lower bits, and the endpoints stay put
        error = 0.0 if code in (0, 2047) else -TRIM_ZERO_CARRY * lower / 31
        levels[0][code] = OFFSET + 0.002 + (upper + lower + error) * LSB
    return levels


def log_text(levels, reverse=False):
    lines = []
    for trim in (8, 0):
        for code, value in levels[trim].items():
            lines.append(f"t{trim}_level_{code:<6d} =  {value:.9e} from=  6.1e-06 to=  6.24e-06")
    if reverse:
        lines.reverse()
    return "\n".join(lines) + "\n"


def calibration_text(start=23.376e-6, done=38.9e-6, bits=(1.8, 0.0, 0.0, 1.8)):
    lines = [
        f"cal_t_start         =  {start:.6e}",
        f"cal_t_done          =  {done:.6e}",
    ]
    lines += [f"cal_trim_b{bit}         =  {level:.6e}" for bit, level in enumerate(bits)]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Forced levels
# ----------------------------------------------------------------------------

def test_levels_come_back_under_their_trim_and_code():
    levels = known_levels()
    result = forced.forced_levels(read_values(log_text(levels)))
    assert sorted(result) == [0, 8]
    assert sorted(result[8]) == forced.CODES[8]
    assert sorted(result[0]) == forced.CODES[0]
    assert result[8][1024] == pytest.approx(OFFSET + 1024 * LSB, abs=1e-12)
    assert result[0][32] == pytest.approx(OFFSET + 0.002 + 32 * LSB, abs=1e-12)

    # Carry at trim 0 reads 3.3 LSB short; at trim 8 it is exact
    step_0 = (result[0][32] - result[0][31]) / LSB - 1
    step_8 = (result[8][32] - result[8][31]) / LSB - 1
    assert step_0 == pytest.approx(TRIM_ZERO_CARRY, abs=1e-6)
    assert step_8 == pytest.approx(0.0, abs=1e-6)


def test_lines_in_either_order_give_the_same_levels():
    levels = known_levels()
    forward = forced.forced_levels(read_values(log_text(levels)))
    backward = forced.forced_levels(read_values(log_text(levels, reverse=True)))
    assert forward == backward


def test_other_figures_in_the_log_are_left_alone():
    text = log_text(known_levels()) + "t_first_level = 32.1e-6\ncal_t_done = 3e-05\n"
    assert 2047 in forced.forced_levels(read_values(text))[0]


def test_missing_level_fails():
    levels = known_levels()
    del levels[0][511]
    with pytest.raises(MeasureError, match="t0_level_511"):
        forced.forced_levels(read_values(log_text(levels)))


def test_missing_bit_weight_fails():
    levels = known_levels()
    del levels[8][4]
    with pytest.raises(MeasureError, match="t8_level_4"):
        forced.forced_levels(read_values(log_text(levels)))


def test_garbled_number_fails():
    text = log_text(known_levels()).replace("t0_level_63     =  ", "t0_level_63     =  0.4x", 1)
    with pytest.raises(MeasureError):
        forced.forced_levels(read_values(text))


@pytest.mark.parametrize("name", ["t8_level_33", "t0_level_1", "t4_level_0", "t_level_0", "t8_level_x"])
def test_level_of_no_written_code_fails(name):
    text = log_text(known_levels()) + f"{name} = 0.41\n"
    with pytest.raises(MeasureError):
        forced.forced_levels(read_values(text))


def test_level_printed_twice_fails():
    text = log_text(known_levels()) + f"t8_level_0 = {OFFSET}\n"
    with pytest.raises(MeasureError):
        forced.forced_levels(read_values(text))


def test_levels_of_two_codes_swapped_fail():
    levels = known_levels()
    levels[8][63], levels[8][127] = levels[8][127], levels[8][63]
    with pytest.raises(ModelError, match="t8_level_"):
        forced.forced_levels(read_values(log_text(levels)))


def test_endpoints_swapped_fail():
    levels = known_levels()
    levels[0][0], levels[0][2047] = levels[0][2047], levels[0][0]
    with pytest.raises(ModelError):
        forced.forced_levels(read_values(log_text(levels)))


def test_reset_level_in_place_of_a_code_fails():
    levels = known_levels()
    levels[8][512] = levels[8][0]
    with pytest.raises(ModelError, match="t8_level_512"):
        forced.forced_levels(read_values(log_text(levels)))


# ----------------------------------------------------------------------------
# Calibrated code
# ----------------------------------------------------------------------------

def test_trim_bits_weighted_by_position():
    assert forced.calibrated_code(read_values(calibration_text())) == 9
    assert forced.calibrated_code(read_values(calibration_text(bits=(1.8, 1.8, 1.8, 0.0)))) == 7
    assert forced.calibrated_code(read_values(calibration_text(bits=(0.0, 1.62, 0.0, 0.0)))) == 2
    assert forced.calibrated_code(read_values(calibration_text(bits=(0.0, 0.0, 0.0, 0.0)))) == 0


def test_trim_bit_between_levels_fails():
    with pytest.raises(MeasureError, match="trim bit 2"):
        forced.calibrated_code(read_values(calibration_text(bits=(1.8, 0.0, 0.9, 1.8))))


def test_done_before_test_fell_fails():
    with pytest.raises(MeasureError, match="before TEST fell"):
        forced.calibrated_code(read_values(calibration_text(start=23.376e-6, done=0.4e-6)))


def test_done_sooner_than_any_search_fails():
    with pytest.raises(MeasureError, match="sooner"):
        forced.calibrated_code(read_values(calibration_text(start=23.376e-6, done=25e-6)))


@pytest.mark.parametrize("name", ["cal_t_done", "cal_t_start", "cal_trim_b3"])
def test_missing_calibration_figure_fails(name):
    text = "\n".join(line for line in calibration_text().splitlines() if not line.startswith(name))
    with pytest.raises(MeasureError, match=name):
        forced.calibrated_code(read_values(text))


def test_failed_done_measurement_fails():
    text = calibration_text().replace("cal_t_done          =  3.890000e-05", "cal_t_done = failed")
    with pytest.raises(MeasureError):
        forced.calibrated_code(read_values(text))


# ----------------------------------------------------------------------------
# Decks against their schedules
# ----------------------------------------------------------------------------

MEAS = re.compile(r"^meas tran (t\d+_level_\d+)\s+avg v\(out\) from=([\d.]+)u\s+to=([\d.]+)u$")
TRAN = re.compile(r"^tran 10n ([\d.]+)u ")


def deck_windows(name):
    windows = {}
    for line in (ROOT / "bench" / name).read_text().splitlines():
        match = MEAS.match(line)
        if match:
            windows[match.group(1)] = (float(match.group(2)) * 1e-6, float(match.group(3)) * 1e-6)
    return windows


def test_measured_codes_are_the_written_ones():
    assert forced.CODES == stimulus.AGREEMENT_CODES


@pytest.mark.parametrize("deck", ["agreement.sp", "agreement_calibrate.sp"])
def test_each_window_lies_inside_its_level(deck):
    windows = deck_windows(deck)
    levels = stimulus.agreement_levels()
    assert len(windows) == len(levels)
    for trim, code, start, end in levels:
        low, high = windows[f"t{trim}_level_{code}"]
        assert (low, high) == pytest.approx(stimulus.window(start, end), abs=1e-12)
        assert start < low < high < end


@pytest.mark.parametrize("deck, schedule", [
    ("agreement.sp", "agreement"),
    ("agreement_calibrate.sp", "agreement_calibrate"),
])
def test_run_lasts_as_long_as_its_inputs(deck, schedule):
    stops = [float(match.group(1)) * 1e-6
             for line in (ROOT / "bench" / deck).read_text().splitlines()
             if (match := TRAN.match(line))]
    _, stop = stimulus.SCHEDULES[schedule]()
    assert stops == [pytest.approx(stop, abs=1e-12)]


def test_calibration_has_the_row_limit_after_test_falls():
    events, stop = stimulus.agreement_calibrate_schedule()
    release = max(time for time, name, level in events if name == "TEST" and level == 0)
    assert stop - release >= 128 * stimulus.PERIOD

    # TEST is taken at the edge that ends the last level
    assert release == pytest.approx(stimulus.agreement_levels()[-1][3] - stimulus.PERIOD / 2, abs=1e-12)
