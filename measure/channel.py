# ============================================================================
# channel.py    figures of the channel bench
# ============================================================================

import sys

from measure.runlog import MeasureError, need, run_post, run_values
from model import linearity

PERIOD = 250e-9
LOGIC_HIGH = 0.8


def levels_of(values):
    levels = {}
    for name, value in values.items():
        if name.startswith("level_"):
            levels[int(name[len("level_"):])] = value
    return levels


def figures(values):
    t_reset, t_done, t_first = need(values, "t_reset", "t_done", "t_first_level")
    bits = need(values, "trim_b0", "trim_b1", "trim_b2", "trim_b3")
    if t_done <= t_reset:
        raise MeasureError("DONE rose before the reset was released")
    if t_done >= t_first:
        raise MeasureError("DONE rose after the first output level was taken")

    levels = levels_of(values)
    dnl = linearity.carry_dnl(levels)
    inl = linearity.endpoint_inl(levels)
    span, lsb = linearity.span_and_lsb(levels)

    lines = [
        ("cal_cycles", (t_done - t_reset) / PERIOD),
        ("trim_code", sum(1 << bit for bit, level in enumerate(bits) if level > LOGIC_HIGH)),
        ("span_v", span),
        ("lsb_uv", lsb * 1e6),
    ]
    lines += [("carry_dnl_lsb", dnl[carry]) for carry in linearity.CARRIES]
    lines.append(("inl_lsb", linearity.worst(list(inl.values()))))
    return lines


def main():
    return run_post("channel", lambda: figures(run_values()))


if __name__ == "__main__":
    sys.exit(main())
