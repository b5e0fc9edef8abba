# ============================================================================
# test_measure_flow.py    flow figures from written report excerpts
# ============================================================================

import os
import shutil

import pytest

from measure import flow
from measure.runlog import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def figures(folder):
    return dict(flow.figures(folder))


@pytest.fixture
def routed(tmp_path):
    folder = tmp_path / "reports"
    shutil.copytree(os.path.join(CASES, "routed"), folder)
    return folder


def edit(folder, name, old, new):
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_clean_run():
    result = figures(os.path.join(CASES, "clean"))
    assert result["setup_slack_ns"] == pytest.approx(9.3718, abs=1e-9)
    assert result["hold_slack_ns"] == pytest.approx(0.1054, abs=1e-9)
    assert result["violations"] == 0


def test_routed_with_misses():
    result = figures(os.path.join(CASES, "routed"))
    assert result["setup_slack_ns"] == pytest.approx(-0.8125, abs=1e-9)
    assert result["hold_slack_ns"] == pytest.approx(-0.0310, abs=1e-9)
    # Two router markers, one KLayout item, three slew, one fanout, two antenna nets
    assert result["violations"] == 9


def test_router_markers_counted_once_each():
    with open(os.path.join(CASES, "routed", "5_route_drc.rpt")) as handle:
        assert flow.route_markers(handle.read()) == 2
    assert flow.route_markers("") == 0


def test_klayout_items_counted():
    with open(os.path.join(CASES, "routed", "6_drc.lyrdb")) as handle:
        assert flow.klayout_items(handle.read()) == 1


# ----------------------------------------------------------------------------
# Worst of the two corners, in either order
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(routed, first, second):
    lines = [
        f"{first} setup_slack_ns 3.0000",
        f"{first} hold_slack_ns  0.2000",
        f"{second} setup_slack_ns 1.5000",
        f"{second} hold_slack_ns  0.4000",
        "max_slew_violations 0",
        "max_capacitance_violations 0",
        "max_fanout_violations 0",
        "antenna_nets 0",
    ]
    (routed / "6_final_checks.rpt").write_text("\n".join(lines) + "\n")
    result = figures(routed)
    assert result["setup_slack_ns"] == pytest.approx(1.5, abs=1e-9)
    assert result["hold_slack_ns"] == pytest.approx(0.2, abs=1e-9)


def test_worst_taken_when_lines_are_reordered(routed):
    path = routed / "6_final_checks.rpt"
    path.write_text("\n".join(reversed(path.read_text().splitlines())) + "\n")
    result = figures(routed)
    assert result["setup_slack_ns"] == pytest.approx(-0.8125, abs=1e-9)
    assert result["hold_slack_ns"] == pytest.approx(-0.0310, abs=1e-9)


def test_negative_slack_stays_negative(routed):
    edit(routed, "6_final_checks.rpt", "fast   hold_slack_ns  -0.0310", "fast   hold_slack_ns  -2.5000")
    assert figures(routed)["hold_slack_ns"] == pytest.approx(-2.5, abs=1e-9)


# ----------------------------------------------------------------------------
# Missing or garbled reports
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["6_final_checks.rpt", "5_route_drc.rpt", "6_drc.lyrdb"])
def test_missing_report_fails(routed, name):
    (routed / name).unlink()
    with pytest.raises(MeasureError):
        flow.figures(routed)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        flow.figures(tmp_path / "nowhere")


@pytest.mark.parametrize("old, new", [
    ("slow   setup_slack_ns -0.8125\n", ""),
    ("fast   hold_slack_ns  -0.0310\n", ""),
    ("antenna_nets               2\n", ""),
    ("-0.8125", "-0.8l25"),
    ("-0.8125", "INF"),
    ("-0.8125", "1e30"),
    ("antenna_nets               2", "antenna_nets               two"),
    ("slow   hold_slack_ns", "typical hold_slack_ns"),
    ("max_fanout_violations      1", "max_fanout_violations      1\nmax_fanout_violations      0"),
    ("fast   setup_slack_ns 4.2500", "fast   setup_slack_ns 4.2500\nfast   setup_slack_ns 5.0000"),
    ("antenna_nets               2", "antenna_nets               2\nError: report stopped"),
])
def test_garbled_final_checks_fail(routed, old, new):
    edit(routed, "6_final_checks.rpt", old, new)
    with pytest.raises(MeasureError):
        flow.figures(routed)


def test_garbled_route_report_fails(routed):
    (routed / "5_route_drc.rpt").write_text("Segmentation fault\n")
    with pytest.raises(MeasureError):
        flow.figures(routed)


@pytest.mark.parametrize("old, new", [
    (" </items>\n</report-database>\n", ""),
    (" <items>", " <entries>"),
])
def test_garbled_klayout_database_fails(routed, old, new):
    if new:
        edit(routed, "6_drc.lyrdb", " </items>", " </entries>")
    edit(routed, "6_drc.lyrdb", old, new)
    with pytest.raises(MeasureError):
        flow.figures(routed)


def test_main_fails_on_a_missing_report(routed, capsys):
    (routed / "6_drc.lyrdb").unlink()
    assert flow.main(["flow", str(routed)]) == 1
    assert capsys.readouterr().out == ""


def test_main_prints_three_lines(capsys):
    assert flow.main(["flow", os.path.join(CASES, "clean")]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 9.3718",
        "hold_slack_ns = 0.1054",
        "violations = 0",
    ]
