# ============================================================================
# power.py    mean power of supply, references and bias
# ============================================================================

import sys

from measure.runlog import MeasureError, need, run_post, run_values


def figures(values):
    supply_v, supply_a, refp_a, refn_a = need(values, "supply_v", "supply_a", "refp_a", "refn_a")
    refp_v, refn_v, ibias_v, ibias_a = need(values, "refp_v", "refn_v", "ibias_v", "ibias_a")

    # Source currents flow into the positive terminal, so a source that
    # delivers power reads negative
    supply = -supply_v * supply_a
    references = -(refp_v * refp_a + refn_v * refn_a)
    bias = ibias_v * ibias_a
    if supply <= 0:
        raise MeasureError(f"the supply delivers {supply:.4g} W")
    return [
        ("supply_uw", supply * 1e6),
        ("reference_uw", references * 1e6),
        ("bias_uw", bias * 1e6),
        ("power_uw", (supply + references + bias) * 1e6),
    ]


def main():
    return run_post("power", lambda: figures(run_values()))


if __name__ == "__main__":
    sys.exit(main())
