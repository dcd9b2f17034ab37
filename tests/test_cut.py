import numpy as np

from test_periods import VDD, write_wrdata
from test_posts import post
from test_pulse import EDGE, wave

PERIOD = 60e-9
HIGH = PERIOD / 3
STEP = 0.05e-9
RELEASE = 51e-9


def level(time, spans):
    """Full swing high over each (rise, fall), with linear edges."""
    out = np.zeros_like(time)
    for rise, fall in spans:
        out = np.maximum(out, np.clip(np.minimum(time - rise, fall - time) / EDGE + 0.5, 0, 1))
    return VDD * out


def record(taken=True, masked=8, delay=12e-9, stall=0.0, cut_high=None, sleep=100e-9):
    """A wake, a settled ring, one pd pulse delay after a fall of ck, and what follows it.

    taken: pds holds a sleep and the ring restarts after pd falls, masking masked cycles.
    Otherwise the ring runs on, and stall stretches the high phase that follows the pulse.
    cut_high shortens the last clk pulse before the sleep to that width.
    """
    ck = list(RELEASE + 150e-9 + PERIOD * np.arange(16))
    clk = ck[8:]
    fall_ck = ck[-1] + HIGH
    rise = fall_ck + delay
    fall = rise + sleep + 40e-9
    sleeps = [(0.0, RELEASE)]
    ck_highs = [(edge, edge + HIGH) for edge in ck]
    clk_highs = [(edge + 2e-9, edge + 2e-9 + HIGH) for edge in clk]
    if taken:
        ck_highs.append((ck[-1] + PERIOD, ck[-1] + PERIOD + HIGH))
        clk_highs.append((ck[-1] + PERIOD + 2e-9, ck[-1] + PERIOD + 2e-9 + (cut_high or HIGH)))
        sleeps.append((ck[-1] + PERIOD + HIGH + 1e-9, fall + 1e-9))
        restart = fall + 200e-9 + PERIOD * np.arange(14)
        ck_highs += [(edge, edge + HIGH) for edge in restart]
        clk_highs += [(edge + 2e-9, edge + 2e-9 + HIGH) for edge in restart[masked:]]
    else:
        # the stall stretches the next high phase and delays every later edge
        stretched = ck[-1] + PERIOD
        ck_highs.append((stretched, stretched + HIGH + stall))
        clk_highs.append((stretched + 2e-9, stretched + 2e-9 + HIGH + stall))
        late = stretched + stall + PERIOD * np.arange(1, 20)
        ck_highs += [(edge, edge + HIGH) for edge in late]
        clk_highs += [(edge + 2e-9, edge + 2e-9 + HIGH) for edge in late]
    stop = max(span[1] for span in ck_highs) + PERIOD
    time = np.arange(0.0, stop, STEP)
    rst_n = VDD - level(time, [(start, end + 5e-9) for start, end in sleeps])
    return {"time": time, "v(vdd)": np.full_like(time, VDD),
            "v(pd)": np.maximum(VDD * (time < 50e-9), wave(time, [rise], fall - rise)),
            "v(xdut.pds)": level(time, sleeps), "v(xdut.ck)": level(time, ck_highs),
            "v(clk)": level(time, clk_highs), "v(xdut.rst_n)": rst_n,
            "i(vvdd)": np.full_like(time, -1e-9)}


def test_cut_counts_nothing_for_a_masked_restart(tmp_path):
    write_wrdata(tmp_path / "cut.txt", record())
    code, figures, error = post("cut", tmp_path)
    assert code == 0, error
    assert figures["bad_wakes"] == 0
    assert figures["taken"] == 1
    assert figures["masked_cycles"] == 8
    assert abs(figures["pd_after_ck_ns"] - 12.0) < 0.05


def test_cut_counts_a_wake_that_masks_seven(tmp_path):
    write_wrdata(tmp_path / "cut.txt", record(masked=7))
    code, figures, error = post("cut", tmp_path)
    assert code == 0, error
    assert figures["masked_cycles"] == 7
    assert figures["bad_wakes"] == 1


def test_cut_counts_a_clk_pulse_cut_short_at_the_sleep(tmp_path):
    write_wrdata(tmp_path / "cut.txt", record(cut_high=0.9 * HIGH))
    code, figures, error = post("cut", tmp_path)
    assert code == 0, error
    assert figures["partial_clk_pulses"] == 1
    assert figures["bad_wakes"] == 1


def test_cut_counts_a_stalled_clk_that_was_not_taken(tmp_path):
    write_wrdata(tmp_path / "cut.txt", record(taken=False, stall=70e-9))
    code, figures, error = post("cut", tmp_path)
    assert code == 0, error
    assert figures["taken"] == 0
    assert figures["bad_wakes"] == 1
    assert abs(figures["longest_clk_high_ns"] - 1e9 * (HIGH + 70e-9)) < 0.1


def test_cut_passes_an_ignored_pulse_that_leaves_clk_alone(tmp_path):
    write_wrdata(tmp_path / "cut.txt", record(taken=False, sleep=0.0))
    code, figures, error = post("cut", tmp_path)
    assert code == 0, error
    assert figures["taken"] == 0
    assert figures["bad_wakes"] == 0


def test_cut_with_pd_at_the_wrong_phase_fails(tmp_path):
    write_wrdata(tmp_path / "cut.txt", record(delay=14e-9))
    code, _, error = post("cut", tmp_path)
    assert code != 0
    assert "after a fall of ck" in error


def test_cut_without_the_supply_current_fails(tmp_path):
    columns = record()
    del columns["i(vvdd)"]
    write_wrdata(tmp_path / "cut.txt", columns)
    code, _, error = post("cut", tmp_path)
    assert code != 0
    assert "i(vvdd)" in error
