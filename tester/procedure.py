# ============================================================================
# procedure.py    tester sequences and windows in test mode
# ============================================================================
"""Tester sequences for one channel in test mode, and the windows they are judged by.

Cycles count the rising CLK edges after RST_N rises. An input change listed
for cycle N is applied at the falling edge before edge N; a COMP_OUT read
listed for cycle N samples COMP_OUT at the falling edge after edge N. An
ATEST reading averages ATEST from the falling edge after its first cycle to
the falling edge after its last.
"""

import math
import numbers
import random
from dataclasses import dataclass

from model import padtrim_model

PERIOD_NS = 250
SETTLE_CYCLES = 8           # reset synchroniser and the reload at the forced code
FIRST_DECISION = 5          # edges from TEST_CMP taken to the first decision
POLARITY_CYCLES = 3
RELOAD_CYCLES = 8           # end of a comparison run, or a new forced code, to the next step

TRIM_CODES = 16
CARRIES = padtrim_model.CARRIES
FULL_SCALE = padtrim_model.FULL_SCALE


class ProcedureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Carry scan on COMP_OUT
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Read:
    cycle: int
    code: int
    polarity: str           # "P": upper step in, half-step plate on Y; "N": lower step back in


def carry_scan(channel, codes=range(TRIM_CODES), repeats=3):
    """Input changes and COMP_OUT reads for a scan of the given trim codes."""
    codes = list(codes)
    _check_channel(channel)
    if not codes or any(not 0 <= code < TRIM_CODES for code in codes):
        raise ProcedureError(f"trim codes out of range: {codes}")
    if repeats < 1 or repeats % 2 == 0:
        raise ProcedureError(f"the repeats of each comparison must be an odd count, not {repeats}")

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
    """COMP_OUT levels (one a read) grouped by code, each polarity by its majority.

    A decision next to its crossing can flip with the comparator's noise, so
    a part is judged by the majority of an odd number of repeats rather than
    rejected for repeats that disagree.
    """
    if len(levels) != len(reads):
        raise ProcedureError(f"{len(levels)} readings for {len(reads)} reads")
    counts = {}
    for read, level in zip(reads, levels):
        if isinstance(level, bool) or level not in (0, 1):
            raise ProcedureError(f"COMP_OUT read {level!r} at cycle {read.cycle}")
        counts.setdefault(read.code, {}).setdefault(read.polarity, []).append(level)

    result = {}
    for code, polarities in counts.items():
        if set(polarities) != {"P", "N"}:
            raise ProcedureError(f"code {code} was read in polarities {sorted(polarities)} only")
        majority = []
        for polarity in ("P", "N"):
            seen = polarities[polarity]
            if len(seen) % 2 == 0:
                raise ProcedureError(f"code {code} polarity {polarity} has {len(seen)} decisions, "
                                     f"not an odd count")
            majority.append(int(2 * sum(seen) > len(seen)))
        result[code] = tuple(majority)
    return result


def final_code(decisions):
    """The code the search would keep: half the votes from code 0 up, at most 15.

    A comparison run repeats both polarities at the forced code as the search
    does, polarity P with the half-step plate on Y, so P decides half a code
    up and the count rounds to the nearest code as the search's does.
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


# ----------------------------------------------------------------------------
# Final trim code against the model
# ----------------------------------------------------------------------------

FINAL_CODE_TOLERANCE = 1
MODEL_SEED = 0


def model_final_code(array, comparator, seed=MODEL_SEED):
    """Final trim code of the model's search, with its comparator noise drawn from seed."""
    result = padtrim_model.search(array, comparator, random.Random(seed))
    if result.failed:
        raise ProcedureError(f"the model's own search fails at trim code {result.final_code}")
    return result.final_code


def final_code_accepted(code, model_code):
    """A part's final trim code passes within one code of the model's."""
    if code is None:
        return False
    return abs(code - model_code) <= FINAL_CODE_TOLERANCE


# ----------------------------------------------------------------------------
# ATEST readings
# ----------------------------------------------------------------------------

