# ============================================================================
# model.py    model bench: block benches, then the model
# ============================================================================

import os
import sys

from measure import blocks, spice
from measure.runlog import run_post
from model import padtrim_model

ARRAY_DECK = "bench/array.sp"
OFFSET_DECK = "bench/offset.sp"
NOISE_DECK = "bench/noise.sp"
NOISE_MAY_FAIL = ("cmp_t_n", "cmp_t_p")


def block_runs(comparator_too=True):
    """The block decks of this corner and seed, run side by side by spice.run_side_by_side."""
    runs = {"array": (ARRAY_DECK, {})}
    if comparator_too:
        runs["offset"] = (OFFSET_DECK, {})
        runs["noise"] = (NOISE_DECK, {"may_fail": NOISE_MAY_FAIL})
    return runs


def block_parameters(values, comparator_too=True):
    """Array, comparator and leakage from the values of the block decks."""
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    array = padtrim_model.Array(**blocks.array_parameters(values["array"]))
    leakage = padtrim_model.Leakage(**blocks.leakage_parameters(values["array"]), temperature=temperature)
    comparator = None
    if comparator_too:
        comparator = padtrim_model.Comparator(**blocks.comparator_parameters(values["offset"], values["noise"]))
    return array, comparator, leakage


def seed():
    word = os.environ.get("SIGNOFF_SEED", "")
    return int(word) if word else 0


def figures(array, comparator, leakage, seed_value):
    result = padtrim_model.figures(array, comparator, leakage, seed_value)
    lines = [
        ("bridge_ff", array.bridge * 1e15),
        ("parasitic_x_ff", array.parasitic_x * 1e15),
        ("parasitic_y_ff", array.parasitic_y * 1e15),
        ("parasitic_x_calibration_ff", array.parasitic_x_calibration * 1e15),
        ("coupling_calibration_af", array.coupling_calibration * 1e18),
        ("half_plate_ff", array.half_plate * 1e15),
        ("offset_uv", comparator.offset * 1e6),
        ("noise_uv", comparator.noise * 1e6),
        ("leakage_x_fa", leakage.x_high * 1e15),
        ("leakage_y_fa", leakage.y * 1e15),
        ("balance_code", result["balance_code"]),
        ("trim_step_lsb", result["trim_step_lsb"]),
        ("plate_step_codes", result["plate_step_codes"]),
        ("trim_code", result["trim_code"]),
        ("votes", result["votes"]),
        ("residual_steps", result["residual_steps"]),
        ("residual_lsb", result["residual_lsb"]),
        ("restarts", result["restarts"]),
        ("failed", int(bool(result["failed"]))),
    ]
    for carry, value in sorted(result["carry_dnl_before"].items()):
        lines.append((f"carry_{carry}_before_lsb", value))
    for carry, value in sorted(result["carry_dnl_after"].items()):
        lines.append((f"carry_{carry}_lsb", value))
    lines += [
        ("inl_before_lsb", result["inl_before_lsb"]),
        ("dnl_before_lsb", result["dnl_before_lsb"]),
        ("inl_lsb", result["inl_lsb"]),
        ("dnl_lsb", result["dnl_lsb"]),
    ]
    return lines


def measured():
    array, comparator, leakage = block_parameters(spice.run_side_by_side(block_runs()))
    return figures(array, comparator, leakage, seed())


def main():
    return run_post("model", measured)


if __name__ == "__main__":
    sys.exit(main())
