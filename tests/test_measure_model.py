# ============================================================================
# test_measure_model.py    model bench figures on known arrays
# ============================================================================

import pytest

from measure import blocks
from measure import model as bench
from model.padtrim_model import Array, Comparator, Leakage

# A power of two (114 fF), so that the sums of the array are exact
CU      = 2.0 ** -43
QUIET   = Comparator(offset=0.0, noise=0.0)
NO_LEAK = Leakage(x_low=0.0, x_high=0.0, x_low_level=0.2, x_high_level=0.6, y=0.0)


def centring(balance):
    """Binary units, a trim table of t = Cb/2 a code, a plate of t/2, and Cp,Y for the balance."""
    return dict(
        upper=tuple(CU * 2 ** bit for bit in range(6)),
        lower=tuple(CU * 2 ** bit for bit in range(5)),
        termination=CU,
        bridge=1.25 * CU,
        parasitic_x=2.0 * CU,
        parasitic_y=(38.75 - 32 - 0.625 * balance) * CU,
        trim=tuple(0.625 * code * CU for code in range(16)),
        parasitic_x_calibration=0.5 * CU,
        half_plate=0.3125 * CU,
    )


def carry_lsb(upper_weight, lower_weight):
    """Every carry of binary units: one upper unit less 31 lower ones, in endpoint LSB."""
    lsb = (63 * upper_weight + 31 * lower_weight) / 2047
    return (upper_weight - 31 * lower_weight) / lsb - 1.0


@pytest.mark.parametrize("balance, code, votes", [(7.3, 7, 15), (7.7, 8, 16)])
def test_residual_beside_the_final_code(balance, code, votes):
    lines = bench.figures(Array(**centring(balance)), QUIET, NO_LEAK, 1)
    names = [name for name, _ in lines]
    assert len(names) == len(set(names))
    printed = dict(lines)

    # C_YY is 40 Cu at the balance, t = 0.625 Cu a code
    step = carry_lsb(40 + 0.625 * (8 - balance), 1.25) - carry_lsb(40 + 0.625 * (7 - balance), 1.25)
    assert printed["trim_code"] == code
    assert printed["votes"] == votes
    assert printed["balance_code"] == pytest.approx(balance, abs=0.01)
    assert printed["residual_steps"] == pytest.approx(code - balance, abs=0.01)
    assert printed["residual_lsb"] == pytest.approx((code - balance) * step, abs=0.005)
    assert printed["plate_step_codes"] == pytest.approx(0.5, abs=0.01)
    assert printed["half_plate_ff"] == pytest.approx(0.3125 * CU * 1e15, rel=1e-12)


def test_block_parameters_take_the_plate_from_the_array_bench(monkeypatch):
    # A dictionary built here stands in for the array bench's parameters
    values = {"array": {}}
    leakage = dict(x_low=0.0, x_high=0.0, x_low_level=0.2, x_high_level=0.6, y=0.0)
    monkeypatch.setattr(blocks, "leakage_parameters", lambda _: leakage)
    monkeypatch.setattr(blocks, "array_parameters", lambda _: centring(7.3))
    array, comparator, _ = bench.block_parameters(values, comparator_too=False)
    assert array.half_plate == 0.3125 * CU and comparator is None

    without = centring(7.3)
    del without["half_plate"]
    monkeypatch.setattr(blocks, "array_parameters", lambda _: without)
    with pytest.raises(TypeError):
        bench.block_parameters(values, comparator_too=False)
