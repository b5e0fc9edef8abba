# ============================================================================
# forced.py    levels at forced trim codes and the calibrated code
# ============================================================================

import re

from measure.runlog import MeasureError, need
from model import linearity

PERIOD      = 250e-9
TRIM_CODES  = (8, 0)
BIT_CODES   = [1 << bit for bit in range(11)]
CARRY_PAIRS = [code for carry in linearity.CARRIES for code in (carry - 1, carry)]
CODES = {
    8: sorted({0, linearity.FULL_SCALE} | set(BIT_CODES) | {carry - 1 for carry in linearity.CARRIES}),
    0: sorted({0, linearity.FULL_SCALE} | set(CARRY_PAIRS)),
}

# A forced trim moves a level by a few LSB at most, so a level further than
# this from its own code belongs to another code or to no code at all.
CODE_TOLERANCE = 16

LOGIC_LOW            = 0.4
LOGIC_HIGH           = 1.2

# Code 0 and one more code, six cycles each
SHORTEST_CALIBRATION = 12 * PERIOD

LEVEL_NAME = re.compile(r"^t(\d+)_level_(\d+)$")


def forced_levels(values):
    """OUT level of every written code, keyed by trim code and code."""
    levels = {trim: {} for trim in TRIM_CODES}
    for name, value in values.items():
        if not re.match(r"^t\d*_level", name):
            continue
        match = LEVEL_NAME.match(name)
        if not match:
            raise MeasureError(f"{name} is not a forced level")
        trim, code = int(match.group(1)), int(match.group(2))
        if trim not in CODES or code not in CODES[trim]:
            raise MeasureError(f"{name} is not a code of the forced run")
        levels[trim][code] = value

    for trim in TRIM_CODES:
        missing = [f"t{trim}_level_{code}" for code in CODES[trim] if code not in levels[trim]]
        if missing:
            raise MeasureError("not measured: " + ", ".join(missing))
        for code, level in levels[trim].items():
            linearity.check_at_code(level, levels[trim], code, CODE_TOLERANCE, f"t{trim}_level_{code}")
    return levels


def calibrated_code(values):
    """Trim code on the four trim nets when DONE rose after TEST fell."""
    t_start, t_done = need(values, "cal_t_start", "cal_t_done")
    bits = need(values, "cal_trim_b0", "cal_trim_b1", "cal_trim_b2", "cal_trim_b3")
    if t_done <= t_start:
        raise MeasureError("DONE rose before TEST fell")
    if t_done - t_start < SHORTEST_CALIBRATION:
        raise MeasureError(f"DONE rose {(t_done - t_start) * 1e9:.0f} ns after TEST fell, sooner than any search")

    code = 0
    for bit, level in enumerate(bits):
        if level > LOGIC_HIGH:
            code |= 1 << bit
        elif level >= LOGIC_LOW:
            raise MeasureError(f"trim bit {bit} is at {level:.3g} V, neither low nor high")
    return code
