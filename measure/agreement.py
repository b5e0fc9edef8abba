# ============================================================================
# agreement.py    agreement bench: block benches, channel run, model
# ============================================================================

import os
import sys

from measure import forced, spice
from measure.model import block_parameters, block_runs
from measure.runlog import run_post
from model import agreement, linearity

FORCED_DECK = "bench/agreement.sp"
CALIBRATING_DECK = "bench/agreement_calibrate.sp"


def nominal():
    return not os.environ.get("SIGNOFF_SEED", "")


def figures(result, channel_code):
    lines = []
    for source in ("measured", "predicted_run", "predicted_block"):
        carries = result[source]
        if carries is None:
            continue
        for trim in sorted(carries):
            for carry in linearity.CARRIES:
                lines.append((f"{source}_t{trim}_carry_{carry}_lsb", carries[trim][carry]))
    lines += [("balance_code", result["balance_code"]), ("forced_gap_lsb", result["forced_gap_lsb"])]
    if result["code_gap_lsb"] is not None:
        lines += [("channel_code", channel_code), ("model_code", result["model_code"]),
                  ("code_gap_lsb", result["code_gap_lsb"])]
    lines.append(("carry_gap_lsb", result["carry_gap_lsb"]))
    return lines


def measured():
    calibrates = nominal()
    runs = block_runs(comparator_too=calibrates)
    runs["channel"] = (CALIBRATING_DECK if calibrates else FORCED_DECK, {"timeout": 3600})
    values = spice.run_side_by_side(runs)
    array, comparator, _ = block_parameters(values, comparator_too=calibrates)
    levels = forced.forced_levels(values["channel"])
    channel_code = forced.calibrated_code(values["channel"]) if calibrates else None
    result = agreement.figures(levels, array, comparator, channel_code, calibrates)
    return figures(result, channel_code)


def main():
    return run_post("agreement", measured)


if __name__ == "__main__":
    sys.exit(main())
