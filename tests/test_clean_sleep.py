import numpy as np
import pytest

from test_periods import PERIOD, VDD, write_wrdata
from test_posts import post, rewake_columns


def add_pulse(columns, start, width, peak, edge=1e-9):
    """A trapezoid on clk, from start for width at its base, reaching peak."""
    time = columns["time"]
    shape = np.interp(time, [start, start + edge, start + width - edge, start + width], [0, peak, peak, 0],
                      left=0, right=0)
    columns["v(clk)"] = np.maximum(columns["v(clk)"], shape)
    return columns


def quiet_tail(columns):
    """Start of the last 40 ns before the end of the record, where pd is high and clk low."""
    return columns["time"][-1] - 40e-9


def test_clean_sleep_counts_nothing_in_a_clean_record(tmp_path):
    write_wrdata(tmp_path / "rewake.txt", rewake_columns())
    code, figures, error = post("rewake", tmp_path)
    assert code == 0, error
    assert figures["bad_clk_pulses"] == 0
    assert figures["clk_high_ns"] == pytest.approx(1e9 * PERIOD / 2, rel=1e-3)


def test_clean_sleep_counts_a_runt(tmp_path):
    columns = rewake_columns()
    add_pulse(columns, quiet_tail(columns), 10e-9, 0.5 * VDD)
    write_wrdata(tmp_path / "rewake.txt", columns)
    code, figures, error = post("rewake", tmp_path)
    assert code == 0, error
    assert figures["bad_clk_pulses"] == 1
    assert figures["lowest_clk_peak_v"] == pytest.approx(0.5 * VDD, rel=1e-3)


def test_clean_sleep_counts_a_short_pulse(tmp_path):
    columns = rewake_columns()
    add_pulse(columns, quiet_tail(columns), 12e-9, VDD)
    write_wrdata(tmp_path / "rewake.txt", columns)
    code, figures, error = post("rewake", tmp_path)
    assert code == 0, error
    assert figures["bad_clk_pulses"] == 1
    assert figures["narrowest_clk_ns"] == pytest.approx(11.0, abs=0.05)


def test_clean_sleep_passes_a_pulse_just_over_half_a_high_phase(tmp_path):
    columns = rewake_columns()
    add_pulse(columns, quiet_tail(columns), 0.25 * PERIOD + 2e-9, VDD)
    write_wrdata(tmp_path / "rewake.txt", columns)
    code, figures, error = post("rewake", tmp_path)
    assert code == 0, error
    assert figures["bad_clk_pulses"] == 0


def test_clean_sleep_with_a_garbled_record_fails(tmp_path):
    write_wrdata(tmp_path / "rewake.txt", rewake_columns())
    text = (tmp_path / "rewake.txt").read_text().splitlines()
    text[len(text) // 2] = text[len(text) // 2].replace("e-", "#-", 1)
    (tmp_path / "rewake.txt").write_text("\n".join(text) + "\n")
    code, figures, error = post("rewake", tmp_path)
    assert code != 0
    assert figures == {}
    assert "not a number" in error


def test_clean_sleep_with_clk_high_from_the_start_fails(tmp_path):
    columns = rewake_columns()
    columns["v(clk)"][:10] = VDD
    write_wrdata(tmp_path / "rewake.txt", columns)
    code, figures, error = post("rewake", tmp_path)
    assert code != 0
    assert figures == {}
    assert "clk starts above" in error
