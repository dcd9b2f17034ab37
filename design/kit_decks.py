"""Write the kit includes of the design decks from $PDK_ROOT and the corners of the sign-off limits."""

import os
import sys
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "flocco.limits.toml"
RESCAP = {"low": "low", "high": "high", None: "typical"}
PARAMETERS = {"low": "low", "high": "high", None: "nom"}


def corner_deck(corner, combined):
    process = corner["process"]
    res = corner.get("res")
    cap = corner.get("cap")
    lines = [
        f"* Kit models of the {corner['name']} corner for the design decks, written by make design-decks",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{PARAMETERS[res]}.spice",
        f".include {combined}/continuous/parameters_cap_{PARAMETERS[cap]}.spice",
    ]
    for models in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{models}.spice")
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/{rescap}.spice",
        f".include {combined}/rescap/{rescap}__lin.spice",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
    ]
    for name, value in corner.get("params", {}).items():
        lines.append(f".param {name}={value:g}")
    return lines


def main(folder):
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("error: PDK_ROOT is not set")
    kit = Path(root) / "sky130A"
    combined = kit / "libs.tech" / "combined"
    cells = kit / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

    decks = {"cells.spice": ["* Kit standard cells for the design decks, written by make design-decks",
                             f".include {cells}"]}
    with open(LIMITS, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    for corner in corners:
        decks[f"corners/{corner['name']}.spice"] = corner_deck(corner, combined)

    # Every include must exist, so a moved kit fails here and not inside ngspice.
    for name, lines in decks.items():
        for line in lines:
            if line.startswith(".include ") and not Path(line.split(None, 1)[1]).is_file():
                sys.exit(f"error: {name} would include {line.split(None, 1)[1]}, which does not exist")

    for name, lines in decks.items():
        path = Path(folder) / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: kit_decks.py FOLDER")
    main(sys.argv[1])
