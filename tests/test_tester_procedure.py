# ============================================================================
# test_tester_procedure.py    tester sequences on the RTL, and their windows
# ============================================================================

import math
import shutil
import subprocess
from pathlib import Path

import pytest

from measure import blocks
from measure.runlog import read_values
from model import padtrim_model as model
from tester import procedure
from tester.procedure import ProcedureError

ROOT = Path(__file__).resolve().parent.parent
RECORDED = ROOT / "tests" / "cases" / "agreement_tt"
STEP_MV = 2.0


def expected_decisions(code, balance, offset_mv):
    """COMP_OUT of P and N at a forced code on the channel model, P half a code up."""
    error = (code - balance) * STEP_MV
    return int(2 * (error + 0.5 * STEP_MV) + offset_mv > 0), int(-2 * error + offset_mv > 0)


def expected_code(balance, offset_mv):
    """The search of the logic bench's reference, on the channel model's carry error."""
    return procedure.final_code({code: expected_decisions(code, balance, offset_mv)
                                 for code in range(procedure.TRIM_CODES)})


def recorded(name):
    return read_values((RECORDED / f"{name}.txt").read_text())


def parameters():
    array = model.Array(**blocks.array_parameters(recorded("array")))
    comparator = model.Comparator(**blocks.comparator_parameters(recorded("offset"), recorded("noise")))
    return array, comparator


def compile_bench(folder, bench):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is required")
    binary = folder / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl/padtrim_logic.sv"),
                    str(ROOT / "bench/logic/channel_model.sv"), str(ROOT / bench)], check=True)
    return binary


def write_changes(folder, changes):
    (folder / "changes.txt").write_text("".join(f"{c} {pin} {value}\n" for c, pin, value in changes))


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("procedure"), "tests/cases/procedure_tb.sv")


@pytest.fixture(scope="module")
def atest_simulator(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("atest"), "tests/cases/tester/atest_tb.sv")


def replay(binary, folder, channel, balance, offset_mv):
    changes, reads = procedure.carry_scan(channel)
    write_changes(folder, changes)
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


def test_scan_reads_polarity_p_half_a_code_up(simulator, tmp_path):
    # Balance 7.3: at code 7 P, with the plate, already sees the upper step
    # at least as large while N still votes, so the count rounds down to 7
    reads, levels = replay(simulator, tmp_path, 0, 7.3, 0.0)
    decisions = procedure.decisions_by_code(reads, levels)
    assert [decisions[code] for code in (6, 7, 8)] == [(0, 1), (1, 1), (1, 0)]
    assert decisions[7] == expected_decisions(7, 7.3, 0.0)
    assert procedure.final_code(decisions) == 7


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
        procedure.decisions_by_code(reads, [0, 1, None, 0])


def test_missing_comp_out_read_fails():
    _, reads = procedure.carry_scan(0, codes=[0, 1], repeats=1)
    with pytest.raises(ProcedureError):
        procedure.decisions_by_code(reads, [0, 1, 0])
    with pytest.raises(ProcedureError):
        procedure.decisions_by_code(reads[:-1], [0, 1, 0])


@pytest.mark.parametrize("p_levels, n_levels, expected", [
    ((0, 0, 1), (1, 1, 0), (0, 1)),
    ((1, 0, 0), (0, 1, 1), (0, 1)),
    ((1, 1, 0), (0, 0, 1), (1, 0)),
    ((0, 1, 1), (1, 0, 0), (1, 0)),
])
def test_majority_of_unequal_repeats(p_levels, n_levels, expected):
    _, reads = procedure.carry_scan(0, codes=[4], repeats=3)
    levels = [level for pair in zip(p_levels, n_levels) for level in pair]
    assert [read.polarity for read in reads] == ["P", "N"] * 3
    assert procedure.decisions_by_code(reads, levels) == {4: expected}


def test_even_count_of_repeats_fails():
    with pytest.raises(ProcedureError):
        procedure.carry_scan(0, codes=[4], repeats=2)
    _, reads = procedure.carry_scan(0, codes=[4], repeats=3)
    with pytest.raises(ProcedureError):
        procedure.decisions_by_code(reads[:4], [0, 1, 0, 1])
    with pytest.raises(ProcedureError):
        procedure.decisions_by_code(reads[:5], [0, 1, 0, 1, 0])


def test_bad_arguments_fail():
    with pytest.raises(ProcedureError):
        procedure.carry_scan(4)
    with pytest.raises(ProcedureError):
        procedure.carry_scan(0, codes=[16])
    with pytest.raises(ProcedureError):
        procedure.atest_scan(4, [0])
    with pytest.raises(ProcedureError):
        procedure.atest_scan(0, [16])


# ----------------------------------------------------------------------------
# Final trim code against the model
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code, accepted", [(8, True), (7, True), (9, True), (6, False), (10, False),
                                            (None, False)])
def test_final_code_within_one_code_of_the_model(code, accepted):
    assert procedure.final_code_accepted(code, 8) is accepted


