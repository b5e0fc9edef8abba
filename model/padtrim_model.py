# ============================================================================
# padtrim_model.py    split array, trim search and linearity
# ============================================================================

import math
import numbers
import random
from dataclasses import dataclass, replace

from model.linearity import CARRIES, FULL_SCALE, ModelError, span_and_lsb, worst
from model.linearity import carry_dnl as carries_of_levels

BOLTZMANN    = 1.380649e-23
ZERO_CELSIUS = 273.15
UPPER_BITS   = range(5, 11)
LOWER_BITS   = range(5)
TRIM_CODES   = range(16)
TRIM_MAX     = 15
MAX_RESTARTS = 3
HOLD_TIME    = 100e-6


# ----------------------------------------------------------------------------
# Parameter checks
# ----------------------------------------------------------------------------

def _number(name, value, positive=False, non_negative=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ModelError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite: {value!r}")
    if positive and value <= 0.0:
        raise ModelError(f"{name} must be positive: {value!r}")
    if non_negative and value < 0.0:
        raise ModelError(f"{name} must not be negative: {value!r}")
    return value


def _numbers(name, values, count, **limits):
    if not isinstance(values, (tuple, list)):
        raise ModelError(f"{name} is not a sequence: {values!r}")
    if len(values) != count:
        raise ModelError(f"{name} holds {len(values)} values, not {count}")
    return tuple(_number(f"{name}[{index}]", value, **limits) for index, value in enumerate(values))


def _integer(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not low <= value <= high:
        raise ModelError(f"{name} must be an integer from {low} to {high}: {value!r}")
    return int(value)


def _settle(instance, name, value):
    object.__setattr__(instance, name, value)


def _expect(name, value, kind):
    if not isinstance(value, kind):
        raise ModelError(f"{name} is not a {kind.__name__}: {value!r}")


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Array:
    upper:                   tuple
    lower:                   tuple
    termination:             float
    bridge:                  float
    parasitic_x:             float
    parasitic_y:             float
    trim:                    tuple
    parasitic_x_calibration: float
    half_plate:              float
    coupling_calibration:    float = 0.0
    vrefp:                   float = 0.6
    vrefn:                   float = 0.2

    def __post_init__(self):
        _settle(self, "upper", _numbers("upper", self.upper, len(UPPER_BITS), positive=True))
        _settle(self, "lower", _numbers("lower", self.lower, len(LOWER_BITS), positive=True))
        count = len(self.trim) if isinstance(self.trim, (tuple, list)) and len(self.trim) == 16 else 4
        _settle(self, "trim", _numbers("trim", self.trim, count, non_negative=True))
        if count == 16 and self.trim[0] != 0:
            raise ModelError(f"a trim table must add nothing at code 0, not {self.trim[0]!r}")
        for name in ("termination", "bridge", "half_plate"):
            _settle(self, name, _number(name, getattr(self, name), positive=True))
        for name in ("parasitic_x", "parasitic_y", "parasitic_x_calibration"):
            _settle(self, name, _number(name, getattr(self, name), non_negative=True))
        for name in ("coupling_calibration", "vrefp", "vrefn"):
            _settle(self, name, _number(name, getattr(self, name)))
        if self.vrefp <= self.vrefn:
            raise ModelError(f"VREFP {self.vrefp} V is not above VREFN {self.vrefn} V")


@dataclass(frozen=True)
class Comparator:
    offset: float
    noise:  float

    def __post_init__(self):
        _settle(self, "offset", _number("offset", self.offset))
        _settle(self, "noise", _number("noise", self.noise, non_negative=True))


@dataclass(frozen=True)
class Leakage:
    x_low:        float
    x_high:       float
    x_low_level:  float
    x_high_level: float
    y:            float
    temperature:  float = 27.0
    hold_time:    float = HOLD_TIME

    def __post_init__(self):
        for name in ("x_low", "x_high", "x_low_level", "x_high_level", "y", "temperature"):
            _settle(self, name, _number(name, getattr(self, name)))
        _settle(self, "hold_time", _number("hold_time", self.hold_time, non_negative=True))
        if self.x_high_level == self.x_low_level:
            raise ModelError("the two X leakage points are at the same level")
        if self.temperature <= -ZERO_CELSIUS:
            raise ModelError(f"temperature {self.temperature} C is below absolute zero")

    def into_x(self, level):
        slope = (self.x_high - self.x_low) / (self.x_high_level - self.x_low_level)
        return self.x_low + slope * (level - self.x_low_level)


@dataclass(frozen=True)
class Decision:
    attempt:  int
    trim:     int
    polarity: str       # "P" or "N"
    high:     bool      # comparator output
    vote:     bool


@dataclass(frozen=True)
class SearchResult:
    final_code: int
    votes:      int
    restarts:   int
    failed:     bool
    decisions:  tuple


# ----------------------------------------------------------------------------
# Charge on the top plates
# ----------------------------------------------------------------------------

def _swing(array):
    return array.vrefp - array.vrefn


def _trim_capacitance(array, trim):
    """Four binary trim capacitors, or a table of what each code adds to Y.

    The block bench gives the table: the trim nets couple to one another, so
    a bit adds a little more or less to Y depending on the others.
    """
    if len(array.trim) == 16:
        return array.trim[trim]
    return sum(capacitance for bit, capacitance in enumerate(array.trim) if trim >> bit & 1)


def _plates(array, trim):
    """Capacitance on X and on Y in normal operation."""
    c_xx = sum(array.upper) + array.bridge + array.parasitic_x
    c_yy = (sum(array.lower) + array.termination + array.bridge + array.parasitic_y
            + _trim_capacitance(array, trim))
    return c_xx, c_yy


def _solve(c_xx, c_yy, c_b, q_x, q_y):
    """dX and dY for charges q_x and q_y driven onto X and Y.

    [ c_xx  -c_b ] [dX]   [q_x]
    [ -c_b  c_yy ] [dY] = [q_y]
    """
    det = c_xx * c_yy - c_b * c_b
    return (c_yy * q_x + c_b * q_y) / det, (c_b * q_x + c_xx * q_y) / det


def _gauss(rng, sigma):
    if hasattr(rng, "gauss"):
        return rng.gauss(0.0, sigma)
    return float(rng.normal(0.0, sigma))


def _reset_noise(array, c_xx, c_yy, leakage, rng):
    # The reload releases Y a cycle before X, so the sample of Y is taken with
    # X held and never reaches X. X is sampled with Y floating behind Cb.
    c_x = c_xx - array.bridge ** 2 / c_yy
    return _gauss(rng, math.sqrt(BOLTZMANN * (leakage.temperature + ZERO_CELSIUS) / c_x))


def _droop(array, leakage, c_xx, c_yy, level):
    # First order in the hold time, since the droop is a small part of an LSB
    q_x = leakage.into_x(level) * leakage.hold_time
    q_y = leakage.y * leakage.hold_time
    return _solve(c_xx, c_yy, array.bridge, q_x, q_y)[0]


# ----------------------------------------------------------------------------
# Normal operation
# ----------------------------------------------------------------------------

def levels(array, trim, codes=range(2048), leakage=None, rng=None):
    """X at each code (V) after the final reset at this trim code.

    With rng given, the kT/C of the final reset is drawn at the temperature of
    leakage, so rng needs leakage.
    """
    _expect("array", array, Array)
    trim = _integer("trim code", trim, 0, TRIM_MAX)
    if leakage is not None:
        _expect("leakage", leakage, Leakage)
    if rng is not None and leakage is None:
        raise ModelError("kT/C of the final reset needs the temperature in leakage")

    c_xx, c_yy = _plates(array, trim)
    swing = _swing(array)

    # kT/C is one charge on X, the same at every code. It moves every level
    # alike, so the endpoint line takes it out and it gives no INL.
    reset = array.vrefn
    if rng is not None:
        reset += _reset_noise(array, c_xx, c_yy, leakage, rng)

    result = []
    for code in codes:
        code = _integer("code", code, 0, FULL_SCALE)
        upper = sum(capacitance for bit, capacitance in zip(UPPER_BITS, array.upper) if code >> bit & 1)
        lower = sum(capacitance for bit, capacitance in zip(LOWER_BITS, array.lower) if code >> bit & 1)
        level = reset + _solve(c_xx, c_yy, array.bridge, upper * swing, lower * swing)[0]
        if leakage is not None:
            level += _droop(array, leakage, c_xx, c_yy, level)
        result.append(level)
    return result


def carry_dnl(array, trim):
    """DNL in LSB at the six upper-bit carries."""
    codes = [0, FULL_SCALE] + [code for carry in CARRIES for code in (carry - 1, carry)]
    return carries_of_levels(dict(zip(codes, levels(array, trim, codes))))


def linearity_profile(array, trim, leakage=None, rng=None):
    """Endpoint INL at codes 0 to 2047 and DNL at codes 1 to 2047, in LSB."""
    x = levels(array, trim, range(FULL_SCALE + 1), leakage, rng)
    _, lsb = span_and_lsb({0: x[0], FULL_SCALE: x[FULL_SCALE]})
    inl = [(level - x[0]) / lsb - code for code, level in enumerate(x)]
    dnl = [(x[code] - x[code - 1]) / lsb - 1.0 for code in range(1, FULL_SCALE + 1)]
    return inl, dnl


def linearity(array, trim, leakage=None, rng=None):
    """Worst INL and worst DNL over all 2048 codes, signed, in LSB."""
    inl, dnl = linearity_profile(array, trim, leakage, rng)
    return worst(inl), worst(dnl)


def determinant(array, trim):
    """Determinant of the top-plate capacitance matrix in normal operation (F^2)."""
    _expect("array", array, Array)
    c_xx, c_yy = _plates(array, _integer("trim code", trim, 0, TRIM_MAX))
    return c_xx * c_yy - array.bridge ** 2


def carry_at_balance(array, trim):
    """Carry-32 DNL (LSB) at which the calibration step would vanish.

    The calibration weighs bit 5 against the 31 lower units plus the
    termination, so at balance the 31 to 32 step is one termination unit,
    less the calibration coupling referred to X.
    """
    _expect("array", array, Array)
    trim = _integer("trim code", trim, 0, TRIM_MAX)
    c_xx, c_yy = _plates(array, trim)
    termination = _solve(c_xx, c_yy, array.bridge, 0.0, array.termination * _swing(array))[0]
    coupling = _solve(c_xx, c_yy, array.bridge, array.coupling_calibration, 0.0)[0]
    low, high = levels(array, trim, (0, FULL_SCALE))
    return (termination - coupling) / ((high - low) / FULL_SCALE) - 1.0


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------

def calibration_step(array, trim, half=False):
    """Change of X (V) in polarity P, state A to state B, at this trim code.

    Bits 6 to 10 float, so X holds only bit 5, the bridge and the measured
    calibration parasitic. With half, the half-step plate is on Y as well.
    Polarity N is the same step with the other sign.
    """
    _expect("array", array, Array)
    trim = _integer("trim code", trim, 0, TRIM_MAX)
    if not isinstance(half, bool):
        raise ModelError(f"half is not true or false: {half!r}")
    _, c_yy = _plates(array, trim)
    if half:
        c_yy += array.half_plate
    c_xx = array.upper[0] + array.bridge + array.parasitic_x_calibration
    swing = _swing(array)
    q_x = array.upper[0] * swing + array.coupling_calibration
    q_y = -(sum(array.lower) + array.termination) * swing
    return _solve(c_xx, c_yy, array.bridge, q_x, q_y)[0]


def _crossing(array, shift, half=False):
    """Trim code, interpolated, where the calibration step plus shift crosses zero."""
    steps = [calibration_step(array, trim, half) + shift for trim in TRIM_CODES]
    above = next((trim for trim in TRIM_CODES[1:] if steps[trim] >= 0.0), TRIM_MAX)

    # Past either end the nearest pair of codes extrapolates
    below = above - 1
    if steps[below] == steps[above]:
        raise ModelError("the calibration step does not change with the trim code")
    return below + steps[below] / (steps[below] - steps[above])


def balance_code(array):
    """Trim code at which the carry error vanishes, the plate parked."""
    return _crossing(array, 0.0)


def plate_step_codes(array):
    """Shift of the balance, in trim codes, with the half-step plate on Y."""
    return balance_code(array) - _crossing(array, 0.0, half=True)


def polarity_crossings(array, comparator):
    """Trim codes at which polarity P, with the plate, and polarity N stop voting."""
    _expect("comparator", comparator, Comparator)
    return _crossing(array, comparator.offset, half=True), _crossing(array, -comparator.offset)


def trim_step_lsb(array):
    """Change of the carry-32 DNL per trim code, at the codes around balance."""
    below = min(max(math.floor(balance_code(array)), 0), TRIM_MAX - 1)
    return carry_dnl(array, below + 1)[32] - carry_dnl(array, below)[32]


def _comparator_high(change, comparator, rng):
    # The reset of X before each comparison ends while the track is closed, so
    # its kT/C is held with the level and cancels. Only the comparator noise,
    # which already includes the hold capacitor's kT/C, reaches the decision.
    return change + comparator.offset + _gauss(rng, comparator.noise) > 0.0


def search(array, comparator, rng):
    """The trim search as the logic runs it.

    At each trim code from 0 up, polarity P is compared with the half-step
    plate on Y, then polarity N without it, so P compares half a code up. A
    vote means the lower step is still too large: a low decision in P (X fell)
    and a high one in N (X rose). At code 0 both must vote; otherwise the
    search restarts from code 0 with the votes cleared, at most three times,
    and the fourth miss finishes with code 0 and CAL_FAIL. Past code 0 the
    search ends at the first code where neither polarity votes, or at code 15
    whatever the votes. The final code is the count including the last
    polarity N, halved and saturated at 15, and 0 or 15 raises CAL_FAIL. At
    most 32 votes are counted, so the 6-bit counter never wraps.

    Every comparison draws its noise from rng in that order. The comparator
    keeps no memory of its last decision, and test mode is not modelled.
    """
    _expect("array", array, Array)
    _expect("comparator", comparator, Comparator)
    decisions = []
    restarts = 0

    while True:
        votes = 0
        for trim in TRIM_CODES:
            high_p = _comparator_high(calibration_step(array, trim, half=True), comparator, rng)
            high_n = _comparator_high(-calibration_step(array, trim), comparator, rng)
            vote_p = not high_p
            vote_n = high_n
            decisions.append(Decision(restarts, trim, "P", high_p, vote_p))
            decisions.append(Decision(restarts, trim, "N", high_n, vote_n))
            votes += vote_p + vote_n

            if trim == 0 and not (vote_p and vote_n):
                break
            if not (vote_p or vote_n) or trim == TRIM_MAX:
                final_code = min(votes // 2, TRIM_MAX)
                return SearchResult(final_code, votes, restarts, final_code in (0, TRIM_MAX),
                                    tuple(decisions))

        if restarts == MAX_RESTARTS:
            return SearchResult(0, votes, restarts, True, tuple(decisions))
        restarts += 1


# ----------------------------------------------------------------------------
# Unit values from bit weights
# ----------------------------------------------------------------------------

def units_from_weights(array, weights, trim):
    """The array with the unit values that give these bit weights at this trim.

    Each upper weight is C_k C_YY and each lower weight Cb C_j, over the same
    determinant. The total upper capacitance of array fixes the scale. C_YY
    holds the lower sum L itself, so L = rho (L + rest) is solved first.
    """
    _expect("array", array, Array)
    trim = _integer("trim code", trim, 0, TRIM_MAX)
    if not isinstance(weights, dict):
        raise ModelError(f"weights are not a dictionary of bits: {weights!r}")
    bits = list(LOWER_BITS) + list(UPPER_BITS)
    named = [bit for bit in weights if isinstance(bit, numbers.Integral) and not isinstance(bit, bool)]
    if len(named) != len(weights) or set(named) != set(bits):
        raise ModelError(f"weights are needed for bits 0 to 10 exactly, not {list(weights)}")
    weight = {bit: _number(f"weight of bit {bit}", weights[bit], positive=True) for bit in bits}

    upper_total = sum(array.upper)
    upper_weight = sum(weight[bit] for bit in UPPER_BITS)
    lower_weight = sum(weight[bit] for bit in LOWER_BITS)
    rest = array.termination + array.bridge + array.parasitic_y + _trim_capacitance(array, trim)

    rho = lower_weight * upper_total / (upper_weight * array.bridge)
    if rho >= 1.0:
        raise ModelError(f"the lower weights need more capacitance than the bridge can carry (rho {rho:.4g})")
    c_yy = rest / (1.0 - rho)

    upper = tuple(upper_total * weight[bit] / upper_weight for bit in UPPER_BITS)
    lower = tuple(upper_total * c_yy * weight[bit] / (upper_weight * array.bridge) for bit in LOWER_BITS)
    return replace(array, upper=upper, lower=lower)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(array, comparator, leakage, seed):
    """Search, then linearity and carries before trim (code 0) and after it."""
    _expect("array", array, Array)
    _expect("comparator", comparator, Comparator)
    _expect("leakage", leakage, Leakage)
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral):
        raise ModelError(f"seed is not an integer: {seed!r}")
    rng = random.Random(seed)

    result = search(array, comparator, rng)
    inl_after, dnl_after = linearity(array, result.final_code, leakage, rng)
    inl_before, dnl_before = linearity(array, 0, leakage, rng)
    balance = balance_code(array)
    residual = result.final_code - balance
    step = trim_step_lsb(array)

    return {
        "inl_lsb":           inl_after,
        "dnl_lsb":           dnl_after,
        "inl_before_lsb":    inl_before,
        "dnl_before_lsb":    dnl_before,
        "carry_dnl_before":  carry_dnl(array, 0),
        "carry_dnl_after":   carry_dnl(array, result.final_code),
        "trim_code":         result.final_code,
        "votes":             result.votes,
        "restarts":          result.restarts,
        "failed":            result.failed,
        "balance_code":      balance,
        "trim_step_lsb":     step,
        "plate_step_codes":  plate_step_codes(array),
        "residual_steps":    residual,
        "residual_lsb":      residual * step,
    }
