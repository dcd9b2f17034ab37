import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_periods import PERIOD, VDD, edges_from_periods, ring_columns, square, write_wrdata

ROOT = Path(__file__).resolve().parent.parent


def post(module, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", f"flocco.{module}"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_mismatch_prints_the_settled_frequency(tmp_path):
    lengths = [1.3 * PERIOD, 1.05 * PERIOD] + [PERIOD] * 10
    write_wrdata(tmp_path / "mismatch.txt", ring_columns(lengths))
    code, figures, _ = post("mismatch", tmp_path)
    assert code == 0
    assert figures == {"f_mhz": pytest.approx(12.5, rel=1e-5)}


def test_core_prints_the_settled_frequency(tmp_path):
    lengths = [1.3 * PERIOD, 1.05 * PERIOD] + [PERIOD] * 10
    write_wrdata(tmp_path / "core.txt", ring_columns(lengths))
    code, figures, _ = post("core", tmp_path)
    assert code == 0
    assert figures == {"f_32u_mhz": pytest.approx(12.5, rel=1e-5)}


@pytest.mark.parametrize("module", ["mismatch", "core", "wake", "wake_1u", "rewake"])
def test_missing_record_prints_nothing(tmp_path, module):
    code, figures, error = post(module, tmp_path)
    assert code != 0
    assert figures == {}
    assert "no such file" in error


def test_truncated_record_prints_nothing(tmp_path):
    write_wrdata(tmp_path / "mismatch.txt", ring_columns([PERIOD] * 5))
    code, figures, error = post("mismatch", tmp_path)
    assert code != 0
    assert figures == {}
    assert "periods" in error


def test_unset_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "flocco.mismatch"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def ramp_columns(time, edges, period, b1_low=True):
    """b1, src1 and the shadow vdsats of a ring whose n1 ramps in the last quarter of each period.

    ck is high for the first half of each period and b1 for the third quarter, so the timed
    ramp is the last quarter. There src1 is 1.55 V, n1 rises from 0.1 to 0.6 V and the main
    device's vdsat falls from 0.15 to 0.10 V, so the main device's worst comes first and the
    cascode's last. Outside the ramp every margin is negative.
    """
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, None)
    phase = np.where(time >= edges[0], (time - edges[index]) / period, 0.0)
    ramp = phase >= 0.75
    share = (phase - 0.75) / 0.25
    b1_high = (phase >= 0.5) & ~ramp if b1_low else np.ones_like(ramp)
    return {
        "v(xdut.xcore.b1)": np.where(b1_high, VDD, 0.0),
        "v(xdut.xcore.src1)": np.where(ramp, 1.55, 1.75),
        "v(xdut.xcore.n1)": np.where(ramp, 0.1 + 0.5 * share, 1.6),
        "main_vdsat": np.where(ramp, 0.15 - 0.05 * share, 0.3),
        "casc_vdsat": np.full_like(time, 0.2),
    }


def write_tune(folder, gain_mhz, fall_at=None, skip=None, drop=None, b1_low=True):
    for current in [1, 2, 4, 8, 12, 16, 20, 24, 28, 32]:
        if current == skip:
            continue
        frequency = gain_mhz * current * 1e6
        if current == fall_at:
            frequency = gain_mhz * (current - 4) * 1e6 * 0.98
        period = 1 / frequency
        lengths = [period * 1.1] + [period] * 12
        first = 100e-9 + 0.75 * period
        columns = ring_columns(lengths, first=first, release=100e-9)
        time = columns["time"]
        columns["v(ictl)"] = np.full_like(time, 0.6)
        columns.update(ramp_columns(time, edges_from_periods(first, lengths), period, b1_low))
        # n1 crosses vdd/3 = 0.6 V halfway up its 40 ns ramp before the first ck edge.
        columns["v(xdut.xcore.n1)"] = np.where(time < first, np.interp(time, [0, 100e-9, 140e-9, 1],
                                                                        [0, 0, 1.2, 1.2]),
                                               columns["v(xdut.xcore.n1)"])
        if drop:
            del columns[drop]
        write_wrdata(folder / f"tune_{current}u.txt", columns)


