# ============================================================================
# test_measure_channel.py    channel bench figures on known levels
# ============================================================================

import pytest

from measure import channel
from measure.runlog import MeasureError, read_values
from model import linearity
from model.linearity import ModelError

LSB = 0.375e-3
OFFSET = 0.4


def ideal_levels(errors=None):
    errors = errors or {}
    codes = [0, 2047] + [code for carry in linearity.CARRIES for code in (carry - 1, carry)]
    return {code: OFFSET + (code + errors.get(code, 0.0)) * LSB for code in codes}


def log_text(levels, t_done=20e-6, bits=(1.8, 0.0, 0.0, 1.8)):
    lines = [
        "t_reset             =  4.0630e-06 targ=  4.0630e-06 trig=  0.0000e+00",
        f"t_done              =  {t_done:.4e} targ=  {t_done:.4e} trig=  0.0000e+00",
        "t_first_level = 32.1e-6",
    ]
    lines += [f"trim_b{bit} = {level}" for bit, level in enumerate(bits)]
    lines += [f"level_{code:<6d} =  {value:.9e} from=  3.2e-05 to=  3.2e-05" for code, value in levels.items()]
    return "\n".join(lines) + "\n"


def figures_of(text):
    return dict_of_lists(channel.figures(read_values(text)))


def dict_of_lists(lines):
    result = {}
    for name, value in lines:
        result.setdefault(name, []).append(value)
    return result


def test_ideal_levels_give_zero_error():
    result = figures_of(log_text(ideal_levels()))
    assert result["carry_dnl_lsb"] == pytest.approx([0.0] * 6, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx([0.0], abs=1e-9)
    assert result["lsb_uv"][0] == pytest.approx(375.0)
    assert result["span_v"][0] == pytest.approx(2047 * LSB)
    assert result["trim_code"] == [9]
    assert result["cal_cycles"][0] == pytest.approx((20e-6 - 4.063e-6) / 250e-9)


def test_carry_step_sign_and_size():
    # Code 1024 half an LSB high: the step into it is +0.5, INL there +0.5
    result = figures_of(log_text(ideal_levels({1024: 0.5})))
    assert result["carry_dnl_lsb"][5] == pytest.approx(0.5, abs=1e-6)
    assert result["carry_dnl_lsb"][:5] == pytest.approx([0.0] * 5, abs=1e-6)
    assert result["inl_lsb"][0] == pytest.approx(0.5, abs=1e-6)


def test_worst_inl_kept_with_its_sign_in_both_orders():
    low_first = figures_of(log_text(ideal_levels({63: -0.8, 511: 0.3})))
    high_first = figures_of(log_text(ideal_levels({63: 0.3, 511: -0.8})))
    assert low_first["inl_lsb"][0] == pytest.approx(-0.8, abs=1e-6)
    assert high_first["inl_lsb"][0] == pytest.approx(-0.8, abs=1e-6)
    larger_positive = figures_of(log_text(ideal_levels({63: -0.3, 511: 0.9})))
    assert larger_positive["inl_lsb"][0] == pytest.approx(0.9, abs=1e-6)


def test_trim_bits_weighted_by_position():
    result = figures_of(log_text(ideal_levels(), bits=(0.0, 1.7, 1.7, 0.0)))
    assert result["trim_code"] == [6]


def test_missing_level_fails():
    levels = ideal_levels()
    del levels[511]
    with pytest.raises(ModelError):
        figures_of(log_text(levels))


def test_missing_endpoint_fails():
    levels = ideal_levels()
    del levels[2047]
    with pytest.raises(ModelError):
        figures_of(log_text(levels))


def test_garbled_value_fails():
    text = log_text(ideal_levels()).replace("level_64     =  ", "level_64     =  nan")
    with pytest.raises(MeasureError):
        read_values(text)


def test_done_after_first_level_fails():
    with pytest.raises(MeasureError):
        figures_of(log_text(ideal_levels(), t_done=33e-6))


def test_value_printed_twice_fails():
    text = log_text(ideal_levels()) + "level_0 = 0.4\n"
    with pytest.raises(MeasureError):
        read_values(text)


def test_inverted_span_fails():
    levels = {code: OFFSET - code * LSB for code in ideal_levels()}
    with pytest.raises(ModelError):
        figures_of(log_text(levels))


def test_linearity_error_is_a_failed_measurement(tmp_path, monkeypatch, capsys):
    levels = {code: OFFSET - code * LSB for code in ideal_levels()}
    (tmp_path / "run.log").write_text(log_text(levels))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert channel.main() == 1
    captured = capsys.readouterr()
    assert "channel measurement failed: span" in captured.err
    assert captured.out == ""
