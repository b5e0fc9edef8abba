# ============================================================================
# test_measure_coupling.py    calibration coupling error on known netlists
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure import coupling
from measure.runlog import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CORE = (ROOT / "tests" / "cases" / "coupling_core.spice").read_text()
Y_SWING = 0.4 * 49 / 7.79 ** 2
OWN_COUPLINGS = "C0 xs5_hon b8 0.2f\nC3 tch X 0.1f\n"


def with_couplings(*lines, text=CORE):
    """The stand-in core with its own two coupling lines replaced by these."""
    assert OWN_COUPLINGS in text
    return text.replace(OWN_COUPLINGS, "".join(line + "\n" for line in lines))


def error_of(text):
    return coupling.figures(text)[0]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_stand_in_gives_hand_computed_error():
    assert error_of(CORE) == pytest.approx(0.334608, abs=1e-6)
    assert error_of(CORE) == pytest.approx((0.2 * 1.98 + 0.1 * Y_SWING) / 1.28, rel=1e-9)


def test_one_driver_capacitor():
    assert error_of(with_couplings("C0 xs5_hon b8 0.2f")) == pytest.approx(0.2 * 1.98 / 1.28, rel=1e-9)


def test_half_plate_into_x_at_y_swing():
    assert error_of(with_couplings("C3 tch X 0.1f")) == pytest.approx(0.1 * Y_SWING / 1.28, rel=1e-9)
    assert error_of(with_couplings("C3 X tch 0.5f")) == pytest.approx(0.5 * Y_SWING / 1.28, rel=1e-9)


def test_half_plate_into_floating_bits_at_y_swing():
    assert error_of(with_couplings("C3 tch b6 0.3f")) == pytest.approx(0.3 * Y_SWING / 1.28, rel=1e-9)
    assert error_of(with_couplings("C3 b10 tch 0.3f")) == pytest.approx(0.3 * Y_SWING / 1.28, rel=1e-9)


def test_y_swing_from_unit_and_bridge():
    assert coupling.figures(CORE)[1] == pytest.approx(Y_SWING, rel=1e-9)
    assert error_of(with_couplings("C0 Y b6 0.5f")) == pytest.approx(0.5 * Y_SWING / 1.28, rel=1e-9)


def test_plate_and_control_swings_not_exchanged():
    plate = error_of(with_couplings("C0 b3 b7 0.3f"))
    control = error_of(with_couplings("C0 D2 b9 0.3f"))
    assert plate == pytest.approx(0.3 * 0.4 / 1.28, rel=1e-9)
    assert control == pytest.approx(0.3 * 1.98 / 1.28, rel=1e-9)


def test_node_order_does_not_matter():
    assert error_of(with_couplings("C0 b8 xs5_hon 0.2f", "C3 X tch 0.1f")) == pytest.approx(error_of(CORE), rel=1e-12)


def test_contributions_add():
    both = error_of(with_couplings("C0 b3 b7 0.3f", "C9 D2 b9 0.3f"))
    assert both == pytest.approx(0.3 * (0.4 + 1.98) / 1.28, rel=1e-9)


def test_units_of_values():
    assert error_of(with_couplings("C0 xs5_hon b8 2e-16", "C3 tch X 1e-16")) == pytest.approx(error_of(CORE), rel=1e-9)
    assert error_of(with_couplings("C0 xs5_hon b8 200a", "C3 tch X 100a")) == pytest.approx(error_of(CORE), rel=1e-9)


# ----------------------------------------------------------------------------
# What counts
# ----------------------------------------------------------------------------

def test_still_nets_do_not_count():
    text = with_couplings("C0 VSS b8 1f", "C8 D8 b8 1f", "C9 xs8_hon b8 1f", "C10 X b6 1f", "C11 b6 b7 1f")
    assert error_of(text) == 0.0


def test_half_plate_control_and_switch_do_not_count():
    text = with_couplings("C0 TH b8 1f", "C8 xsch_hon b8 1f", "C9 xsch_ehb X 1f", "C10 TH X 1f")
    assert error_of(text) == 0.0


def test_only_the_termination_and_half_plate_count_into_x():
    assert error_of(with_couplings("C0 b3 X 0.2f")) == 0.0
    assert error_of(with_couplings("C0 tc0 X 0.2f")) == 0.0
    assert error_of(with_couplings("C0 bt X 0.2f")) == pytest.approx(0.2 * 0.4 / 1.28, rel=1e-9)
    assert error_of(with_couplings("C0 X xst_hon 0.2f")) == pytest.approx(0.2 * 1.98 / 1.28, rel=1e-9)


def test_unknown_net_counts_at_full_swing():
    assert error_of(with_couplings("C0 a_12_34# b10 0.1f")) == pytest.approx(0.1 * 1.98 / 1.28, rel=1e-9)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_floating_net_fails():
    text = CORE.replace("X4 X b9 sky130_fd_pr__cap_mim_m3_1 w=7 l=7\n", "")
    with pytest.raises(MeasureError, match="b9"):
        coupling.figures(text)


def test_missing_half_plate_fails():
    text = with_couplings("C0 xs5_hon b8 0.2f").replace("X10 tch VSS", "X10 tcx VSS").replace("C4 tch", "C4 tcx")
    with pytest.raises(MeasureError, match="tch"):
        coupling.figures(text)


def test_missing_bridge_fails():
    with pytest.raises(MeasureError, match="bridge"):
        coupling.figures(CORE.replace("X8 X Y sky130", "X8 X b4 sky130"))


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        coupling.figures(with_couplings("C0 xs5_hon b8 lots"))


def test_missing_subcircuit_fails():
    with pytest.raises(MeasureError):
        coupling.figures(CORE.replace(".ends padtrim_core", ""))


def test_missing_netlist_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_NETLIST=str(tmp_path / "none.spice"))
    result = subprocess.run([sys.executable, "-m", "measure.coupling"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "error_lsb" not in result.stdout


def test_command_prints_figure(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(CORE)
    environment = dict(os.environ, SIGNOFF_NETLIST=str(netlist))
    result = subprocess.run([sys.executable, "-m", "measure.coupling"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "error_lsb = 0.334608" in result.stdout