def test_part_one_code_from_the_model_passes_and_two_fail():
    # The model's balance of the recorded values is 7.13, which the search
    # with the half-step plate rounds to 7
    array, comparator = parameters()
    model_code = procedure.model_final_code(array, comparator)
    assert model.balance_code(array) == pytest.approx(7.13, abs=0.01)
    assert model_code == 7
    for shift, accepted in ((-1, True), (1, True), (-2, False), (2, False)):
        crossing = {code: ((0, 1) if code < model_code + shift else (1, 0)) for code in range(16)}
        part_code = procedure.final_code(crossing)
        assert part_code == model_code + shift
        assert procedure.final_code_accepted(part_code, model_code) is accepted


# ----------------------------------------------------------------------------
# ATEST windows
# ----------------------------------------------------------------------------

BUFFER_OFFSET_V = 5e-3      # not in the model; cancels in every window


def model_part(array, reads, offset=BUFFER_OFFSET_V):
    """ATEST readings of a part that is the model, behind a buffer with an offset."""
    values = []
    for read in reads:
        (x,) = model.levels(array, read.trim, [read.code])
        values.append(procedure.BUFFER_GAIN * x + offset)
    return values


# The recorded run's forced trim codes; code 8 lies within one of the
# model's final code, so it takes the spread after trim
RECORDED_TRIMS = [0, 8]


@pytest.fixture(scope="module")
def windows():
    array, comparator = parameters()
    model_code = procedure.model_final_code(array, comparator)
    assert procedure.final_code_accepted(RECORDED_TRIMS[1], model_code)
    _, reads = procedure.atest_scan(1, RECORDED_TRIMS)
    return array, reads, procedure.atest_windows(array, RECORDED_TRIMS, model_code)


def failed(verdicts):
    return [verdict.window.name for verdict in verdicts if not verdict.passed]


def recorded_spectrum(corner):
    frequencies, densities = [], []
    for line in (ROOT / "tests" / "cases" / "tester" / f"buffer_noise_{corner}.txt").read_text().splitlines():
        if line.startswith("*"):
            continue
        frequency, density = (float(word) for word in line.split())
        frequencies.append(frequency)
        densities.append(density)
    return frequencies, densities


def test_noise_share_of_the_recorded_spectra():
    shares = {corner: procedure.difference_noise_share(*recorded_spectrum(corner)) for corner in ("tt", "ff")}
    assert shares["tt"] == pytest.approx(0.412, abs=1e-3)
    assert shares["ff"] == pytest.approx(0.402, abs=1e-3)
    assert procedure.DIFFERENCE_NOISE_SHARE >= max(shares.values())


def test_noise_share_of_a_flat_spectrum():
    # Two independent 20 us averages: sqrt(2 / (2 x 20 us) / 1 MHz) of the band's rms
    frequencies = [10 * 10 ** (index / 200) for index in range(1001)]
    share = procedure.difference_noise_share(frequencies, [1e-7] * len(frequencies))
    assert share == pytest.approx(math.sqrt(1.0 / (20e-6 * 1e6)), rel=0.01)


def test_garbled_spectrum_fails():
    with pytest.raises(ProcedureError):
        procedure.difference_noise_share([10.0, 100.0], [1e-7])
    with pytest.raises(ProcedureError):
        procedure.difference_noise_share([100.0, 10.0], [1e-7, 1e-7])
    with pytest.raises(ProcedureError):
        procedure.difference_noise_share([10.0, 100.0], [0.0, 0.0])


def test_noise_and_droop_terms():
    assert procedure.AVERAGE_TIME == pytest.approx(20e-6)
    assert procedure.SPACING_TIME == pytest.approx(22.25e-6)
    # 4 sigma: 0.413 of the 134.9 uV rms at ff
    assert procedure.difference_noise() == pytest.approx(222.9e-6, rel=1e-3)
    assert procedure.HOLD_TIME == pytest.approx(46.25e-6)
    assert procedure.hold_droop_lsb() == pytest.approx(0.02405, rel=2e-3)


def test_expected_differences_follow_the_model_carries(windows):
    array, _, found = windows
    for trim in (0, 8):
        carries = model.carry_dnl(array, trim)
        x = model.levels(array, trim, (0, 2047))
        lsb = procedure.BUFFER_GAIN * (x[1] - x[0]) / 2047
        for window in (window for window in found if window.trim == trim):
            assert window.expected / lsb == pytest.approx(1.0 + carries[window.second_code], abs=1e-6)
    before = next(window for window in found if window.name == "trim 0 code 31 to 32")
    after = next(window for window in found if window.name == "trim 8 code 31 to 32")
    assert before.expected == pytest.approx(-1243e-6, abs=2e-6)
    assert after.expected == pytest.approx(528e-6, abs=2e-6)


def test_window_tolerance_is_spread_noise_and_droop(windows):
    array, _, found = windows
    x = model.levels(array, 0, (0, 2047))
    lsb = procedure.BUFFER_GAIN * (x[1] - x[0]) / 2047
    before = next(window for window in found if window.name == "trim 0 code 31 to 32")
    carry = model.carry_dnl(array, 0)[32]
    spread = max(carry + 4.71, -3.88 - carry)
    assert spread == pytest.approx(0.470, abs=1e-3)
    expected = (spread + procedure.hold_droop_lsb()) * lsb + procedure.difference_noise()
    assert before.tolerance == pytest.approx(expected, rel=1e-9)


