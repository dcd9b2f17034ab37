import numpy as np
import pytest

from test_periods import VDD, write_wrdata
from test_posts import post

FALL = 100e-9
RISE = 1.6e-6
RAMP = 1e-6


def pins_columns(levels=None, cap=300e-15, stop=3e-6):
    """pd ramps as the pin bench drives it, with each receiver switching at a given pd level."""
    levels = levels or {"core_wake": 0.7, "out_wake": 0.55, "vddl_wake": 0.6, "core_sleep": 0.75,
                        "out_sleep": 0.8}
    time = np.linspace(0.0, stop, 30001)
    pd = np.interp(time, [0, FALL, FALL + RAMP, RISE, RISE + RAMP, stop], [VDD, VDD, 0, 0, VDD, VDD])

    def receiver(wake, sleep):
        # low in pd, high once pd falls through wake, low again once it rises through sleep
        woken = time[np.argmax((time > FALL) & (pd <= wake))]
        slept = time[np.argmax((time > RISE) & (pd >= sleep))]
        return np.where((time >= woken) & (time < slept), VDD, 0.0)

    # the source current charges cap at the ramp's slope, out of the pin on the falling ramp
    slope = VDD / RAMP
    current = np.where((time > FALL) & (time < FALL + RAMP), cap * slope, 0.0)
    current = np.where((time > RISE) & (time < RISE + RAMP), -cap * slope, current)
    return {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(pd)": pd,
        "v(xdut.xcore.pd_b)": receiver(levels["core_wake"], levels["core_sleep"]),
        "v(xdut.rst_n)": receiver(levels["out_wake"], levels["out_sleep"]),
        "v(xdut.vddl)": receiver(levels["vddl_wake"], 1.0),
        "i(vpd)": current,
    }


def test_pins_figures(tmp_path):
    write_wrdata(tmp_path / "pins.txt", pins_columns())
    code, figures, error = post("pins", tmp_path)
    assert code == 0, error
    assert figures["pd_core_wake_v"] == pytest.approx(0.7, abs=2e-3)
    assert figures["pd_out_wake_v"] == pytest.approx(0.55, abs=2e-3)
    assert figures["pd_vddl_wake_v"] == pytest.approx(0.6, abs=2e-3)
    assert figures["pd_core_sleep_v"] == pytest.approx(0.75, abs=2e-3)
    assert figures["pd_out_sleep_v"] == pytest.approx(0.8, abs=2e-3)
    assert figures["pd_low_v"] == pytest.approx(0.55, abs=2e-3)
    assert figures["pd_high_v"] == pytest.approx(0.8, abs=2e-3)
    assert figures["pd_cap_ff"] == pytest.approx(300.0, rel=1e-2)


@pytest.mark.parametrize("first, second", [(0.5, 0.7), (0.7, 0.5)])
def test_pins_takes_the_lowest_wake_level_in_either_order(tmp_path, first, second):
    levels = {"core_wake": first, "out_wake": second, "vddl_wake": 0.9, "core_sleep": second + 0.1,
              "out_sleep": first + 0.1}
    write_wrdata(tmp_path / "pins.txt", pins_columns(levels))
    code, figures, error = post("pins", tmp_path)
    assert code == 0, error
    assert figures["pd_low_v"] == pytest.approx(0.5, abs=2e-3)
    assert figures["pd_high_v"] == pytest.approx(0.8, abs=2e-3)


def test_pins_with_a_receiver_that_never_wakes_fails(tmp_path):
    columns = pins_columns()
    columns["v(xdut.rst_n)"] = np.zeros_like(columns["time"])
    write_wrdata(tmp_path / "pins.txt", columns)
    code, figures, error = post("pins", tmp_path)
    assert code != 0
    assert figures == {}
    assert "rst_n" in error


def test_pins_cut_short_fails(tmp_path):
    write_wrdata(tmp_path / "pins.txt", pins_columns(stop=2e-6))
    code, figures, error = post("pins", tmp_path)
    assert code != 0
    assert figures == {}


def test_pins_missing_record_fails(tmp_path):
    code, figures, error = post("pins", tmp_path)
    assert code != 0
    assert "no such file" in error
