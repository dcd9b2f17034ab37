import json
import math
import os

import numpy as np
import pytest

from flocco import macro_model, macro_model_corners, periods

VDD = 1.8
STEP = 0.05e-9
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(macro_model.__file__)))


def write_columns(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def ramp_wave(time, edges, width=0.2e-9):
    """0 to VDD and back, with linear ramps of the given width centred on each (rise, fall)."""
    corners_t, corners_v = [time[0]], [0.0]
    for rise, fall in edges:
        corners_t += [rise - width / 2, rise + width / 2, fall - width / 2, fall + width / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    corners_t.append(time[-1] + 1.0)
    corners_v.append(0.0)
    return np.interp(time, corners_t, corners_v)


def wake_columns(clk_edges, ck_edges=(), stop=1.2e-6, release=50.5e-9):
    time = np.arange(0.0, stop, STEP)
    pd = np.interp(time, [0, release - 0.5e-9, release + 0.5e-9, stop], [VDD, VDD, 0.0, 0.0])
    columns = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(pd)": pd,
               "v(clk)": ramp_wave(time, clk_edges)}
    if ck_edges:
        columns["v(xdut.ck)"] = ramp_wave(time, ck_edges)
    return columns


def test_wake_delay_known_answer(tmp_path):
    path = tmp_path / "wake_16u.txt"
    write_columns(path, wake_columns([(350e-9, 380e-9), (450e-9, 480e-9)]))
    assert macro_model.wake_delay(str(path)) == pytest.approx(299.5e-9, abs=0.05e-9)


def test_wake_delay_takes_the_rising_edge(tmp_path):
    # clk falls at 200 ns from a pulse that started before pd, then rises at 350 ns
    path = tmp_path / "wake_16u.txt"
    write_columns(path, wake_columns([(20e-9, 200e-9), (350e-9, 380e-9)]))
    assert macro_model.wake_delay(str(path)) == pytest.approx(299.5e-9, abs=0.05e-9)


def ring_edges(count, first=100e-9, period=50e-9):
    return [(first + index * period, first + (index + 0.35) * period) for index in range(count)]


def test_wake_delay_counts_the_masked_edges(tmp_path):
    ck = ring_edges(12)
    clk = [(rise + 1e-9, fall + 1e-9) for rise, fall in ck[8:]]
    path = tmp_path / "wake_16u.txt"
    write_columns(path, wake_columns(clk, ck))
    assert macro_model.wake_delay(str(path), ck="v(xdut.ck)") == pytest.approx(501e-9 - 50.5e-9, abs=0.05e-9)


def test_wake_delay_fails_on_a_clk_edge_one_cycle_early(tmp_path):
    ck = ring_edges(12)
    clk = [(rise + 1e-9, fall + 1e-9) for rise, fall in ck[7:]]
    path = tmp_path / "wake_16u.txt"
    write_columns(path, wake_columns(clk, ck))
    with pytest.raises(macro_model.MacroModelError):
        macro_model.wake_delay(str(path), ck="v(xdut.ck)")


def test_wake_delay_fails_without_a_clk_edge(tmp_path):
    path = tmp_path / "wake_1u.txt"
    write_columns(path, wake_columns([]))
    with pytest.raises(periods.MeasurementError):
        macro_model.wake_delay(str(path))


def test_wake_delay_missing_record_fails(tmp_path):
    with pytest.raises(periods.MeasurementError):
        macro_model.wake_delay(str(tmp_path / "wake_1u.txt"))


def test_wake_delay_garbled_record_fails(tmp_path):
    path = tmp_path / "wake_16u.txt"
    write_columns(path, wake_columns([(350e-9, 380e-9)]))
    lines = path.read_text().splitlines()
    lines[100] = "1e-9 1.8 garbled"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(periods.MeasurementError):
        macro_model.wake_delay(str(path))


def test_wake_delay_cut_record_fails(tmp_path):
    path = tmp_path / "wake_16u.txt"
    write_columns(path, wake_columns([(350e-9, 380e-9)]))
    path.write_text(path.read_text().splitlines()[0] + "\n")
    with pytest.raises(periods.MeasurementError):
        macro_model.wake_delay(str(path))


def rc_edges(time, edges, rise_ohms, fall_ohms, load):
    """An RC driver's output for a square input with the given (rise, fall) times."""
    output = np.zeros_like(time)
    level, since, start = 0.0, time[0], 0.0
    switches = sorted([(rise, VDD) for rise, _ in edges] + [(fall, 0.0) for _, fall in edges])
    for index, now in enumerate(time):
        while switches and switches[0][0] <= now:
            since, target = switches.pop(0)
            start = output[index - 1] if index else 0.0
            level = target
        tau = (rise_ohms if level > 0 else fall_ohms) * load
        output[index] = level + (start - level) * math.exp(-(now - since) / tau) if now >= since else 0.0
    return output


def test_driver_fit_known_answer_and_direction():
    time = np.arange(0.0, 200e-9, 0.01e-9)
    wave = rc_edges(time, [(20e-9, 60e-9), (100e-9, 140e-9)], 3000.0, 1500.0, 100e-15)
    rise = macro_model.driver_ohms(time, wave, VDD, 100e-15, rising=True)
    fall = macro_model.driver_ohms(time, wave, VDD, 100e-15, rising=False)
    assert rise == pytest.approx(3000.0, rel=0.02)
    assert fall == pytest.approx(1500.0, rel=0.02)


def test_driver_fit_fails_without_an_edge():
    time = np.arange(0.0, 100e-9, 0.1e-9)
    with pytest.raises(macro_model.MacroModelError):
        macro_model.driver_ohms(time, np.zeros_like(time), VDD, 100e-15, rising=True)


def test_edge_delay_known_answer():
    time = np.arange(0.0, 800e-9, STEP)
    ck = ring_edges(14)
    ck_wave = ramp_wave(time, ck)
    clk_wave = ramp_wave(time, [(rise + 1.2e-9, fall + 1.2e-9) for rise, fall in ck[8:]])
    assert macro_model.edge_delay(time, ck_wave, clk_wave, VDD, 50e-9) == pytest.approx(1.2e-9, abs=0.02e-9)


def test_edge_delay_fails_on_a_clk_edge_far_from_ck():
    time = np.arange(0.0, 800e-9, STEP)
    ck = ring_edges(14)
    clk_wave = ramp_wave(time, [(rise + 30e-9, fall + 30e-9) for rise, fall in ck[8:]])
    with pytest.raises(macro_model.MacroModelError):
        macro_model.edge_delay(time, ramp_wave(time, ck), clk_wave, VDD, 50e-9)


def test_duty_known_answer():
    time = np.arange(0.0, 1.2e-6, STEP)
    ck = ring_edges(22)
    wave = ramp_wave(time, ck)
    release = 50e-9
    tone = periods.tone_from_record(time, wave, VDD, release)
    assert macro_model.duty(time, wave, VDD, release, tone) == pytest.approx(0.35, abs=0.002)


def test_fit_outputs_known_answer(tmp_path):
    load = {"clk": 100e-15, "ready": 10e-15}
    time = np.arange(0.0, 1.2e-6, 0.02e-9)
    ck = ring_edges(22)
    lag = 1.5e-9
    columns = {"time": time, "v(vdd)": np.full_like(time, VDD),
               "v(pd)": np.interp(time, [0, 50e-9, 51e-9, 1], [VDD, VDD, 0.0, 0.0]),
               "v(xdut.ck)": ramp_wave(time, ck), "v(ictl)": np.full_like(time, 0.7)}
    # an RC output whose half-swing point lags its input by ln 2 RC
    columns["v(clk)"] = rc_edges(time, [(rise + 1.0e-9, fall + 1.0e-9) for rise, fall in ck[8:]],
                                 2000.0, 1000.0, load["clk"])
    columns["v(ready)"] = rc_edges(time, [(ck[7][0] + 0.5e-9, 2.0)], 20000.0, 20000.0, load["ready"])
    path = tmp_path / "core_24u.txt"
    write_columns(path, columns)
    fitted = macro_model.fit_outputs(str(path), load)
    assert fitted["clk_rise_ohms"] == pytest.approx(2000.0, rel=0.02)
    assert fitted["clk_fall_ohms"] == pytest.approx(1000.0, rel=0.02)
    assert fitted["ready_ohms"] == pytest.approx(20000.0, rel=0.02)
    assert fitted["clk_delay"] == pytest.approx(1.0e-9, abs=0.03e-9)
    assert fitted["duty"] == pytest.approx(0.35, abs=0.002)
    assert lag > fitted["clk_delay"]


def test_loads_of_the_bench():
    assert macro_model.loads(ROOT) == {"clk": pytest.approx(100e-15), "ready": pytest.approx(10e-15)}


def test_loads_fail_without_a_load(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "macro.inc").write_text("cclk clk vss 100f\n")
    with pytest.raises(macro_model.MacroModelError):
        macro_model.loads(str(tmp_path))


def test_record_stop_leaves_ten_percent():
    assert macro_model.record_stop(300e-9) == pytest.approx(380e-9)


PARAMETERS = {"cycle_charge": 1e-12, "cycle_delay": 5e-9, "start_time": 27e-9, "start_periods": 0.8,
              "beta": 4e-4, "vdrop": 0.9, "duty": 0.35, "clk_delay": 1e-9, "clk_rise_ohms": 2000.0,
              "clk_fall_ohms": 1500.0, "ready_ohms": 8000.0}


@pytest.mark.parametrize("behav", [{1: 9.0e-6, 16: 505e-9, 32: 290e-9}, {1: 9.5e-6, 16: 495e-9, 32: 310e-9}])
def test_worst_error_in_either_order(tmp_path, behav):
    core = {1: 9.25e-6, 16: 500e-9, 32: 300e-9}
    figures = dict(macro_model.report(str(tmp_path), VDD, PARAMETERS, behav, core))
    errors = [figures[f"err_{current}u_pct"] for current in macro_model.COMPARE_UA]
    assert figures["err_pct"] == max(errors)
    assert figures["err_pct"] == pytest.approx(100 / 30)
    assert min(errors) > 0
    assert figures["pd_to_clk_16u_ns"] == pytest.approx(500.0)
    assert figures["clk_rise_kohm"] == pytest.approx(2.0)
    saved = json.loads((tmp_path / "macro_model_params.json").read_text())
    assert saved["parameters"]["duty"] == 0.35


def test_wrapped_model_passes_every_parameter():
    text = macro_model.wrapped_model(PARAMETERS)
    for name in macro_model.NAMES:
        assert f" {name}=" in text
    assert text.startswith(".subckt flocco vdd vss ictl pd clk ready")


def test_subcircuit_takes_every_parameter():
    with open(os.path.join(ROOT, macro_model.MACRO_SOURCE)) as handle:
        text = handle.read()
    header = text[text.index(".subckt flocco_behav"):text.index("* ring")]
    for name in macro_model.NAMES:
        assert f"{name}=" in header


def write_run(root, corners):
    for corner in corners:
        folder = root / "spec" / "macro_model" / corner
        folder.mkdir(parents=True)
        parameters = dict(PARAMETERS, duty={"typical": 0.34, "slow_cold": 0.33, "fast_hot": 0.36}[corner])
        (folder / "macro_model_params.json").write_text(json.dumps({"parameters": parameters}))


def test_corner_wrappers_take_each_corner(tmp_path):
    write_run(tmp_path, macro_model_corners.CORNERS)
    text = macro_model_corners.wrappers(str(tmp_path))
    for corner, share in (("typical", "0.34"), ("slow_cold", "0.33"), ("fast_hot", "0.36")):
        block = text[text.index(f".subckt flocco_behav_{corner} "):text.index(f".ends flocco_behav_{corner}")]
        assert f" duty={share} " in block
    assert str(tmp_path) not in text


def test_corner_wrappers_fail_on_a_missing_corner(tmp_path):
    write_run(tmp_path, ("typical", "fast_hot"))
    with pytest.raises(macro_model_corners.CornerError):
        macro_model_corners.wrappers(str(tmp_path))


def test_corner_wrappers_fail_on_a_garbled_record(tmp_path):
    write_run(tmp_path, macro_model_corners.CORNERS)
    (tmp_path / "spec" / "macro_model" / "slow_cold" / "macro_model_params.json").write_text("{\"parameters\": ")
    with pytest.raises(macro_model_corners.CornerError):
        macro_model_corners.wrappers(str(tmp_path))


def test_missing_transistor_edge_says_how_far_the_record_ran(tmp_path):
    path = tmp_path / "wake_32u.txt"
    write_columns(path, wake_columns([]))
    with pytest.raises(periods.MeasurementError, match="model errs"):
        macro_model.wake_delay(str(path), note=" (the model errs by over 10%)")


def test_record_duty_known_answer(tmp_path):
    time = np.arange(0.0, 1.2e-6, STEP)
    columns = wake_columns([], stop=1.2e-6)
    columns["v(xdut.ck)"] = ramp_wave(time, [(rise, rise + 0.3 * 50e-9) for rise, _ in ring_edges(22)])
    path = tmp_path / "core_8u.txt"
    write_columns(path, columns)
    assert macro_model.record_duty(str(path)) == pytest.approx(0.30, abs=0.002)
