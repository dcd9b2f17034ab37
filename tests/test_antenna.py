"""Magic's antenna check of a drawn cell (layout/antenna.tcl) finds a long wire on a gate."""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MAGIC_RC = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


def magic(script, folder, **env):
    if shutil.which("magic") is None or not MAGIC_RC.is_file():
        pytest.fail("Magic or the kit's magicrc is missing, so the antenna check cannot run")
    subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGIC_RC), str(script)],
        cwd=folder, env={**os.environ, "ROOT": str(ROOT), **env},
        stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, check=True, timeout=300,
    )


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("antenna")
    magic(ROOT / "tests" / "cases" / "antenna_cells.tcl", folder)
    return folder


def count(cells, cell):
    folder = cells / cell
    folder.mkdir()
    magic(ROOT / "layout" / "antenna.tcl", folder, GDS=str(cells / f"{cell}.gds"), CELL=cell)
    name, number = (folder / "antenna.txt").read_text().split()
    assert name == cell
    return int(number)


def test_long_wire_on_a_gate_is_a_violation(cells):
    assert count(cells, "antenna_long") > 0


def test_short_wire_on_a_gate_is_clean(cells):
    assert count(cells, "antenna_short") == 0
