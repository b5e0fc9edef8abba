# ============================================================================
# test_tester_procedure.py    carry scan replayed on the RTL in Icarus
# ============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

from tester import procedure
from tester.procedure import ProcedureError

ROOT = Path(__file__).resolve().parent.parent
STEP_MV = 2.0


def expected_code(balance, offset_mv):
    """The search of the logic bench's reference, on the channel model's carry error."""
    decisions = {}
    for code in range(procedure.TRIM_CODES):
        error = (code - balance) * STEP_MV
        decisions[code] = (int(2 * error + offset_mv > 0), int(-2 * error + offset_mv > 0))
    return procedure.final_code(decisions)


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is required")
    folder = tmp_path_factory.mktemp("procedure")
    binary = folder / "procedure.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl/padtrim_logic.sv"),
                    str(ROOT / "bench/logic/channel_model.sv"), str(ROOT / "tests/cases/procedure_tb.sv")],
                   check=True)
    return binary


def replay(binary, folder, channel, balance, offset_mv):
    changes, reads = procedure.carry_scan(channel)
    (folder / "changes.txt").write_text("".join(f"{c} {pin} {value}\n" for c, pin, value in changes))
    (folder / "reads.txt").write_text("".join(f"{read.cycle}\n" for read in reads))
    result = subprocess.run(["vvp", "-n", str(binary), f"+balance={balance}", f"+offset={offset_mv}"],
                            cwd=folder, capture_output=True, text=True, check=True)
    levels = [int(line.split()[2]) for line in result.stdout.splitlines() if line.startswith("read ")]
    return reads, levels


@pytest.mark.parametrize("balance, offset_mv", [(7.4, 0.8), (7.4, -0.8), (3.6, 0.0), (12.2, 1.5)])
def test_scan_on_rtl_finds_the_search_code(simulator, tmp_path, balance, offset_mv):
    reads, levels = replay(simulator, tmp_path, 2, balance, offset_mv)
    decisions = procedure.decisions_by_code(reads, levels)
    assert procedure.final_code(decisions) == expected_code(balance, offset_mv)


def test_scan_decisions_follow_the_carry_sign(simulator, tmp_path):
    reads, levels = replay(simulator, tmp_path, 1, 7.5, 0.0)
    decisions = procedure.decisions_by_code(reads, levels)
    assert decisions[3] == (0, 1)
    assert decisions[11] == (1, 0)


def test_final_code_counts_both_polarities():
    below = {code: (0, 1) for code in range(16)}
    assert procedure.final_code(below) == 15
    crossing = {code: ((0, 1) if code < 6 else (1, 0)) for code in range(16)}
    assert procedure.final_code(crossing) == 6
    offset = {code: ((0, 1) if code < 6 else (1, 1) if code < 8 else (1, 0)) for code in range(16)}
    assert procedure.final_code(offset) == 7


def test_failed_self_test_gives_none():
    assert procedure.final_code({code: (1, 0) for code in range(16)}) is None


def test_missing_code_fails():
    decisions = {code: (0, 1) for code in range(15)}
    with pytest.raises(ProcedureError):
        procedure.final_code(decisions)


def test_garbled_reading_fails():
    _, reads = procedure.carry_scan(0, codes=[0, 1], repeats=1)
    with pytest.raises(ProcedureError):
        procedure.decisions_by_code(reads, [0, 1, "x", 0])
    with pytest.raises(ProcedureError):
        procedure.decisions_by_code(reads, [0, 1, 0])


def test_repeats_that_disagree_fail():
    _, reads = procedure.carry_scan(0, codes=[4], repeats=2)
    with pytest.raises(ProcedureError):
        procedure.decisions_by_code(reads, [0, 1, 1, 1])


def test_bad_arguments_fail():
    with pytest.raises(ProcedureError):
        procedure.carry_scan(4)
    with pytest.raises(ProcedureError):
        procedure.carry_scan(0, codes=[16])
