import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("core_caps", ROOT / "scripts" / "core_caps.py")
core_caps = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(core_caps)

NETLIST = """* flocco_core, extracted by Magic
.subckt flocco_core vdd vss ictl pd ck
X0 n1 vss sky130_fd_pr__cap_mim_m3_1 l=7.35 w=7.35
Cw0 n1 vss 30e-15
Cw1 n2 n1 2e-15
Cw2 n1 vbp 0.5e-15
Cw3 n2 vss 20e-15
Cw4 vbc n2 1.5e-15
Cw5 n3 vss 10e-15
Cw6 n3 vbc 0.25e-15
Cw7 vbp vss 5e-15
.ends flocco_core
"""


def figures(tmp_path, text=NETLIST):
    path = tmp_path / "core.spice"
    path.write_text(text)
    return dict(core_caps.node_figures(core_caps.read_caps(path)))


def test_node_totals_and_couplings(tmp_path):
    rows = figures(tmp_path)
    assert rows["n1 total"] == pytest.approx(32.5)
    assert rows["n2 total"] == pytest.approx(23.5)
    assert rows["n3 total"] == pytest.approx(10.25)
    assert rows["n1-n2"] == pytest.approx(2.0)
    assert rows["n2-n3"] == 0.0
    assert rows["n2-vbc"] == pytest.approx(1.5)
    assert rows["n1+n2+n3-vbp"] == pytest.approx(0.5)
    assert rows["n1+n2+n3-vbc"] == pytest.approx(1.75)


def test_missing_net_fails(tmp_path):
    with pytest.raises(ValueError, match="vbc"):
        figures(tmp_path, NETLIST.replace("vbc", "vbx"))


def test_garbled_capacitor_fails(tmp_path):
    with pytest.raises(ValueError):
        figures(tmp_path, NETLIST.replace("Cw3 n2 vss 20e-15", "Cw3 n2 vss twenty"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        core_caps.read_caps(tmp_path / "none.spice")
