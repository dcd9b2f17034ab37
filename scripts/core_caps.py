#!/usr/bin/env python3
"""Ring-node wiring capacitance of the extracted core, and the core's area."""

import argparse
import itertools
import sys

NODES = ["n1", "n2", "n3"]
BIAS = ["vbp", "vbc"]


def read_caps(path):
    """Capacitors of a Magic netlist as {frozenset({a, b}): farads}."""
    caps = {}
    with open(path) as netlist:
        for number, line in enumerate(netlist, 1):
            fields = line.split()
            if not fields or not fields[0].upper().startswith("C"):
                continue
            if len(fields) < 4:
                raise ValueError(f"{path}:{number}: short capacitor line")
            pair = frozenset(fields[1:3])
            caps[pair] = caps.get(pair, 0.0) + float(fields[3])
    if not caps:
        raise ValueError(f"{path}: no capacitors")
    return caps


def node_figures(caps):
    """Rows of (name, fF): each node's total, the node pairs, each node to each bias line."""
    names = set().union(*caps)
    missing = [net for net in NODES + BIAS if net not in names]
    if missing:
        raise ValueError(f"nets not in the netlist: {' '.join(missing)}")

    rows = []
    for node in NODES:
        total = sum(value for pair, value in caps.items() if node in pair)
        rows.append((f"{node} total", 1e15 * total))
    for first, second in itertools.combinations(NODES, 2):
        rows.append((f"{first}-{second}", 1e15 * caps.get(frozenset((first, second)), 0.0)))
    for node, line in itertools.product(NODES, BIAS):
        rows.append((f"{node}-{line}", 1e15 * caps.get(frozenset((node, line)), 0.0)))
    for line in BIAS:
        coupled = sum(caps.get(frozenset((node, line)), 0.0) for node in NODES)
        rows.append((f"n1+n2+n3-{line}", 1e15 * coupled))
    return rows


def area_um2(gds):
    import klayout.db as db

    layout = db.Layout()
    layout.read(gds)
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="build/extracted/flocco_core.spice")
    parser.add_argument("--gds", help="build/layout/flocco_core.gds, for the area")
    args = parser.parse_args(argv)

    for name, value in node_figures(read_caps(args.netlist)):
        print(f"{name:14s} {value:8.2f} fF")
    if args.gds:
        width, height = area_um2(args.gds)
        print(f"{'area':14s} {width * height:8.0f} um2 ({width:.1f} x {height:.1f} um)")


if __name__ == "__main__":
    sys.exit(main())
