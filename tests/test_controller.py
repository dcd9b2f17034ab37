import numpy as np
import pytest

from test_periods import PERIOD, VDD, square, write_wrdata
from test_posts import post

STEP = 0.5e-9


def controller_columns(wakes, stop, masks=None, runt_at=None):
    """pd low from each wake to its sleep, ck running 20 ns after each wake, clk from the edge after
    each wake's mask (eight cycles unless masks says otherwise)."""
    masks = masks or [8] * len(wakes)
    time = np.arange(0.0, stop, STEP)
    pd = np.full_like(time, VDD)
    ck_edges = []
    clk_edges = []
    for (release, sleep), mask in zip(wakes, masks):
        pd[(time > release) & (time < sleep)] = 0.0
        edges = np.arange(release + 20e-9, sleep - 0.6 * PERIOD, PERIOD)
        ck_edges += list(edges)
        clk_edges += list(edges[mask:] + 2e-9)
    _, ck = square(ck_edges, stop, step=STEP)
    _, clk = square(clk_edges, stop, step=STEP)
    if runt_at is not None:
        # a pulse of half the swing
        clk = np.where((time > runt_at) & (time < runt_at + 5e-9), 0.5 * VDD, clk)
    return {"time": time, "v(vdd)": np.full_like(time, VDD), "v(pd)": pd, "v(xdut.ck)": ck[:time.size],
            "v(clk)": clk[:time.size], "v(request)": np.zeros_like(time)}


WAKES = [(50e-9, 1.65e-6), (1.75e-6, 3.25e-6), (4.25e-6, 5.85e-6)]
STOP = 7.4e-6


def test_controller_figures(tmp_path):
    wakes = WAKES + [(6.0e-6, STOP + 1e-6)]
    write_wrdata(tmp_path / "controller.txt", controller_columns(wakes, STOP))
    code, figures, error = post("controller", tmp_path)
    assert code == 0, error
    assert figures["wakes"] == 4
    assert figures["bad_wakes"] == 0
    assert figures["fewest_masked_cycles"] == 8
    assert figures["most_masked_cycles"] == 8
    assert figures["bad_clk_pulses"] == 0
    assert figures["clk_high_ns"] == pytest.approx(1e9 * PERIOD / 2, rel=1e-2)
    assert figures["shortest_sleep_ns"] == pytest.approx(100.0, abs=1.0)
    assert figures["longest_sleep_ns"] == pytest.approx(1000.0, abs=1.0)


@pytest.mark.parametrize("masks", [[7, 8, 8], [8, 8, 9]])
def test_controller_counts_a_wake_with_a_wrong_mask_in_either_place(tmp_path, masks):
    write_wrdata(tmp_path / "controller.txt", controller_columns(WAKES, STOP, masks=masks))
    code, figures, error = post("controller", tmp_path)
    assert code == 0, error
    assert figures["bad_wakes"] == 1
    assert figures["fewest_masked_cycles"] == min(masks)
    assert figures["most_masked_cycles"] == max(masks)


def test_controller_counts_a_runt(tmp_path):
    write_wrdata(tmp_path / "controller.txt", controller_columns(WAKES, STOP, runt_at=3.5e-6))
    code, figures, error = post("controller", tmp_path)
    assert code == 0, error
    assert figures["bad_clk_pulses"] == 1


def test_controller_counts_a_wake_without_clk(tmp_path):
    # the third wake sleeps again before its mask is over
    wakes = WAKES[:2] + [(4.25e-6, 4.25e-6 + 5 * PERIOD)]
    write_wrdata(tmp_path / "controller.txt", controller_columns(wakes, STOP))
    code, figures, error = post("controller", tmp_path)
    assert code == 0, error
    assert figures["wakes"] == 3
    assert figures["bad_wakes"] == 1


def test_controller_missing_record_fails(tmp_path):
    code, figures, error = post("controller", tmp_path)
    assert code != 0
    assert figures == {}
    assert "no such file" in error


def test_controller_without_a_sleep_fails(tmp_path):
    write_wrdata(tmp_path / "controller.txt", controller_columns([(50e-9, STOP + 1e-6)], STOP))
    code, figures, error = post("controller", tmp_path)
    assert code != 0
    assert figures == {}
