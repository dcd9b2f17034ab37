import numpy as np
import pytest

from flocco import periods, wake_1u
from test_periods import PERIOD, VDD, edges_from_periods, ring_columns, square, write_wrdata
from test_posts import post, rail_dips

LENGTHS = [1.2 * PERIOD, 1.01 * PERIOD] + [PERIOD] * 11
FIRST = 150e-9


def clock_wave(time, edges, rises, falls, swing=VDD):
    """Trapezoids centred on each rising edge and half a period later, with 0 to 100% ramps
    of the given lengths."""
    corners_t = [0.0]
    corners_v = [0.0]
    for edge, rise, fall in zip(edges, rises, falls):
        drop = edge + PERIOD / 2
        corners_t += [edge - rise / 2, edge + rise / 2, drop - fall / 2, drop + fall / 2]
        corners_v += [0.0, swing, swing, 0.0]
    corners_t.append(time[-1] + 1.0)
    corners_v.append(0.0)
    return np.interp(time, corners_t, corners_v)


def wake_1u_columns(rises=None, falls=None, clk_after=8):
    columns = ring_columns(LENGTHS, first=FIRST, release=100e-9)
    time = columns["time"]
    edges = edges_from_periods(FIRST, LENGTHS)
    count = edges.size
    rises = [0.5e-9] * count if rises is None else rises
    falls = [0.6e-9] * count if falls is None else falls
    columns["v(xdut.ckbuf)"] = clock_wave(time, edges + 0.4e-9, rises, falls)
    columns["v(xdut.vddl)"] = np.where(time > 100e-9, VDD, 0.0)
    _, clk = square(edges[clk_after:] + 3e-9, time[-1] + 0.1e-9, step=time[1] - time[0])
    columns["v(clk)"] = clk[:time.size]
    columns["v(ready)"] = np.where(time > edges[clk_after - 1] + 2e-9, VDD, 0.0)
    columns["i(vsource)"] = np.where(time > 100e-9, 1e-6, 0.0)
    columns["v(xdut.rst_n)"] = np.where(time > 120e-9, VDD, 0.0)
    columns["v(xdut.xcore.join)"] = np.where(time > 112e-9, VDD, 0.0)
    return columns


def test_wake_1u_figures(tmp_path):
    write_wrdata(tmp_path / "wake_1u.txt", wake_1u_columns())
    code, figures, error = post("wake_1u", tmp_path)
    assert code == 0, error
    assert figures["masked_cycles"] == 8
    assert figures["ck_rise_ns"] == pytest.approx(0.4, abs=0.01)
    assert figures["ck_fall_ns"] == pytest.approx(0.48, abs=0.02)
    assert figures["core_rise_ns"] == pytest.approx(0.8, abs=0.01)
    assert figures["core_fall_ns"] == pytest.approx(0.8, abs=0.01)
    assert figures["ckbuf_pd_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["f_1u_mhz"] == pytest.approx(12.5, rel=1e-5)
    assert figures["first_clk_err_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["pd_to_clk_ns"] == pytest.approx(50 + 1e9 * 8.21 * PERIOD + 3, abs=0.1)
    assert figures["pd_to_ready_ns"] == pytest.approx(50 + 1e9 * 7.21 * PERIOD + 2, abs=0.1)
    assert figures["min_ck_period_ns"] == pytest.approx(1e9 * PERIOD, rel=1e-4)
    assert figures["hold_ns"] == pytest.approx(12.0, abs=0.1)
    assert figures["hold_ck_edges"] == 0


@pytest.mark.parametrize("slow", [1, 11])
def test_wake_1u_takes_the_slowest_edge_in_either_place(tmp_path, slow):
    rises = [0.5e-9] * 14
    falls = [0.6e-9] * 14
    rises[slow] = 2e-9
    falls[13 - slow] = 1.5e-9
    write_wrdata(tmp_path / "wake_1u.txt", wake_1u_columns(rises, falls))
    code, figures, error = post("wake_1u", tmp_path)
    assert code == 0, error
    assert figures["ck_rise_ns"] == pytest.approx(1.6, abs=0.01)
    assert figures["ck_fall_ns"] == pytest.approx(1.2, abs=0.02)


def test_wake_1u_counts_an_early_clock(tmp_path):
    write_wrdata(tmp_path / "wake_1u.txt", wake_1u_columns(clk_after=5))
    code, figures, error = post("wake_1u", tmp_path)
    assert code == 0, error
    assert figures["masked_cycles"] == 5


def test_wake_1u_without_a_logic_clock_fails(tmp_path):
    columns = wake_1u_columns()
    columns["v(xdut.ckbuf)"] = np.zeros_like(columns["time"])
    write_wrdata(tmp_path / "wake_1u.txt", columns)
    code, figures, error = post("wake_1u", tmp_path)
    assert code != 0
    assert figures == {}
    assert "no full rising edge" in error


def test_wake_1u_garbled_record_fails(tmp_path):
    path = tmp_path / "wake_1u.txt"
    write_wrdata(path, wake_1u_columns())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, error = post("wake_1u", tmp_path)
    assert code != 0
    assert figures == {}
    assert "not a number" in error


def test_a_dip_is_no_edge():
    time = np.linspace(0, 10e-9, 1001)
    voltage = np.interp(time, [0, 1e-9, 2e-9, 4e-9, 5e-9, 6e-9, 7e-9, 10e-9],
                        [0, 0, VDD, VDD, 0.9, VDD, VDD, VDD])
    rises = periods.transition_times(time, voltage, VDD, rising=True)
    falls = periods.transition_times(time, voltage, VDD, rising=False)
    assert rises == pytest.approx([0.8e-9], abs=1e-12)
    assert falls.size == 0


@pytest.mark.parametrize("rise_dip, fall_dip", [(0.025, 0.035), (0.035, 0.025)])
def test_wake_1u_droop_takes_the_deeper_dip_in_either_direction(tmp_path, rise_dip, fall_dip):
    columns = wake_1u_columns()
    time = columns["time"]
    rises = edges_from_periods(FIRST, LENGTHS)[8:] + 3e-9
    falls = rises[:-1] + PERIOD / 2
    columns["v(xdut.vddl)"] = columns["v(xdut.vddl)"] - np.maximum(rail_dips(time, rises, rise_dip),
                                                                   rail_dips(time, falls, fall_dip))
    write_wrdata(tmp_path / "wake_1u.txt", columns)
    code, figures, error = post("wake_1u", tmp_path)
    assert code == 0, error
    assert figures["vddl_droop_mv"] == pytest.approx(35.0, abs=0.5)


def test_wake_1u_flat_rail_has_no_droop(tmp_path):
    write_wrdata(tmp_path / "wake_1u.txt", wake_1u_columns())
    code, figures, error = post("wake_1u", tmp_path)
    assert code == 0, error
    assert figures["vddl_droop_mv"] == pytest.approx(0.0, abs=1e-6)


def test_wake_1u_droop_without_clk_edges_fails(tmp_path):
    columns = wake_1u_columns()
    columns["v(xdut.vddl)"][columns["time"] > 100e-9] = VDD
    columns["v(clk)"] = np.zeros_like(columns["time"])
    write_wrdata(tmp_path / "wake_1u.txt", columns)
    code, figures, error = post("wake_1u", tmp_path)
    assert code != 0
    assert figures == {}