# The buffer's offset is not in the model, so ATEST is judged only on
# differences of two readings taken back to back after one refresh, where the
# offset cancels.
AVERAGE_CYCLES = 80         # 20 us boxcar a reading
WRITE_SETTLE_CYCLES = 8     # 2 us; full-scale settling is at most 1 us
REFRESH_CYCLES = 8          # REFRESH for one cycle, then the 4-cycle reload
SPACING_CYCLES = WRITE_SETTLE_CYCLES + AVERAGE_CYCLES + 1
HOLD_CYCLES = REFRESH_CYCLES + WRITE_SETTLE_CYCLES + AVERAGE_CYCLES + SPACING_CYCLES
AVERAGE_TIME = AVERAGE_CYCLES * PERIOD_NS * 1e-9
SPACING_TIME = SPACING_CYCLES * PERIOD_NS * 1e-9
HOLD_TIME = HOLD_CYCLES * PERIOD_NS * 1e-9
BUFFER_GAIN = 2.0

# Output noise from the noise bench (output_uv, .noise of the buffer from
# 10 Hz to 1 MHz): 126.5 uV rms at tt and 134.9 at ff. Its power density
# falls nearly as 1/f up to 100 kHz, so scaling the rms by the square root of
# the averaging bandwidth would come out 1.8 times low. The spectra at tt
# and ff, through the filter of one difference of two readings, keep 0.412
# and 0.402 of the rms (difference_noise_share, the buffer noise plot), and
# the larger, rounded up, is applied to the ff figure.
OUTPUT_NOISE_FF_UV = 134.9
DIFFERENCE_NOISE_SHARE = 0.413
NOISE_SIGMAS = 4.0

# Hold droop from the droop bench (hold_droop): 0.052 LSB in 100 us at ff
DROOP_FF_LSB = 0.052
DROOP_FF_TIME = 100e-6

# Spread of the model bench over its ten seeds at each of tt, ss and ff (LSB)
CARRY_DNL_BEFORE_TRIM_SEEDS = (-4.71, -3.88)   # carry DNL before trim
DNL_AFTER_TRIM_SEEDS = (-0.47, 0.24)           # DNL at every code after trim


def difference_filter(frequency):
    """Power gain of one difference of two boxcar readings, SPACING_TIME apart."""
    if frequency <= 0.0:
        return 0.0
    phase = math.pi * frequency * AVERAGE_TIME
    return (math.sin(phase) / phase) ** 2 * 4.0 * math.sin(math.pi * frequency * SPACING_TIME) ** 2


def difference_noise_share(frequencies, densities):
    """rms of a difference of two readings over the rms of the band, from a spectrum.

    densities are in V/sqrt(Hz) at rising frequencies; each interval is taken
    with its power density averaged and the filter at its geometric centre.
    """
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise ProcedureError("a spectrum needs two or more frequencies, each with a density")
    band = filtered = 0.0
    for index in range(1, len(frequencies)):
        low, high = frequencies[index - 1], frequencies[index]
        if not 0.0 < low < high:
            raise ProcedureError(f"frequencies must be positive and rising: {low!r}, {high!r}")
        power = 0.5 * (densities[index - 1] ** 2 + densities[index] ** 2) * (high - low)
        band += power
        filtered += power * difference_filter(math.sqrt(low * high))
    if band <= 0.0:
        raise ProcedureError("the spectrum holds no noise")
    return math.sqrt(filtered / band)


def difference_noise():
    """Window for the noise of a difference of two readings (V)."""
    return NOISE_SIGMAS * DIFFERENCE_NOISE_SHARE * OUTPUT_NOISE_FF_UV * 1e-6


def hold_droop_lsb():
    """Droop over HOLD_TIME (LSB), linear in the hold as the bench's is."""
    return DROOP_FF_LSB * HOLD_TIME / DROOP_FF_TIME


@dataclass(frozen=True)
class AtestRead:
    first_cycle: int
    last_cycle: int
    trim: int
    code: int


@dataclass(frozen=True)
class Window:
    name: str
    trim: int
    first_code: int
    second_code: int
    expected: float         # second reading less the first (V)
    tolerance: float        # either side of expected (V)


@dataclass(frozen=True)
class Verdict:
    window: Window
    measured: float
    passed: bool


