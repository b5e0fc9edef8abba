#!/usr/bin/env python3
# ============================================================================
# netlist_to_spice.py    yosys JSON gate netlist to a SPICE subcircuit
# ============================================================================
"""Write a yosys JSON netlist of sky130_fd_sc_hd cells as one SPICE subcircuit.

The kit cells' pin order comes from the kit's own SPICE library. Supply pins
VPWR and VPB go to VDD, VGND and VNB to VSS.
"""

import argparse
import json
import re
import sys

SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def kit_pin_orders(path):
    orders = {}
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".subckt"):
                words = line.split()
                orders[words[1]] = [w for w in words[2:] if "=" not in w]
    return orders


def net_names(module):
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1]["hide_name"]):
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, str):
                continue
            label = name if len(net["bits"]) == 1 else f"{name}_{index}"
            names.setdefault(bit, re.sub(r"[^A-Za-z0-9_]", "_", label.lstrip("\\$")))
    return names


def declared_ports(rtl_path, top):
    text = open(rtl_path).read()
    header = re.search(r"module\s+" + top + r"\b.*?\)\s*\(([^;]*?)\);", text, re.S)
    if not header:
        raise ValueError(f"no port list of {top} in {rtl_path}")
    body = re.sub(r"//[^\n]*", "", header.group(1))
    return [re.findall(r"(\w+)\s*$", item.strip())[0] for item in body.split(",")]


def port_key(name, declared):
    match = re.fullmatch(r"(\w+?)(?:_(\d+))?", name)
    base, index = match.group(1), int(match.group(2) or 0)
    if name in declared:
        base, index = name, 0
    if base not in declared:
        raise ValueError(f"port {name} is not declared in the RTL")
    return declared.index(base), index


def convert(netlist, top, orders, declared):
    module = netlist["modules"][top]
    names = net_names(module)

    def node(bit):
        if bit == "0" or bit == "1":
            raise ValueError(f"constant {bit} on a cell pin; map ties to cells first")
        if bit == "x" or bit == "z":
            raise ValueError("undriven pin in the netlist")
        return names[bit]

    ports = []
    for name in sorted(module["ports"], key=lambda name: port_key(name, declared)):
        port = module["ports"][name]
        if len(port["bits"]) != 1:
            raise ValueError(f"port {name} is a bus; split ports first")
        ports.append(node(port["bits"][0]))

    lines = [f".subckt {top} VDD VSS " + " ".join(ports)]
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in orders:
            raise ValueError(f"cell {kind} is not in the kit library")
        pins = []
        for pin in orders[kind]:
            if pin in SUPPLY:
                pins.append(SUPPLY[pin])
            elif pin in cell["connections"]:
                pins.append(node(cell["connections"][pin][0]))
            elif cell.get("port_directions", {}).get(pin, "output") == "output":
                pins.append(f"open_{index}_{pin}")
            else:
                raise ValueError(f"input {pin} of {kind} is not connected")
        lines.append(f"x{index} " + " ".join(pins) + f" {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("kit_spice")
    parser.add_argument("--top", required=True)
    parser.add_argument("--rtl", required=True, help="source whose port list sets the order")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    with open(args.json) as handle:
        netlist = json.load(handle)
    declared = declared_ports(args.rtl, args.top)
    text = convert(netlist, args.top, kit_pin_orders(args.kit_spice), declared)
    with open(args.output, "w") as handle:
        handle.write(f"* {args.top}: gate netlist written by scripts/netlist_to_spice.py from rtl/; do not edit\n")
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
