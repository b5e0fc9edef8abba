# ============================================================================
# agreement.py    model against a channel run at forced trim codes
# ============================================================================

import math
import numbers
import random

from model import linearity
from model import padtrim_model as model

WEIGHT_TRIM   = 8
FORCED_TRIMS  = (0, WEIGHT_TRIM)
SEARCH_SEED   = 1
BIT_CODES     = [1 << bit for bit in range(11)]
CARRY_CODES   = [code for carry in linearity.CARRIES for code in (carry - 1, carry)]
NEEDED_CODES  = {
    0:           sorted({0, linearity.FULL_SCALE, *CARRY_CODES}),
    WEIGHT_TRIM: sorted({0, linearity.FULL_SCALE, *BIT_CODES, *CARRY_CODES}),
}


# ----------------------------------------------------------------------------
# Run levels
# ----------------------------------------------------------------------------

def _forced_levels(levels):
    """The levels of each forced trim code, every needed code present and finite."""
    if not isinstance(levels, dict):
        raise model.ModelError(f"levels are not a dictionary of trim codes: {levels!r}")
    result = {}
    for trim, codes in NEEDED_CODES.items():
        if trim not in levels:
            raise model.ModelError(f"no levels at trim code {trim}")
        measured = levels[trim]
        missing = [code for code in codes if code not in measured]
        if missing:
            raise model.ModelError(f"trim code {trim}: codes {missing} were not measured")
        for code in codes:
            value = measured[code]
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise model.ModelError(f"trim code {trim}, code {code}: level {value!r} is not a number")
        result[trim] = {code: float(measured[code]) for code in codes}
    return result


def _largest_gap(predicted, measured):
    return max(abs(predicted[trim][carry] - measured[trim][carry])
               for trim in FORCED_TRIMS for carry in linearity.CARRIES)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(levels, array, comparator, channel_code=None, nominal=False):
    """Carry gap between the model and one channel run, in LSB."""
    if not isinstance(array, model.Array):
        raise model.ModelError("the array must be model parameters")
    if nominal is True and not isinstance(comparator, model.Comparator):
        raise model.ModelError("a nominal run needs the comparator for the model's search")
    if not isinstance(nominal, bool):
        raise model.ModelError(f"nominal is not true or false: {nominal!r}")
    if nominal:
        if (isinstance(channel_code, bool) or not isinstance(channel_code, numbers.Integral)
                or not 0 <= channel_code <= model.TRIM_MAX):
            raise model.ModelError(f"channel trim code {channel_code!r} is not a trim code")
    elif channel_code is not None:
        raise model.ModelError("a channel trim code is compared in a nominal run only")

    forced = _forced_levels(levels)
    measured = {trim: linearity.carry_dnl(forced[trim]) for trim in FORCED_TRIMS}

    # Run weights stand in for the unit values
    at_weight_trim = forced[WEIGHT_TRIM]
    weights = {bit: at_weight_trim[1 << bit] - at_weight_trim[0] for bit in range(11)}
    fitted = model.units_from_weights(array, weights, WEIGHT_TRIM)
    predicted_run = {trim: model.carry_dnl(fitted, trim) for trim in FORCED_TRIMS}
    forced_gap = _largest_gap(predicted_run, measured)

    predicted_block = None
    code_gap = None
    model_code = None
    if nominal:
        predicted_block = {trim: model.carry_dnl(array, trim) for trim in FORCED_TRIMS}
        forced_gap = max(forced_gap, _largest_gap(predicted_block, measured))
        model_code = model.search(array, comparator, random.Random(SEARCH_SEED)).final_code
        code_gap = abs(model_code - channel_code) * model.trim_step_lsb(array)

    # The calibration weighs bit 5 against the 31 lower units plus the
    # termination, so at balance the 31 to 32 step is one termination unit
    # (less the coupling), the carry-32 DNL that carry_at_balance gives. The
    # excess over it, times the span and the determinant, is the numerator
    # of the calibration step, C_YY (C5 VR + Q) - Cb (L + T) VR, which is
    # linear in C_YY and so in the code of a binary trim bank. Interpolated
    # in LSB alone, the balance would be off by about 0.1 code.
    excess = {}
    for trim in FORCED_TRIMS:
        span, _ = linearity.span_and_lsb(forced[trim])
        dnl = measured[trim][32] - model.carry_at_balance(fitted, trim)
        excess[trim] = dnl * span * model.determinant(fitted, trim)
    if excess[0] == excess[WEIGHT_TRIM]:
        raise model.ModelError("the carry-32 step does not change between the forced trim codes")
    balance = WEIGHT_TRIM * excess[0] / (excess[0] - excess[WEIGHT_TRIM])

    return {
        "carry_gap_lsb":    forced_gap if code_gap is None else max(forced_gap, code_gap),
        "forced_gap_lsb":   forced_gap,
        "code_gap_lsb":     code_gap,
        "balance_code":     balance,
        "model_code":       model_code,
        "measured":         measured,
        "predicted_run":    predicted_run,
        "predicted_block":  predicted_block,
    }
