import json
import os

import numpy as np
import pytest

from flocco import model, periods


def test_tuning_fit_known_answer():
    charge, delay = 1.0e-12, 6e-9
    currents = [2e-6, 8e-6, 24e-6]
    frequencies = [current / (charge + delay * current) for current in currents]
    fitted_charge, fitted_delay = model.fit_tuning(currents, frequencies)
    assert fitted_charge == pytest.approx(charge, rel=1e-6)
    assert fitted_delay == pytest.approx(delay, rel=1e-4)


def test_tuning_curve_is_a_period_of_ramps_and_delay():
    # 1 pC at 10 uA is 100 ns, plus 5 ns
    assert model.tuning_curve(10e-6, 1e-12, 5e-9) == pytest.approx(1 / 105e-9)


def test_tuning_fit_without_delay():
    currents = [2e-6, 8e-6, 24e-6]
    frequencies = [current / 0.8e-12 for current in currents]
    charge, delay = model.fit_tuning(currents, frequencies)
    assert charge == pytest.approx(0.8e-12, rel=1e-6)
    assert abs(delay) < 1e-15


def test_pin_fit_known_answer():
    beta, vdrop, vdd = 400e-6, 0.9, 1.8
    currents = np.array([2e-6, 8e-6, 24e-6])
    vpins = vdd - vdrop - np.sqrt(currents / beta)
    fitted_beta, fitted_vdrop = model.fit_pin(list(currents), list(vpins), vdd)
    assert fitted_beta == pytest.approx(beta, rel=1e-6)
    assert fitted_vdrop == pytest.approx(vdrop, rel=1e-6)


def test_pin_fit_rejects_rising_pin():
    with pytest.raises(model.ModelError):
        model.fit_pin([2e-6, 8e-6, 24e-6], [0.6, 0.7, 0.8], 1.8)


def test_pin_current_adds_source_resistance():
    # 0.7 V across 10 Mohm takes 70 nA more from the pin
    assert model.pin_current(32, 0.7) == pytest.approx(32.07e-6, rel=1e-9)


def test_error_is_relative_to_transistors():
    assert model.error_pct(19.0, 20.0) == pytest.approx(5.0)
    assert model.error_pct(21.0, 20.0) == pytest.approx(5.0)


@pytest.mark.parametrize("errors", [{4: 0.5, 16: 2.5, 32: 1.0}, {4: 1.0, 16: 2.5, 32: 0.5}])
def test_worst_error_in_either_order(tmp_path, errors):
    parameters = {"cycle_charge": 1e-12, "cycle_delay": 6e-9, "start_time": 40e-9, "start_periods": 0.4,
                  "beta": 4e-4, "vdrop": 0.9}
    core = {current: {"f": 1e6 * current, "start": 1.0} for current in model.COMPARE_UA}
    ring = {current: {"f": 1e6 * current, "start": 1.1} for current in model.COMPARE_UA}
    figures = dict(model.report(str(tmp_path), 1.8, parameters, core, ring, errors))
    assert figures["err_pct"] == 2.5
    assert figures["cycle_charge_pc"] == pytest.approx(1.0)
    assert figures["cycle_delay_ns"] == pytest.approx(6.0)
    saved = json.loads((tmp_path / "model_params.json").read_text())
    assert saved["parameters"]["start_periods"] == 0.4
    assert figures["start_time_ns"] == pytest.approx(40.0)
    # a tenth of a period late: 25 ns at 4 uA
    assert figures["start_err_4u_ns"] == pytest.approx(25.0)


def test_start_fit_known_answer():
    # the transistors lag by 41 ns and a quarter of a period
    periods_s = [480e-9, 128e-9, 46e-9]
    lags = [41e-9 + 0.25 * period for period in periods_s]
    start_time, added = model.fit_start(periods_s, lags)
    assert start_time == pytest.approx(41e-9, rel=1e-6)
    assert added == pytest.approx(0.25, rel=1e-6)


def test_start_fit_keeps_the_start_time_positive():
    # a lead that shrinks with the period would need a negative start time
    periods_s = [480e-9, 128e-9, 46e-9]
    start_time, added = model.fit_start(periods_s, [0.1 * period - 10e-9 for period in periods_s])
    assert start_time == pytest.approx(0.0, abs=1e-15)
    assert added > 0
    # a lower bound below zero lets it go that far
    start_time, added = model.fit_start(periods_s, [0.1 * period - 10e-9 for period in periods_s],
                                        least_time=-30e-9)
    assert start_time == pytest.approx(-10e-9, rel=1e-6)
    assert added == pytest.approx(0.1, rel=1e-6)


def write_record(path, period, release=50e-9, stop=1e-6, vpin=0.7):
    time = np.arange(0, stop, period / 200)
    pd = np.where(time < release, 1.8, 0.0)
    phase = (time - release) / period - 0.3
    ck = np.where(phase > -0.25, 0.9 + 0.9 * np.sin(2 * np.pi * phase), 0.0)
    with open(path, "w") as handle:
        handle.write("time v(vdd) v(pd) v(ck) v(ictl)\n")
        for row in zip(time, np.full_like(time, 1.8), pd, ck, np.full_like(time, vpin)):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def test_measure_run_known_answer(tmp_path):
    path = tmp_path / "model_8u.txt"
    write_record(path, 50e-9)
    result = model.measure_run(str(path), ck="v(ck)")
    assert result["f"] == pytest.approx(20e6, rel=2e-3)
    assert result["start"] == pytest.approx(0.3, abs=0.01)
    assert result["vpin"] == pytest.approx(0.7)


def test_measure_run_missing_record_fails(tmp_path):
    with pytest.raises(periods.MeasurementError):
        model.measure_run(str(tmp_path / "model_8u.txt"), ck="v(ck)")


def test_measure_run_garbled_record_fails(tmp_path):
    path = tmp_path / "model_8u.txt"
    write_record(path, 50e-9)
    lines = path.read_text().splitlines()
    lines[40] = "0.1 0.2 nonsense"
    path.write_text("\n".join(lines))
    with pytest.raises(periods.MeasurementError):
        model.measure_run(str(path), ck="v(ck)")


def test_surroundings_take_the_configured_core(tmp_path):
    root = os.path.dirname(os.path.dirname(os.path.abspath(model.__file__)))
    text = model.macro_surroundings(root, "/run/cells.spice")
    assert ".include /run/cells.spice" in text
    assert "flocco_core.spice" not in text
    assert ".subckt flocco " in text and ".ends flocco" in text