def test_tune_figures(tmp_path):
    write_tune(tmp_path, 0.75)
    code, figures, error = post("tune", tmp_path)
    assert code == 0, error
    assert figures["f_1u_mhz"] == pytest.approx(0.75, rel=1e-5)
    assert figures["f_32u_mhz"] == pytest.approx(24.0, rel=1e-5)
    assert figures["start_1u_periods"] == pytest.approx(0.75, rel=1e-4)
    assert figures["start_32u_periods"] == pytest.approx(0.75, rel=1e-4)
    assert figures["min_step_pct"] == pytest.approx(100 * 4 / 28, rel=1e-4)
    assert figures["lin_err_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["vpin_32u_v"] == pytest.approx(0.6)
    assert figures["vpin_1u_v"] == pytest.approx(0.6)
    # n1 crosses vdd/3 = 0.6 V halfway up its 40 ns ramp.
    assert figures["n1_start_32u_ns"] == pytest.approx(20.0, rel=1e-3)
    # 1.8 - 1.55 - 0.15 V at the start of each ramp, and 1.55 - 0.6 - 0.2 V at its end
    assert figures["main_margin_32u_mv"] == pytest.approx(100.0, abs=0.5)
    assert figures["casc_margin_32u_mv"] == pytest.approx(750.0, abs=5.0)


def test_tune_falling_step_is_negative(tmp_path):
    write_tune(tmp_path, 0.75, fall_at=32)
    code, figures, error = post("tune", tmp_path)
    assert code == 0, error
    assert figures["min_step_pct"] == pytest.approx(100 * (28 * 0.98 - 28) / 28, rel=1e-4)
    assert figures["min_step_pct"] < 0


def test_tune_missing_current_fails(tmp_path):
    write_tune(tmp_path, 0.75, skip=12)
    code, figures, error = post("tune", tmp_path)
    assert code != 0
    assert figures == {}
    assert "tune_12u.txt" in error


@pytest.mark.parametrize("drop", ["v(xdut.xcore.src1)", "casc_vdsat"])
def test_tune_missing_margin_column_fails(tmp_path, drop):
    write_tune(tmp_path, 0.75, drop=drop)
    code, figures, error = post("tune", tmp_path)
    assert code != 0
    assert figures == {}
    assert drop in error


def test_tune_without_a_timed_ramp_fails(tmp_path):
    write_tune(tmp_path, 0.75, b1_low=False)
    code, figures, error = post("tune", tmp_path)
    assert code != 0
    assert figures == {}
    assert "timed ramp" in error


def wake_columns(clk_after, current_ua=100.0, lengths=None, source_settles=None, join=115e-9, dips=False):
    if lengths is None:
        lengths = [1.2 * PERIOD, 1.5 * PERIOD, 1.01 * PERIOD] + [PERIOD] * 27
    columns = ring_columns(lengths, first=150e-9, release=100e-9)
    time = columns["time"]
    edges = edges_from_periods(150e-9, lengths)
    clk_edges = edges[clk_after:] + 3e-9
    _, clk = square(clk_edges, time[-1] + 0.1e-9, step=time[1] - time[0])
    columns["v(clk)"] = clk[:time.size]
    columns["v(ready)"] = np.where(time > edges[clk_after - 1] + 2e-9, VDD, 0.0)
    columns["v(xdut.rst_n)"] = np.where(time > 120e-9, VDD, 0.0)
    columns["v(xdut.xcore.join)"] = np.where(time > join, VDD, 0.0)
    columns["i(vvdd)"] = np.full_like(time, -current_ua * 1e-6)
    # the source draws nothing in pd and 16 uA once it has settled
    source = np.where(time > 100e-9, 16e-6, 0.0)
    if source_settles is not None:
        source = np.where((time > 100e-9) & (time < source_settles), 8e-6, source)
    if dips:
        # 10% dips of 2 ns at every ring edge, which leave the mean 0.4% low
        for edge in edges:
            source = np.where((time > edge) & (time < edge + 2e-9), 0.9 * source, source)
    columns["i(vsource)"] = source
    return columns


def test_wake_figures(tmp_path):
    write_wrdata(tmp_path / "wake.txt", wake_columns(clk_after=8))
    code, figures, error = post("wake", tmp_path)
    assert code == 0, error
    assert figures["masked_cycles"] == 8
    assert figures["settle_err_pct"] == pytest.approx(1.0, rel=1e-3)
    # the first ck edge comes 50 ns after pd falls
    assert figures["start_periods"] == pytest.approx(50e-9 / PERIOD, rel=1e-4)
    assert figures["power_uw"] == pytest.approx(180.0, rel=1e-6)
    assert figures["reset_margin_ns"] == pytest.approx(30.0, abs=0.1)
    assert figures["ready_to_clk_ns"] == pytest.approx(1e9 * PERIOD + 1.0, abs=0.1)
    # ring periods 9 and 10 are settled, and the first pulse of the square wave is the shortest
    assert figures["first_clk_err_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["pd_to_clk_ns"] == pytest.approx(50 + 1e9 * 8.71 * PERIOD + 3, abs=0.1)
    assert figures["pd_to_ready_ns"] == pytest.approx(50 + 1e9 * 7.71 * PERIOD + 2, abs=0.1)
    assert figures["min_ck_period_ns"] == pytest.approx(1e9 * PERIOD, rel=1e-4)
    assert figures["min_ck_high_ns"] == pytest.approx(1e9 * PERIOD / 2, rel=1e-3)
    assert figures["clk_duty_pct"] == pytest.approx(50.0, abs=0.5)
    # 1 ns linear edges of the test wave, so 0.8 ns from 10 to 90%
    assert figures["clk_rise_ns"] == pytest.approx(0.8, abs=0.01)
    assert figures["clk_fall_ns"] == pytest.approx(0.8, abs=0.01)
    assert figures["source_recovery_ns"] == pytest.approx(0.0, abs=0.1)
    assert figures["hold_ns"] == pytest.approx(15.0, abs=0.1)
    assert figures["hold_ck_edges"] == 0


def test_wake_counts_ck_edges_inside_the_hold(tmp_path):
    # the first ck edge comes at 150 ns and the second one period later
    write_wrdata(tmp_path / "wake.txt", wake_columns(clk_after=8, join=150e-9 + 1.5 * PERIOD))
    code, figures, error = post("wake", tmp_path)
    assert code == 0, error
    assert figures["hold_ck_edges"] == 2


def test_wake_without_a_closing_join_fails(tmp_path):
    write_wrdata(tmp_path / "wake.txt", wake_columns(clk_after=8, join=1.0))
    code, figures, error = post("wake", tmp_path)
    assert code != 0
    assert figures == {}
    assert "join" in error


@pytest.mark.parametrize("short, other", [(8, 9), (9, 8)])
def test_wake_takes_the_worse_of_the_first_two_clk_periods(tmp_path, short, other):
    lengths = [1.2 * PERIOD, 1.5 * PERIOD, 1.01 * PERIOD] + [PERIOD] * 27
    lengths[short] = 0.95 * PERIOD
    lengths[other] = 1.02 * PERIOD
    write_wrdata(tmp_path / "wake.txt", wake_columns(clk_after=8, lengths=lengths))
    code, figures, error = post("wake", tmp_path)
    assert code == 0, error
    assert figures["first_clk_err_pct"] == pytest.approx(5.0, rel=1e-3)
    assert figures["min_ck_period_ns"] == pytest.approx(0.95e9 * PERIOD, rel=1e-4)


def test_wake_ignores_short_periods_under_the_mask(tmp_path):
    lengths = [0.3 * PERIOD, 0.6 * PERIOD, 0.99 * PERIOD] + [PERIOD] * 27
    write_wrdata(tmp_path / "wake.txt", wake_columns(clk_after=8, lengths=lengths))
    code, figures, error = post("wake", tmp_path)
    assert code == 0, error
    assert figures["first_clk_err_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["settle_err_pct"] == pytest.approx(1.0, rel=1e-3)
    assert figures["min_ck_period_ns"] == pytest.approx(0.3e9 * PERIOD, rel=1e-4)
    assert figures["min_ck_high_ns"] == pytest.approx(0.15e9 * PERIOD, rel=1e-3)


def test_wake_source_recovery(tmp_path):
    write_wrdata(tmp_path / "wake.txt", wake_columns(clk_after=8, source_settles=400e-9))
    code, figures, error = post("wake", tmp_path)
    assert code == 0, error
    assert figures["source_recovery_ns"] == pytest.approx(300.0, abs=1.0)
    # the mean over the last period leaves the band until a period after the step
    assert figures["source_mean_recovery_ns"] == pytest.approx(300.0 + 1e9 * PERIOD, abs=1e9 * PERIOD / 2)


def test_wake_source_recovery_through_dips_at_the_ring_edges(tmp_path):
    write_wrdata(tmp_path / "wake.txt", wake_columns(clk_after=8, source_settles=400e-9, dips=True))
    code, figures, error = post("wake", tmp_path)
    assert code == 0, error
    # every dip leaves the 2% band, so the sample figure reads the last one
    assert figures["source_recovery_ns"] > 1000.0
    assert figures["source_mean_recovery_ns"] == pytest.approx(300.0 + 1e9 * PERIOD, abs=1e9 * PERIOD / 2)


def test_wake_with_too_few_clk_edges_fails(tmp_path):
    write_wrdata(tmp_path / "wake.txt", wake_columns(clk_after=29))
    code, figures, error = post("wake", tmp_path)
    assert code != 0
    assert figures == {}
    assert "clk edges" in error


def test_wake_counts_an_early_clock(tmp_path):
    write_wrdata(tmp_path / "wake.txt", wake_columns(clk_after=6))
    code, figures, error = post("wake", tmp_path)
    assert code == 0, error
    assert figures["masked_cycles"] == 6


def test_supply_shift(tmp_path):
    for name, rail, period in [("lo", 1.71, 1.02 * PERIOD), ("mid", 1.8, PERIOD),
                               ("hi", 1.89, 0.97 * PERIOD)]:
        columns = ring_columns([period] * 12, vdd=rail)
        write_wrdata(tmp_path / f"supply_{name}.txt", columns)
    code, figures, error = post("supply", tmp_path)
    assert code == 0, error
    assert figures["shift_pct"] == pytest.approx(100 * (1 / 0.97 - 1 / 1.02) / (1 / 1.02), rel=1e-4)
    assert figures["vdd_lo_v"] == pytest.approx(1.71)


def leak_columns(current_ua, pd_rise=2e-6, stop=6e-6):
    columns = ring_columns([PERIOD] * 12, first=150e-9, release=100e-9, tail=stop)
    time = columns["time"]
    columns["v(pd)"] = np.where(time > pd_rise, VDD, columns["v(pd)"])
    columns["i(vvdd)"] = np.where(time > pd_rise + 1e-6, -current_ua * 1e-6, -100e-6)
    return columns


def test_leak_current_is_positive_into_vdd(tmp_path):
    write_wrdata(tmp_path / "leak.txt", leak_columns(0.2))
    code, figures, error = post("leak", tmp_path)
    assert code == 0, error
    assert figures["idd_ua"] == pytest.approx(0.2, rel=1e-6)


def test_leak_without_a_burst_fails(tmp_path):
    columns = leak_columns(0.2)
    columns["v(xdut.ck)"][:] = 0.0
    write_wrdata(tmp_path / "leak.txt", columns)
    code, figures, error = post("leak", tmp_path)
    assert code != 0
    assert figures == {}
    assert "never ran" in error


def rail_dips(time, edges, depth, width=2e-9):
    """Triangular dips of the given depth centred on each edge."""
    dips = np.zeros_like(time)
    for edge in edges:
        dips = np.maximum(dips, depth * np.clip(1 - np.abs(time - edge) / width, 0, None))
    return dips


def rewake_columns(clk_after=(8, 8, 8, 8), reset_delay=(20e-9, 30e-9, 40e-9, 25e-9),
                   vddl=(1.8, 1.7, 1.6, 1.75), droop=(0.02, 0.03, 0.04, 0.01)):
    """Four wakes of 14 settled periods each, with pd high for 50 ns between them, and vddl
    dipping by droop at every clk edge."""
    releases, edges, clk_edges = [], [], []
    start = 100e-9
    for count in clk_after:
        releases.append(start)
        wake = edges_from_periods(start + 50e-9, [PERIOD] * 14)
        edges.extend(wake)
        clk_edges.append(wake[count:] + 3e-9)
        start = wake[-1] + 0.6 * PERIOD + 50e-9
    stop = start
    step = PERIOD / 800
    time, ck = square(edges, stop, edge=10 * step, step=step)
    _, clk = square(np.concatenate(clk_edges), stop, edge=10 * step, step=step)
    ends = [release + 50e-9 + 14.6 * PERIOD for release in releases]
    awake = np.zeros_like(time, dtype=bool)
    rst_n = np.zeros_like(time)
    rail = np.zeros_like(time)
    for release, end, delay, level, rises, depth in zip(releases, ends, reset_delay, vddl, clk_edges, droop):
        inside = (time > release) & (time < end)
        awake |= inside
        rst_n[inside & (time > release + delay)] = VDD
        falls = rises[:-1] + PERIOD / 2
        rail[inside] = level - rail_dips(time[inside], np.concatenate((rises, falls)), depth)
    return {"time": time, "v(vdd)": np.full_like(time, VDD), "v(pd)": np.where(awake, 0.0, VDD),
            "v(xdut.ck)": ck, "v(clk)": clk[:time.size], "v(xdut.rst_n)": rst_n, "v(xdut.vddl)": rail}


def test_rewake_figures(tmp_path):
    write_wrdata(tmp_path / "rewake.txt", rewake_columns())
    code, figures, error = post("rewake", tmp_path)
    assert code == 0, error
    assert figures["masked_cold_cycles"] == 8
    assert figures["masked_short_cycles"] == 8
    assert figures["masked_long_cycles"] == 8
    assert figures["masked_mid_cycles"] == 8
    # The first ck edge comes 50 ns after each release, so the latest reset leaves 10 ns.
    assert figures["reset_margin_ns"] == pytest.approx(10.0, abs=0.1)
    assert figures["vddl_at_reset_v"] == pytest.approx(1.6)
    assert figures["vddl_droop_mv"] == pytest.approx(40.0, abs=0.5)


@pytest.mark.parametrize("delays, levels, droop", [
    ((25e-9, 30e-9, 20e-9, 40e-9), (1.7, 1.75, 1.8, 1.6), (0.01, 0.03, 0.02, 0.04)),
    ((40e-9, 30e-9, 20e-9, 25e-9), (1.6, 1.7, 1.8, 1.75), (0.04, 0.02, 0.03, 0.01))])
def test_rewake_takes_the_worst_wake_in_either_order(tmp_path, delays, levels, droop):
    write_wrdata(tmp_path / "rewake.txt", rewake_columns(reset_delay=delays, vddl=levels, droop=droop))
    code, figures, error = post("rewake", tmp_path)
    assert code == 0, error
    assert figures["reset_margin_ns"] == pytest.approx(10.0, abs=0.1)
    assert figures["vddl_at_reset_v"] == pytest.approx(1.6)
    assert figures["vddl_droop_mv"] == pytest.approx(40.0, abs=0.5)


def test_rewake_counts_a_counter_left_running(tmp_path):
    write_wrdata(tmp_path / "rewake.txt", rewake_columns(clk_after=(8, 1, 8, 8)))
    code, figures, error = post("rewake", tmp_path)
    assert code == 0, error
    assert figures["masked_short_cycles"] == 1
    assert figures["masked_long_cycles"] == 8
    assert figures["masked_mid_cycles"] == 8


def test_rewake_counts_a_counter_left_running_after_the_100ns_sleep(tmp_path):
    write_wrdata(tmp_path / "rewake.txt", rewake_columns(clk_after=(8, 8, 8, 3)))
    code, figures, error = post("rewake", tmp_path)
    assert code == 0, error
    assert figures["masked_short_cycles"] == 8
    assert figures["masked_mid_cycles"] == 3


def test_rewake_reads_a_rail_without_dips_as_flat(tmp_path):
    write_wrdata(tmp_path / "rewake.txt", rewake_columns(droop=(0, 0, 0, 0)))
    code, figures, error = post("rewake", tmp_path)
    assert code == 0, error
    assert figures["vddl_droop_mv"] == pytest.approx(0.0, abs=1e-6)


def test_rewake_with_a_wake_missing_fails(tmp_path):
    columns = rewake_columns()
    last = columns["time"] > 3.8e-6
    columns["v(pd)"][last] = VDD
    write_wrdata(tmp_path / "rewake.txt", columns)
    code, figures, error = post("rewake", tmp_path)
    assert code != 0
    assert figures == {}


def gated_wake_columns(masked):
    """A wake whose clk follows ck from the ring edge after the given number of masked ones."""
    lengths = [PERIOD] * 14
    edges = edges_from_periods(150e-9, lengths)
    columns = ring_columns(lengths)
    time = columns["time"]
    gate = time >= edges[masked] - 0.2 * PERIOD
    columns["v(clk)"] = np.where(gate, columns["v(xdut.ck)"], 0.0)
    columns["v(xdut.rst_n)"] = np.interp(time, [0, 110e-9, 111e-9, time[-1]], [0, 0, VDD, VDD])
    return columns


@pytest.mark.parametrize("masked", [8, 4])
def test_macro_counts_the_masked_cycles(tmp_path, masked):
    write_wrdata(tmp_path / "macro.txt", gated_wake_columns(masked))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "flocco.out", "macro.txt"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"masked_cycles = {masked}\n"


def test_macro_without_its_record_fails(tmp_path):
    write_wrdata(tmp_path / "out.txt", gated_wake_columns(8))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "flocco.out", "macro.txt"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
