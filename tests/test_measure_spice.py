# ============================================================================
# test_measure_spice.py    block decks composed for a command bench
# ============================================================================

import os

import pytest

from measure import spice
from measure.runlog import MeasureError


def write(folder, name, text):
    path = os.path.join(folder, name)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return path


@pytest.fixture
def project(tmp_path):
    root = str(tmp_path)
    write(root, "circuit/cell.spice", ".subckt cell a b\nR1 a b 1k\n.ends cell\n")
    write(root, "circuit/level.spice", ".subckt level a b\nX1 a b cell\n.ends level\n")
    netlist = write(root, "cells.spice", ".SUBCKT cell a b\nR1 a b 2k\n.ends\n")
    header = write(root, "header.spice", ".param vdd=1.8\n")
    return root, header, netlist


def test_cell_include_is_dropped_and_level_above_written_in(project):
    root, header, netlist = project
    deck = "title\n.include circuit/cell.spice\n.include circuit/level.spice\nV1 a 0 1\n.end\n"
    lines = spice.compose(deck, header, netlist, root).splitlines()
    assert lines[0] == "title"
    assert lines[1] == f".include {header}"
    assert lines[2] == f".include {netlist}"
    assert ".subckt level a b" in lines
    assert "R1 a b 1k" not in lines
    assert lines[-2:] == ["V1 a 0 1", ".end"]


def test_root_is_put_in_included_files_too(project):
    root, header, netlist = project
    write(root, "bench/logic.inc", '.model m d_cosim(sim_args=["$ROOT/build/x.vvp"])\n')
    deck = "title\n.include bench/logic.inc\n.end\n"
    assert f'"{root}/build/x.vvp"' in spice.compose(deck, header, netlist, root)


def test_missing_include_fails(project):
    root, header, netlist = project
    with pytest.raises(MeasureError, match="missing"):
        spice.compose("title\n.include circuit/none.spice\n.end\n", header, netlist, root)


def test_run_without_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        spice.run("array", "bench/array.sp")


def test_failed_deck_fails(project, tmp_path):
    root, header, netlist = project
    folder = str(tmp_path / "runs")
    deck = write(root, "bench/broken.sp", "broken\nR1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n")
    with pytest.raises(MeasureError):
        spice.run("broken", os.path.relpath(deck, spice.ROOT), folder, header, netlist)


def test_expected_measure_failure_is_let_through(project, tmp_path):
    root, header, netlist = project
    folder = str(tmp_path / "runs")
    deck = write(root, "bench/search.sp", "search\nV1 a 0 pulse(0 1 1n 1n 1n 5n 10n)\nR1 a 0 1k\n.control\n"
                 "tran 1n 20n\nlet never = -1\nmeas tran never when v(a)=5 rise=1\n"
                 "echo \"level = 1\"\n.endc\n.end\n")
    relative = os.path.relpath(deck, spice.ROOT)
    assert spice.run("search", relative, folder, header, netlist, may_fail=["never"])["level"] == 1
    with pytest.raises(MeasureError):
        spice.run("search", relative, folder, header, netlist)


def test_decks_side_by_side_keep_their_own_values_and_a_failure_fails(project, tmp_path):
    root, header, netlist = project
    folder = str(tmp_path / "runs")
    options = {"folder": folder, "header": header, "netlist": netlist}
    decks = {}
    for name, level in (("low", 1), ("high", 3)):
        deck = write(root, f"bench/{name}.sp", f"{name}\nV1 a 0 {level}\nR1 a 0 1k\n.control\nop\n"
                     f"let level = v(a)\necho \"level = $&level\"\n.endc\n.end\n")
        decks[name] = (os.path.relpath(deck, spice.ROOT), options)
    values = spice.run_side_by_side(decks)
    assert values["low"]["level"] == 1
    assert values["high"]["level"] == 3
    broken = write(root, "bench/broken.sp", "broken\nR1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n")
    decks["broken"] = (os.path.relpath(broken, spice.ROOT), options)
    with pytest.raises(MeasureError, match="broken"):
        spice.run_side_by_side(decks)
