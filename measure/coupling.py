# ============================================================================
# coupling.py    calibration coupling error of the extracted core
# ============================================================================

import os
import re
import sys

from measure.runlog import MeasureError

CELL = "padtrim_core"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Charge of one LSB at X, Cu (VREFP - VREFN) / 32
LSB_CHARGE = 1.28e-15
PLATE_SWING = 0.4
CONTROL_SWING = 1.98

FLOATING = {"b6", "b7", "b8", "b9", "b10"}
HALF_PLATE = "tch"
LOWER_PLATES = {"b0", "b1", "b2", "b3", "b4", "b5", "bt"}
FOLLOWS_Y = {"y", "tc0", "tc1", "tc2", "tc3", HALF_PLATE}
LOWER_CONTROLS = {"d0", "d1", "d2", "d3", "d4", "d5", "term"}
LOWER_SWITCHES = {"xs0", "xs1", "xs2", "xs3", "xs4", "xs5", "xst"}
TERMINATION = {"bt", "term"}

# Nets and switch cells that hold still while a comparison runs. TH and the
# half-step plate's switch move only at cycle 0, while X is held by its reset.
STILL = {"vdd", "vss", "vrefp", "vrefn", "0", "x", "fb", "flt", "rstx", "rsty",
         "d6", "d7", "d8", "d9", "d10", "t0", "t1", "t2", "t3", "th"} | FLOATING
STILL_SWITCHES = {"xs6", "xs7", "xs8", "xs9", "xs10", "xsc0", "xsc1", "xsc2", "xsc3", "xsch", "xrx", "xry"}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def value_of(word):
    match = NUMBER.match(word.lower())
    if not match:
        raise MeasureError(f"not a value: {word!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def subcircuit_lines(text, name=CELL):
    """The element lines of one subcircuit, continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    body, inside = [], False
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            body = [line.lower()]
        elif inside and words[0] == ".ends":
            return body
        elif inside:
            body.append(line.lower())
    raise MeasureError(f"no complete subcircuit {name} in the netlist")


def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def read_core(text):
    """Capacitors between nets, MIM sizes by bottom-plate net, and every net seen."""
    body = subcircuit_lines(text)
    nets = set(body[0].split()[2:])
    couplings, mims = [], []
    for line in body[1:]:
        words = line.split()
        kind = words[0][0]
        if kind == "c":
            if len(words) < 4:
                raise MeasureError(f"capacitor without a value: {line!r}")
            value = words[3].split("=", 1)[-1]
            couplings.append((words[1], words[2], value_of(value)))
            nets.update(words[1:3])
        elif kind == "x" and MIM in words:
            sizes = parameters(words)
            if "w" not in sizes or "l" not in sizes:
                raise MeasureError(f"MIM without w and l: {line!r}")
            mims.append((words[1], words[2], value_of(sizes["w"]), value_of(sizes["l"])))
            nets.update(words[1:3])
        elif kind in "xmrd":
            nets.update(word for word in words[1:] if "=" not in word)
    return couplings, mims, nets


def instance_of(net):
    match = re.match(r"^(x[a-z0-9]+)_", net)
    return match.group(1) if match else None


def y_swing(mims):
    """Swing of Y at balance: bit 5 moves one unit by the plate swing, X holds."""
    units = [width * length for top, bottom, width, length in mims if (top, bottom) == ("x", "b5")]
    bridges = [width * length for top, bottom, width, length in mims if (top, bottom) == ("x", "y")]
    if len(units) != 1 or len(bridges) != 1:
        raise MeasureError(f"expected one bit-5 unit and one bridge, found {len(units)} and {len(bridges)}")
    return PLATE_SWING * units[0] / bridges[0]


def swing_of(net, swing_y):
    """Swing of a net during a comparison, or None for a net that holds still."""
    instance = instance_of(net)
    if net in STILL or instance in STILL_SWITCHES:
        return None
    if net in LOWER_PLATES:
        return PLATE_SWING
    if net in FOLLOWS_Y:
        return swing_y
    return CONTROL_SWING


def into_x_counts(net):
    """Nets whose coupling into X differs between calibration and a normal carry."""
    return net in TERMINATION or net == HALF_PLATE or instance_of(net) == "xst"


def contributions(text):
    """Charge put on X by each coupling, from the nets that move in calibration."""
    couplings, mims, nets = read_core(text)
    missing = sorted((FLOATING | {"x", "y", HALF_PLATE}) - nets)
    if missing:
        raise MeasureError("nets missing from the core: " + ", ".join(missing))
    swing_y = y_swing(mims)

    result = []
    for first, second, capacitance in couplings:
        for victim, aggressor in ((first, second), (second, first)):
            if victim in FLOATING or (victim == "x" and into_x_counts(aggressor)):
                swing = swing_of(aggressor, swing_y)
                if swing is not None:
                    result.append((victim, aggressor, capacitance, swing))
    return result, swing_y


def figures(text):
    terms, swing_y = contributions(text)
    error = sum(capacitance * swing for _, _, capacitance, swing in terms) / LSB_CHARGE
    return error, swing_y, sorted(terms, key=lambda term: -term[2] * term[3])


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    try:
        if not path or not os.path.exists(path):
            raise MeasureError(f"no extracted netlist at {path!r}")
        with open(path) as handle:
            error, swing_y, terms = figures(handle.read())
    except MeasureError as failure:
        print(f"coupling measurement failed: {failure}", file=sys.stderr)
        return 1

    print(f"Y swing at balance {swing_y:.4f} V")
    for victim, aggressor, capacitance, swing in terms[:10]:
        print(f"  {aggressor:>12} into {victim:<4} {capacitance * 1e15:8.4f} fF at {swing:.3f} V")
    print(f"error_lsb = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
