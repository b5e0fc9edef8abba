# ============================================================================
# test_stimulus.py    bench input waveforms
# ============================================================================

from pathlib import Path

import pytest

import sys
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import stimulus  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("name", sorted(stimulus.SCHEDULES))
def test_committed_inputs_match_their_generator(name):
    committed = (ROOT / "bench" / "stimulus" / f"{name}_inputs.inc").read_text()
    assert committed == stimulus.render(name)


def test_write_sets_each_code_bit_at_a_falling_edge():
    events = stimulus.write(31e-6, 1029)
    bits = {name: level for time, name, level in events if name.startswith("CODE")}
    assert [bits[f"CODE{bit}"] for bit in range(11)] == [1, 0, 1, 0, 0, 0, 0, 0, 0, 0, 1]
    start = min(time for time, _, _ in events)
    assert (start - stimulus.CLOCK_START) % stimulus.PERIOD == pytest.approx(stimulus.PERIOD / 2)
    assert sorted(time for time, name, _ in events if name == "WE") == pytest.approx([start, start + stimulus.PERIOD])


def test_events_out_of_order_or_late_fail():
    with pytest.raises(ValueError):
        stimulus.pwl_lines([(1e-6, "WE", 1), (1e-6, "WE", 0)], 2e-6)
    with pytest.raises(ValueError):
        stimulus.pwl_lines([(3e-6, "WE", 1)], 2e-6)
    with pytest.raises(ValueError):
        stimulus.pwl_lines([(1e-6, "NOPIN", 1)], 2e-6)