def test_model_part_with_buffer_offset_passes(windows):
    array, reads, found = windows
    verdicts = procedure.judge_atest(found, procedure.atest_readings(reads, model_part(array, reads)))
    assert len(verdicts) == 12 and not failed(verdicts)


def test_recorded_forced_trim_run_passes(windows):
    # OUT of the transistor channel, averaged over 140 ns at each forced code in
    # the agreement bench's recorded run, in place of 20 us ATEST readings
    _, reads, found = windows
    levels = recorded("channel")
    values = [levels[f"t{read.trim}_level_{read.code}"] for read in reads]
    verdicts = procedure.judge_atest(found, procedure.atest_readings(reads, values))
    assert not failed(verdicts)
    assert max(abs(verdict.measured - verdict.window.expected) for verdict in verdicts) < 10e-6


def test_window_with_the_wrong_sign_fails(windows):
    array, reads, found = windows
    for trim in (0, 8):
        readings = procedure.atest_readings(reads, model_part(array, reads))
        readings[(trim, 63)], readings[(trim, 64)] = readings[(trim, 64)], readings[(trim, 63)]
        assert failed(procedure.judge_atest(found, readings)) == [f"trim {trim} code 63 to 64"]


def test_factor_of_two_in_a_reading_fails(windows):
    array, reads, found = windows
    readings = procedure.atest_readings(reads, model_part(array, reads))
    readings[(0, 512)] *= 2
    assert failed(procedure.judge_atest(found, readings)) == ["trim 0 code 511 to 512"]

    # a buffer gain of 4 in place of 2 doubles every difference
    doubled = procedure.atest_readings(reads, [2 * value for value in model_part(array, reads)])
    assert failed(procedure.judge_atest(found, doubled))[:6] == [f"trim 0 code {carry - 1} to {carry}"
                                                                 for carry in procedure.CARRIES]


def test_carry_at_the_seeded_extremes_passes_and_beyond_fails(windows):
    array, reads, found = windows
    window = next(window for window in found if window.name == "trim 0 code 255 to 256")
    x = model.levels(array, 0, (0, 2047))
    lsb = procedure.BUFFER_GAIN * (x[1] - x[0]) / 2047
    steps = [((1.0 - 4.71) * lsb, True), ((1.0 - 3.88) * lsb, True)]
    for side in (-1, 1):
        steps.append((window.expected + side * (window.tolerance - 0.05 * lsb), True))
        steps.append((window.expected + side * (window.tolerance + 0.05 * lsb), False))
    for step, passed in steps:
        readings = procedure.atest_readings(reads, model_part(array, reads))
        readings[(0, 256)] = readings[(0, 255)] + step
        assert procedure.judge_atest([window], readings)[0].passed is passed


def test_missing_atest_read_fails(windows):
    array, reads, found = windows
    values = model_part(array, reads)
    with pytest.raises(ProcedureError):
        procedure.atest_readings(reads, values[:-1])
    for garbled in (None, float("nan"), "0.4"):
        with pytest.raises(ProcedureError):
            procedure.atest_readings(reads, values[:5] + [garbled] + values[6:])
    readings = procedure.atest_readings(reads, values)
    del readings[(8, 1024)]
    with pytest.raises(ProcedureError):
        procedure.judge_atest(found, readings)


def test_no_window_away_from_the_model_code():
    array, _ = parameters()
    with pytest.raises(ProcedureError):
        procedure.atest_windows(array, [4], 8)


def test_atest_scan_on_rtl_holds_each_code_through_its_reading(atest_simulator, tmp_path):
    trims = [0, 8]
    changes, reads = procedure.atest_scan(2, trims)
    write_changes(tmp_path, changes)
    (tmp_path / "reads.txt").write_text("".join(f"{read.first_cycle} {read.last_cycle}\n" for read in reads))
    result = subprocess.run(["vvp", "-n", str(atest_simulator)], cwd=tmp_path, capture_output=True,
                            text=True, check=True)
    held = {}
    for line in result.stdout.splitlines():
        if line.startswith("hold "):
            first, cycle, *state = (int(word) for word in line.split()[1:])
            held.setdefault(first, []).append((cycle, tuple(state)))

    assert len(reads) == 24
    for read in reads:
        samples = held[read.first_cycle]
        assert [cycle for cycle, _ in samples] == list(range(read.first_cycle, read.last_cycle + 1))
        # plates at the code, trim forced, no reset, bus switch and test switch on, no comparison,
        # half-step plate parked
        assert {state for _, state in samples} == {(read.code, read.trim, 0, 1, 1, 0, 0)}

    refreshes = [cycle for cycle, pin, value in changes if pin == "REFRESH" and value == 1]
    for refresh, second in zip(refreshes, reads[1::2]):
        assert second.last_cycle - refresh == procedure.HOLD_CYCLES
