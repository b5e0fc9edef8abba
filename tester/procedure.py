# ============================================================================
# procedure.py    tester sequence for the carry scan in test mode
# ============================================================================
"""Tester sequence that reads the carry step of one channel at each trim code.

Cycles count the rising CLK edges after RST_N rises. An input change listed
for cycle N is applied at the falling edge before edge N; a read listed for
cycle N samples COMP_OUT at the falling edge after edge N.
"""

from dataclasses import dataclass

PERIOD_NS = 250
SETTLE_CYCLES = 8           # reset synchroniser and the reload at the forced code
FIRST_DECISION = 5          # edges from TEST_CMP taken to the first decision
POLARITY_CYCLES = 3
RELOAD_CYCLES = 8           # end of a comparison run to the next one

TRIM_CODES = 16


class ProcedureError(ValueError):
    pass


@dataclass(frozen=True)
class Read:
    cycle: int
    code: int
    polarity: str           # "P": upper step in; "N": lower step back in


def carry_scan(channel, codes=range(TRIM_CODES), repeats=2):
    """Input changes and COMP_OUT reads for a scan of the given trim codes."""
    codes = list(codes)
    if not 0 <= channel <= 3:
        raise ProcedureError(f"no channel {channel}")
    if not codes or any(not 0 <= code < TRIM_CODES for code in codes):
        raise ProcedureError(f"trim codes out of range: {codes}")
    if repeats < 1:
        raise ProcedureError("at least one pair of comparisons a code")

    changes = [(0, "TEST", 1), (0, "ADDR", channel), (0, "TRIM_FORCE", codes[0])]
    reads = []
    cycle = SETTLE_CYCLES
    for index, code in enumerate(codes):
        changes.append((cycle, "TEST_CMP", 1))
        for pair in range(repeats):
            first = cycle + FIRST_DECISION + 2 * POLARITY_CYCLES * pair
            reads.append(Read(first, code, "P"))
            reads.append(Read(first + POLARITY_CYCLES, code, "N"))
        cycle = reads[-1].cycle + 1
        changes.append((cycle, "TEST_CMP", 0))
        if index + 1 < len(codes):
            changes.append((cycle, "TRIM_FORCE", codes[index + 1]))
        cycle += RELOAD_CYCLES
    changes.append((cycle, "TEST", 0))
    return changes, reads


def decisions_by_code(reads, levels):
    """Group COMP_OUT levels (one a read) by code; the repeats must agree."""
    if len(levels) != len(reads):
        raise ProcedureError(f"{len(levels)} readings for {len(reads)} reads")
    result = {}
    for read, level in zip(reads, levels):
        if level not in (0, 1):
            raise ProcedureError(f"COMP_OUT read {level!r} at cycle {read.cycle}")
        seen = result.setdefault(read.code, {})
        if seen.get(read.polarity, level) != level:
            raise ProcedureError(f"code {read.code} polarity {read.polarity} decisions disagree")
        seen[read.polarity] = level
    return {code: (pair["P"], pair["N"]) for code, pair in result.items()}


def final_code(decisions):
    """The code the search would keep: half the votes from code 0 up, at most 15.

    Polarity P votes when COMP_OUT is 0 (the lower step was larger), N when
    it is 1. Returns None where code 0 fails its self-test.
    """
    votes = 0
    for code in range(TRIM_CODES):
        if code not in decisions:
            raise ProcedureError(f"no decisions at code {code}")
        p_level, n_level = decisions[code]
        vote_p, vote_n = p_level == 0, n_level == 1
        if code == 0 and not (vote_p and vote_n):
            return None
        votes += vote_p + vote_n
        if not vote_p and not vote_n:
            break
    return min(votes // 2, TRIM_CODES - 1)
