import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)


def entry(where, value):
    return {"where": where, "value": value}


def test_corner_figure_is_the_worst_point_by_the_limit():
    entries = [entry("typical temp=-40", 0.25), entry("typical temp=125", 0.87), entry("fast_hot temp=27", 0.35)]
    assert datasheet.corner_figures({"max": 10}, entries) == {
        "typical": "0.87", "slow_cold": "no figure", "fast_hot": "0.35"}
    assert datasheet.corner_figures({"min": 0}, entries)["typical"] == "0.25"
    assert datasheet.corner_figures({"min": 8, "max": 8}, [entry("typical", 7), entry("typical", 9)])["typical"] == "7 to 9"


def test_corner_figure_outside_the_rows_corners_is_empty():
    figures = datasheet.corner_figures({"max": 0.02, "samples": 40}, [entry("typical, sigma/mean of 40 samples", 0.0149)])
    assert figures == {"typical": "0.0149", "slow_cold": "", "fast_hot": ""}


def test_netlist_label_reads_the_cell_headers(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench tune\n* flocco_core, extracted by Magic\n.subckt flocco_core a\n"
                     ".ends\n* flocco_out, extracted by Magic\n* flocco_pd, extracted by Magic\n"
                     "* flocco_ready, extracted by Magic\n"
                     "* sky130_fd_sc_hd__buf_2\n")
    assert datasheet.netlist_label(datasheet.cell_headers(cells)) == datasheet.LEAVES_LABEL
    cells.write_text("* The cells of bench tune\n* flocco_core, extracted by Magic\n* flocco_out, extracted by Magic\n"
                     "* flocco_ready\n")
    assert datasheet.netlist_label(datasheet.cell_headers(cells)) == (
        "extracted flocco_core, flocco_out, the rest schematic")
    cells.write_text("* The cells of bench model\n* flocco_core, extracted by Magic\n")
    assert datasheet.netlist_label(datasheet.cell_headers(cells)) == datasheet.CORE_LABEL
    cells.write_text("* The cells of bench tune\n* flocco_core\n* flocco_out\n")
    assert datasheet.netlist_label(datasheet.cell_headers(cells)) == "schematic"


def test_model_parameters_in_datasheet_units(tmp_path):
    compared = {str(current): {"f": 1e6 * current} for current in (4, 16, 32)}
    model = dict(compared, **{"32": {"f": 1.01 * 32e6}})
    for corner in datasheet.CORNERS:
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "model_params.json").write_text(json.dumps({
            "parameters": {"cycle_charge": 1e-12, "cycle_delay": 6e-9, "start_time": 40e-9, "start_periods": 0.5,
                           "beta": 4e-4, "vdrop": 0.9},
            "core": compared, "model": model}))
    fitted = datasheet.model_parameters(tmp_path)["typical"]
    assert fitted["charge"] == pytest.approx(1.0)
    assert fitted["delay"] == pytest.approx(6.0)
    assert fitted["beta"] == pytest.approx(400)
    assert fitted["err_4"] == pytest.approx(0)
    assert fitted["err_32"] == pytest.approx(1.0)


def test_model_parameters_fail_without_a_corner(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="model bench has not run"):
        datasheet.model_parameters(tmp_path)
