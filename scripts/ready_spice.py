#!/usr/bin/env python3
"""Write the SPICE netlist of the synthesised flocco_ready from its Yosys JSON netlist."""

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


def kit_spice_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("ready_spice: PDK_ROOT is not set")
    return Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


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


def build(json_path, orders):
    design = json.loads(Path(json_path).read_text())
    if TOP not in design["modules"]:
        sys.exit(f"ready_spice: module {TOP} is missing from {json_path}")
    module = design["modules"][TOP]
    if sorted(module["ports"]) != sorted(SUBCKT_PORTS[2:]):
        sys.exit(f"ready_spice: ports {sorted(module['ports'])} differ from {SUBCKT_PORTS[2:]}")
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
        connections = cell["connections"]
        unknown = set(connections) - set(orders[kind])
        if unknown:
            sys.exit(f"ready_spice: {kind} has no pins {sorted(unknown)}")
        nodes = []
        for pin in orders[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    sys.exit(f"ready_spice: pin {pin} of {cell_name} is {len(bits)} bits wide")
                nodes.append(net(bits[0]))
            else:
                # an output left open by synthesis, such as Q_N
                spare += 1
                nodes.append(f"open_{spare}")
        instances.append(f"X{index} {' '.join(nodes)} {kind}")
    return instances


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys JSON netlist")
    parser.add_argument("spice", help="SPICE netlist to write")
    args = parser.parse_args()

    orders = kit_port_orders(kit_spice_path())
    instances = build(args.json, orders)

    text = [
        f"* {TOP}, synthesised by Yosys to sky130_fd_sc_hd cells. Generated, do not edit.",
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
