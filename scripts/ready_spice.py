#!/usr/bin/env python3
"""Write the SPICE netlist of flocco_ready from a Yosys JSON netlist of kit cells.

The netlist is either a synthesised one with signal ports only, or the routed block's final one,
whose supply ports vddl and vss reach every cell's supply pins, fill and taps included.
"""

import argparse
import json
import os
import re
import sys
from pathlib import Path

TOP = "flocco_ready"
SUBCKT_PORTS = ["vddl", "vss", "ck", "rst_n", "gck", "rdy"]
SUPPLY = {"VPWR": "vddl", "VPB": "vddl", "VGND": "vss", "VNB": "vss"}
KIT_PREFIX = "sky130_fd_sc_hd__"


def kit_path(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("ready_spice: PDK_ROOT is not set, and no kit file was given")
    return Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd" / relative


def kit_port_orders(path):
    """Port order of every subcircuit in the kit's SPICE file, continuation lines included."""
    orders = {}
    lines = path.read_text().splitlines()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                words += lines[index][1:].split()
            orders[words[1]] = [word for word in words[2:] if "=" not in word]
        index += 1
    return orders


LIBERTY_TOKEN = re.compile(r'(\w+)\s*\(([^)]*)\)\s*\{|\}|\bdirection\s*:\s*"?(\w+)"?\s*;')


def pin_directions(path):
    """Direction of every pin of every cell in a Liberty file, pg_pins left out."""
    if not path.is_file():
        sys.exit(f"ready_spice: no Liberty file {path}")
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(), flags=re.DOTALL)
    directions = {}
    groups = []
    for match in LIBERTY_TOKEN.finditer(text):
        group, name, direction = match.groups()
        if group:
            groups.append((group, name.strip().strip('"')))
        elif direction:
            # only a cell's own pins, not those of its test_cell
            kinds = [kind for kind, _ in groups]
            if kinds == ["library", "cell", "pin"]:
                directions.setdefault(groups[1][1], {})[groups[2][1]] = direction
        elif not groups:
            sys.exit(f"ready_spice: {path} closes a group that was never opened")
        else:
            groups.pop()
    if groups or not directions:
        sys.exit(f"ready_spice: {path} is not a whole Liberty library")
    return directions


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")


def net_names(module):
    """One SPICE name per bit: the port name, else a public wire name, else net_N."""
    names = {}
    for port, info in module["ports"].items():
        if len(info["bits"]) != 1:
            sys.exit(f"ready_spice: port {port} is a bus, split it in synthesis")
        names[info["bits"][0]] = port
    taken = set(names.values())
    public = sorted(
        (name, info["bits"])
        for name, info in module["netnames"].items()
        if not name.startswith("$") and not info.get("hide_name", 0)
    )
    for name, bits in public:
        for position, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            base = spice_name(name if len(bits) == 1 else f"{name}_{position}")
            candidate = base
            suffix = 1
            while candidate in taken:
                candidate = f"{base}_{suffix}"
                suffix += 1
            names[bit] = candidate
            taken.add(candidate)
    return names


def build(json_path, orders, directions):
    design = json.loads(Path(json_path).read_text())
    if TOP not in design["modules"]:
        sys.exit(f"ready_spice: module {TOP} is missing from {json_path}")
    module = design["modules"][TOP]
    ports = sorted(module["ports"])
    if ports not in (sorted(SUBCKT_PORTS[2:]), sorted(SUBCKT_PORTS)):
        sys.exit(f"ready_spice: ports {ports} differ from {SUBCKT_PORTS[2:]} and {SUBCKT_PORTS}")
    supply_bits = {}
    for supply in SUBCKT_PORTS[:2]:
        if supply in module["ports"]:
            bits = module["ports"][supply]["bits"]
            if len(bits) != 1:
                sys.exit(f"ready_spice: port {supply} is a bus")
            supply_bits[supply] = bits[0]
    names = net_names(module)
    spare = 0

    def net(bit):
        if not isinstance(bit, int):
            sys.exit(f"ready_spice: constant {bit!r} on a cell pin, map it to a conb cell")
        if bit not in names:
            names[bit] = f"net_{bit}"
        return names[bit]

    instances = []
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if not kind.startswith(KIT_PREFIX) or kind not in orders:
            sys.exit(f"ready_spice: cell {cell_name} of type {kind} is no kit cell")
        # fill and tap cells have supply pins only, and no Liberty entry
        if kind not in directions and any(pin not in SUPPLY for pin in orders[kind]):
            sys.exit(f"ready_spice: cell type {kind} is missing from the Liberty file")
        connections = cell["connections"]
        unknown = set(connections) - set(orders[kind])
        if unknown:
            sys.exit(f"ready_spice: {kind} has no pins {sorted(unknown)}")
        nodes = []
        for pin in orders[kind]:
            if pin in SUPPLY:
                supply = SUPPLY[pin]
                if supply_bits and connections.get(pin) != [supply_bits[supply]]:
                    sys.exit(f"ready_spice: supply pin {pin} of {cell_name} ({kind}) is not on {supply}")
                nodes.append(supply)
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    sys.exit(f"ready_spice: pin {pin} of {cell_name} is {len(bits)} bits wide")
                nodes.append(net(bits[0]))
            elif directions[kind].get(pin) == "output":
                spare += 1
                nodes.append(f"open_{spare}")
            elif pin in directions[kind]:
                sys.exit(f"ready_spice: {directions[kind][pin]} pin {pin} of {cell_name} ({kind}) "
                         "is unconnected, so it would float in the netlist")
            else:
                sys.exit(f"ready_spice: pin {pin} of {kind} has no direction in the Liberty file")
        instances.append(f"X{index} {' '.join(nodes)} {kind}")
    return instances


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys JSON netlist")
    parser.add_argument("spice", help="SPICE netlist to write")
    parser.add_argument("--liberty", type=Path, help="Liberty of the cells, default the kit's typical one")
    parser.add_argument("--kit-spice", type=Path, help="SPICE of the cells, default the kit's")
    args = parser.parse_args()

    liberty = args.liberty or kit_path("lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
    kit_spice = args.kit_spice or kit_path("spice/sky130_fd_sc_hd.spice")
    if not kit_spice.is_file():
        sys.exit(f"ready_spice: no kit SPICE file {kit_spice}")
    orders = kit_port_orders(kit_spice)
    instances = build(args.json, orders, pin_directions(liberty))

    text = [
        f"* {TOP} in sky130_fd_sc_hd cells, written by scripts/ready_spice.py from "
        f"{Path(args.json).name}. Generated, do not edit.",
        f".subckt {TOP} {' '.join(SUBCKT_PORTS)}",
        *instances,
        f".ends {TOP}",
        "",
    ]
    out = Path(args.spice)
    temporary = out.with_suffix(".tmp")
    temporary.write_text("\n".join(text))
    temporary.replace(out)


if __name__ == "__main__":
    main()
