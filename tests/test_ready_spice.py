import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

LIBERTY = """\
/* two cells of a made-up library, { in a comment } */
library ("tiny") {
    cell ("sky130_fd_sc_hd__dfrbp_1") {
        ff ("IQ","IQ_N") {
            next_state : "D";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("RESET_B") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "(IQ)";
        }
        pin ("Q_N") {
            direction : "output";
            function : "(IQ_N)";
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
}
"""

KIT_SPICE = """\
.subckt sky130_fd_sc_hd__dfrbp_1 CLK D RESET_B VGND VNB VPB VPWR Q
+ Q_N
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
"""


def design(flop_pins):
    ports = {"ck": 2, "rst_n": 3, "gck": 4, "rdy": 5}
    return {"modules": {"flocco_ready": {
        "ports": {name: {"direction": "output" if name in ("gck", "rdy") else "input", "bits": [bit]}
                  for name, bit in ports.items()},
        "netnames": {"state": {"hide_name": 0, "bits": [6]}},
        "cells": {
            "flop": {"type": "sky130_fd_sc_hd__dfrbp_1", "connections": flop_pins},
            "gate": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [6], "Y": [4]}},
        },
    }}}


CONNECTED = {"CLK": [2], "D": [6], "RESET_B": [3], "Q": [5]}

# Final netlist of the routed block: supply ports vddl (bit 7) and vss (bit 8) on every cell
RAILS = {"VGND": [8], "VNB": [8], "VPB": [7], "VPWR": [7]}


def final_design(fill_rails=RAILS):
    routed = design({**CONNECTED, **RAILS})
    module = routed["modules"]["flocco_ready"]
    module["ports"]["vddl"] = {"direction": "inout", "bits": [7]}
    module["ports"]["vss"] = {"direction": "inout", "bits": [8]}
    module["cells"]["gate"]["connections"].update(RAILS)
    module["cells"]["fill"] = {"type": "sky130_fd_sc_hd__fill_1", "connections": dict(fill_rails)}
    module["cells"]["tap"] = {"type": "sky130_fd_sc_hd__tapvpwrvgnd_1",
                              "connections": {"VGND": [8], "VPWR": [7]}}
    return routed


def run(folder, flop_pins, liberty=LIBERTY, netlist=None):
    if liberty is not None:
        (folder / "cells.lib").write_text(liberty)
    (folder / "cells.spice").write_text(KIT_SPICE)
    (folder / "ready.json").write_text(json.dumps(netlist or design(flop_pins)))
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    return subprocess.run(
        [sys.executable, "scripts/ready_spice.py", str(folder / "ready.json"), str(folder / "ready.spice"),
         "--liberty", str(folder / "cells.lib"), "--kit-spice", str(folder / "cells.spice")],
        cwd=ROOT, env=environment, capture_output=True, text=True)


def test_open_output_gets_its_own_net(tmp_path):
    result = run(tmp_path, CONNECTED)
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "ready.spice").read_text().splitlines()
    assert "X0 ck state rst_n vss vss vddl vddl rdy open_1 sky130_fd_sc_hd__dfrbp_1" in lines
    assert "X1 state vss vss vddl vddl gck sky130_fd_sc_hd__inv_1" in lines


def test_open_input_fails(tmp_path):
    result = run(tmp_path, {"CLK": [2], "D": [6], "Q": [5], "Q_N": [7]})
    assert result.returncode != 0
    assert "input pin RESET_B of flop" in result.stderr
    assert not (tmp_path / "ready.spice").exists()


def test_cell_missing_from_liberty_fails(tmp_path):
    liberty = LIBERTY.replace("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2")
    result = run(tmp_path, CONNECTED, liberty)
    assert result.returncode != 0
    assert "sky130_fd_sc_hd__inv_1 is missing from the Liberty file" in result.stderr


def test_truncated_liberty_fails(tmp_path):
    result = run(tmp_path, CONNECTED, LIBERTY.rstrip()[:-1])
    assert result.returncode != 0
    assert "not a whole Liberty library" in result.stderr


def test_missing_liberty_fails(tmp_path):
    result = run(tmp_path, CONNECTED, None)
    assert result.returncode != 0
    assert "no Liberty file" in result.stderr


def test_final_netlist_with_fill_and_taps(tmp_path):
    result = run(tmp_path, None, netlist=final_design())
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "ready.spice").read_text().splitlines()
    assert ".subckt flocco_ready vddl vss ck rst_n gck rdy" in lines
    assert "X0 vss vss vddl vddl sky130_fd_sc_hd__fill_1" in lines
    assert "X1 ck state rst_n vss vss vddl vddl rdy open_1 sky130_fd_sc_hd__dfrbp_1" in lines
    assert "X3 vss vddl sky130_fd_sc_hd__tapvpwrvgnd_1" in lines


def test_supply_pin_on_the_wrong_rail_fails(tmp_path):
    result = run(tmp_path, None, netlist=final_design({**RAILS, "VPB": [8]}))
    assert result.returncode != 0
    assert "supply pin VPB of fill" in result.stderr
    assert not (tmp_path / "ready.spice").exists()


def test_one_supply_port_alone_fails(tmp_path):
    routed = final_design()
    del routed["modules"]["flocco_ready"]["ports"]["vss"]
    result = run(tmp_path, None, netlist=routed)
    assert result.returncode != 0
    assert "differ" in result.stderr
