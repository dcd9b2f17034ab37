import numpy as np

from test_periods import VDD, write_wrdata
from test_posts import post

PERIOD = 30e-9
HIGH = PERIOD / 3
STEP = 0.05e-9
EDGE = 0.2e-9


def wave(time, rises, width):
    """A full-swing wave high for width after each rise, with linear edges."""
    level = np.zeros_like(time)
    for rise in rises:
        level = np.maximum(level, np.clip(np.minimum(time - rise, rise + width - time) / EDGE + 0.5, 0, 1))
    return VDD * level


def record(restarts=(3, 6), masked=8, short=None, pulses=10):
    """pd pulses, two of them full restarts and the rest ignored. short shrinks one clk period."""
    pulse_starts = []
    ck = []
    clk = []
    sleeps = [(0.0, 51e-9)]
    time_now = 50e-9 + 20e-9
    woken = True
    for index in range(pulses + 1):
        skip = masked if woken else 0
        edges = time_now + PERIOD * np.arange(skip + 5)
        ck += list(edges)
        clk += list(edges[skip:] + 2e-9)
        if index == pulses:
            break
        start = edges[-1] + 0.4 * PERIOD
        pulse_starts.append(start)
        woken = index in restarts
        if woken:
            sleeps.append((start + 2e-9, start + 25e-9))
            time_now = start + 45e-9
        else:
            time_now = edges[-1] + PERIOD
    stop = ck[-1] + PERIOD
    clk = np.array(clk)
    if short is not None:
        clk[short:] -= 0.1 * PERIOD
    time = np.arange(0.0, stop, STEP)
    pd = np.maximum(VDD * (time < 50e-9), wave(time, pulse_starts, 3e-9))
    pds = np.zeros_like(time)
    for rise, fall in sleeps:
        pds = np.maximum(pds, VDD * np.clip(np.minimum(time - rise, fall - time) / EDGE + 0.5, 0, 1))
    return {"time": time, "v(vdd)": np.full_like(time, VDD), "v(pd)": pd, "v(xdut.pds)": pds,
            "v(xdut.ck)": wave(time, ck, HIGH), "v(clk)": wave(time, clk, HIGH)}


def test_pulse_counts_nothing_in_a_clean_record(tmp_path):
    write_wrdata(tmp_path / "pulse.txt", record())
    code, figures, error = post("pulse", tmp_path)
    assert code == 0, error
    assert figures["bad_events"] == 0
    assert figures["restarts"] == 2
    assert figures["pulse_03_restart"] == 1
    assert figures["pulse_04_restart"] == 0


def test_pulse_counts_a_wake_that_masks_seven(tmp_path):
    write_wrdata(tmp_path / "pulse.txt", record(masked=7))
    code, figures, error = post("pulse", tmp_path)
    assert code == 0, error
    assert figures["bad_wakes"] == 2


def test_pulse_counts_a_disturbed_period(tmp_path):
    write_wrdata(tmp_path / "pulse.txt", record(short=30))
    code, figures, error = post("pulse", tmp_path)
    assert code == 0, error
    assert figures["off_clk_periods"] >= 1
    assert figures["bad_events"] >= 1


def test_pulse_with_a_missing_pulse_fails(tmp_path):
    write_wrdata(tmp_path / "pulse.txt", record(pulses=19))
    code, _, error = post("pulse", tmp_path)
    assert code != 0
    assert "pd pulses" in error