def _check_channel(channel):
    if not 0 <= channel <= 3:
        raise ProcedureError(f"no channel {channel}")


def atest_scan(channel, trims):
    """Input changes and ATEST readings on both sides of each carry at each forced trim code.

    Each carry starts from a refresh, then the code below it is written and
    read, then the carry itself. BUS stays on ATEST while TEST is high and
    TEST_CMP low.
    """
    trims = list(trims)
    _check_channel(channel)
    if not trims or any(not 0 <= trim < TRIM_CODES for trim in trims):
        raise ProcedureError(f"trim codes out of range: {trims}")

    changes = [(0, "TEST", 1), (0, "ADDR", channel), (0, "TRIM_FORCE", trims[0])]
    reads = []
    cycle = SETTLE_CYCLES
    for index, trim in enumerate(trims):
        if index:
            changes.append((cycle, "TRIM_FORCE", trim))
            cycle += RELOAD_CYCLES
        for carry in CARRIES:
            changes += [(cycle, "REFRESH", 1), (cycle + 1, "REFRESH", 0)]
            cycle += REFRESH_CYCLES
            for code in (carry - 1, carry):
                changes += [(cycle, "CODE", code), (cycle, "WE", 1), (cycle + 1, "WE", 0)]
                first = cycle + WRITE_SETTLE_CYCLES
                reads.append(AtestRead(first, first + AVERAGE_CYCLES, trim, code))
                cycle = first + AVERAGE_CYCLES + 1
    changes.append((cycle, "TEST", 0))
    return changes, reads


def atest_windows(array, trims, model_code):
    """Windows on the carry steps at each trim code, from the model.

    Trim code 0 takes the spread of the carries before trim; a trim code
    within one of the model's final code takes the spread of the DNL after
    trim. Each tolerance is that spread about the model's value, plus the
    noise of the difference and the droop over the hold.
    """
    windows = []
    for trim in trims:
        if trim == 0:
            low, high = CARRY_DNL_BEFORE_TRIM_SEEDS
        elif final_code_accepted(trim, model_code):
            low, high = DNL_AFTER_TRIM_SEEDS
        else:
            raise ProcedureError(f"no spread of the model is known at trim code {trim}")
        codes = [0, FULL_SCALE] + [code for carry in CARRIES for code in (carry - 1, carry)]
        x = dict(zip(codes, padtrim_model.levels(array, trim, codes)))
        lsb = BUFFER_GAIN * (x[FULL_SCALE] - x[0]) / FULL_SCALE
        for carry, dnl in padtrim_model.carry_dnl(array, trim).items():
            expected = BUFFER_GAIN * (x[carry] - x[carry - 1])
            spread = max(dnl - low, high - dnl, 0.0)
            tolerance = (spread + hold_droop_lsb()) * lsb + difference_noise()
            windows.append(Window(f"trim {trim} code {carry - 1} to {carry}", trim, carry - 1, carry,
                                  expected, tolerance))
    return windows


def atest_readings(reads, values):
    """ATEST readings (V, one a read) by trim code and code; a missing or garbled one fails."""
    if len(values) != len(reads):
        raise ProcedureError(f"{len(values)} ATEST readings for {len(reads)} reads")
    result = {}
    for read, value in zip(reads, values):
        if (isinstance(value, bool) or not isinstance(value, numbers.Real)
                or not math.isfinite(value)):
            raise ProcedureError(f"ATEST read {value!r} from cycle {read.first_cycle}")
        key = (read.trim, read.code)
        if key in result:
            raise ProcedureError(f"trim code {read.trim} code {read.code} read twice")
        result[key] = float(value)
    return result


def judge_atest(windows, readings):
    """Each window against the difference of its two readings."""
    verdicts = []
    for window in windows:
        for code in (window.first_code, window.second_code):
            if (window.trim, code) not in readings:
                raise ProcedureError(f"no ATEST reading at trim code {window.trim} code {code}")
        measured = readings[(window.trim, window.second_code)] - readings[(window.trim, window.first_code)]
        verdicts.append(Verdict(window, measured, abs(measured - window.expected) <= window.tolerance))
    return verdicts
