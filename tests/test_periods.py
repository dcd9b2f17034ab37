from pathlib import Path

import numpy as np
import pytest

from flocco import periods
from flocco.periods import MeasurementError

VDD = 1.8
PERIOD = 80e-9
CASES = Path(__file__).parent / "cases"


# Waveforms

def square(edges, stop, duty=0.5, edge=1e-9, step=0.1e-9, vdd=VDD):
    """A ck-like wave whose rising edges cross vdd/2 at the given times."""
    edges = np.asarray(edges, dtype=float)
    highs = np.diff(np.append(edges, edges[-1] + np.diff(edges)[-1])) * duty
    corners_t = [0.0]
    corners_v = [0.0]
    for rise, high in zip(edges, highs):
        fall = rise + high
        corners_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_v += [0.0, vdd, vdd, 0.0]
    corners_t.append(stop)
    corners_v.append(0.0)
    time = np.arange(0.0, stop, step)
    return time, np.interp(time, corners_t, corners_v)


def edges_from_periods(first, lengths):
    return first + np.concatenate(([0.0], np.cumsum(lengths)))


def write_wrdata(path, columns):
    """Write columns in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    header = " " + " ".join(f"{name:<15s}" for name in names)
    np.savetxt(path, data, fmt=" % .8e", delimiter=" ", header=header, comments="")


def ring_columns(lengths, first=150e-9, release=100e-9, tail=None, vdd=VDD, **extra):
    edges = edges_from_periods(first, lengths)
    stop = edges[-1] + (tail if tail is not None else 0.6 * lengths[-1])
    step = min(lengths) / 800
    time, ck = square(edges, stop, edge=10 * step, step=step, vdd=vdd)
    pd = np.interp(time, [0, release - 0.5e-9, release + 0.5e-9, stop], [vdd, vdd, 0, 0])
    columns = {"time": time, "v(vdd)": np.full_like(time, vdd), "v(pd)": pd, "v(xdut.ck)": ck}
    for name, function in extra.items():
        columns[name.replace("_", ".")] = function(time)
    return columns


# Clean tone

def test_clean_tone_period():
    edges = edges_from_periods(200e-9, [PERIOD] * 14)
    time, ck = square(edges, edges[-1] + 50e-9)
    tone = periods.tone_from_record(time, ck, VDD, after=100e-9)
    assert tone.period == pytest.approx(PERIOD, rel=1e-6)
    assert tone.frequency == pytest.approx(12.5e6, rel=1e-6)
    assert tone.first_edge == pytest.approx(200e-9, abs=1e-12)
    assert tone.periods.size == 14
    assert periods.settling_error_pct(tone) == pytest.approx(0.0, abs=1e-4)


def test_first_edge_is_rising_not_falling():
    edges = edges_from_periods(200e-9, [PERIOD] * 12)
    time, ck = square(edges, edges[-1] + 50e-9, duty=0.3)
    tone = periods.tone_from_record(time, ck, VDD, after=100e-9)
    assert tone.first_edge == pytest.approx(200e-9, abs=1e-12)
    assert periods.start_periods(tone, 100e-9) == pytest.approx(1.25, rel=1e-6)


def test_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    voltage = np.array([0.0, 0.6, 1.8, 0.0])
    assert periods.crossings(time, voltage, 0.9) == pytest.approx([1.25])
    assert periods.crossings(time, voltage, 0.9, rising=False) == pytest.approx([2.5])


def test_edges_before_release_are_ignored():
    edges = edges_from_periods(20e-9, [PERIOD] * 14)
    time, ck = square(edges, edges[-1] + 50e-9)
    tone = periods.tone_from_record(time, ck, VDD, after=20e-9 + 2.5 * PERIOD)
    assert tone.first_edge == pytest.approx(20e-9 + 3 * PERIOD, abs=1e-12)


# Start-up kick

def test_kick_is_not_the_period():
    lengths = [0.5 * PERIOD, 1.6 * PERIOD, 1.01 * PERIOD] + [PERIOD] * 12
    edges = edges_from_periods(200e-9, lengths)
    time, ck = square(edges, edges[-1] + 50e-9)
    tone = periods.tone_from_record(time, ck, VDD, after=100e-9)
    assert tone.period == pytest.approx(PERIOD, rel=1e-6)
    assert periods.settling_error_pct(tone) == pytest.approx(1.0, rel=1e-3)


def test_kick_inside_the_last_eight_fails():
    lengths = [PERIOD] * 6 + [1.02 * PERIOD] + [PERIOD] * 6
    with pytest.raises(MeasurementError, match="not settled"):
        periods.Tone(edges_from_periods(0.0, lengths))


@pytest.mark.parametrize("early, late, worst", [
    (1.018, 0.99, 1.8),
    (0.99, 1.018, 1.8),
    (0.98, 1.01, 2.0),
    (1.01, 0.98, 2.0),
])
def test_settling_takes_the_worst_in_either_order(early, late, worst):
    lengths = [0.4 * PERIOD, 1.5 * PERIOD, early * PERIOD, late * PERIOD] + [PERIOD] * 8
    tone = periods.Tone(edges_from_periods(0.0, lengths))
    assert periods.settling_error_pct(tone) == pytest.approx(worst, rel=1e-6)


@pytest.mark.parametrize("where", [0, 7])
@pytest.mark.parametrize("share, settles", [(0.006, False), (-0.006, False), (0.004, True)])
def test_agreement_of_the_last_eight_in_either_place(where, share, settles):
    last = [PERIOD] * 8
    last[where] = PERIOD * (1 + share)
    edges = edges_from_periods(0.0, [PERIOD] * 4 + last)
    if settles:
        assert periods.Tone(edges).period == pytest.approx(PERIOD)
    else:
        with pytest.raises(MeasurementError, match="not settled"):
            periods.Tone(edges)


def test_settled_period_is_the_median():
    lengths = [PERIOD] * 4 + [PERIOD * (1 + share) for share in
                              (0.001, -0.002, 0.0, 0.002, -0.001, 0.0005, 0.0, -0.0005)]
    tone = periods.Tone(edges_from_periods(0.0, lengths))
    assert tone.period == pytest.approx(PERIOD, rel=1e-9)


# Records that must fail

def test_too_few_periods_fails():
    edges = edges_from_periods(200e-9, [PERIOD] * 6)
    time, ck = square(edges, edges[-1] + 50e-9)
    with pytest.raises(MeasurementError, match="only 6 periods"):
        periods.tone_from_record(time, ck, VDD, after=100e-9)


def test_stopped_ring_fails():
    edges = edges_from_periods(200e-9, [PERIOD] * 12)
    time, ck = square(edges, edges[-1] + 5 * PERIOD)
    with pytest.raises(MeasurementError, match="stopped"):
        periods.tone_from_record(time, ck, VDD, after=100e-9)


def test_flat_ck_fails():
    time = np.linspace(0, 2e-6, 1000)
    with pytest.raises(MeasurementError, match="only 0 periods"):
        periods.tone_from_record(time, np.zeros_like(time), VDD, after=0.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        periods.read_wrdata(tmp_path / "absent.txt", ["v(xdut.ck)"])


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasurementError, match="empty"):
        periods.read_wrdata(path, ["v(xdut.ck)"])


def test_garbled_file_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        periods.read_wrdata(CASES / "garbled.txt", ["v(vdd)", "v(xdut.ck)"])


def test_truncated_file_fails():
    with pytest.raises(MeasurementError, match="fields where the header has"):
        periods.read_wrdata(CASES / "truncated.txt", ["v(vdd)", "v(xdut.ck)"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "record.txt"
    write_wrdata(path, ring_columns([PERIOD] * 12))
    with pytest.raises(MeasurementError, match="no column v\\(clk\\)"):
        periods.read_wrdata(path, ["v(xdut.ck)", "v(clk)"])


def test_nan_fails(tmp_path):
    path = tmp_path / "record.txt"
    columns = ring_columns([PERIOD] * 12)
    columns["v(xdut.ck)"][500] = np.nan
    write_wrdata(path, columns)
    with pytest.raises(MeasurementError, match="not finite"):
        periods.read_wrdata(path, ["v(xdut.ck)"])


def test_record_round_trip(tmp_path):
    path = tmp_path / "record.txt"
    write_wrdata(path, ring_columns([PERIOD] * 12, first=150e-9, release=100e-9))
    columns, vdd, release, tone = periods.ring_record(path)
    assert vdd == pytest.approx(VDD)
    assert release == pytest.approx(100e-9, abs=1e-12)
    assert tone.period == pytest.approx(PERIOD, rel=1e-6)
    assert periods.start_periods(tone, release) == pytest.approx(50 / 80, rel=1e-5)


def test_rail_must_be_constant():
    with pytest.raises(MeasurementError, match="constant"):
        periods.rail(np.linspace(1.7, 1.9, 10))


# Tuning curve

CURRENTS = [1, 2, 4, 8, 12, 16, 20, 24, 28, 32]


def test_rising_curve_gives_positive_step():
    frequencies = [0.75 * current for current in CURRENTS]
    # The smallest relative step is 28 to 32 uA, 4/28 of 28.
    assert periods.min_step_pct(CURRENTS, frequencies) == pytest.approx(100 * 4 / 28)


@pytest.mark.parametrize("index", [1, 8])
def test_falling_step_is_negative(index):
    frequencies = [0.75 * current for current in CURRENTS]
    frequencies[index + 1] = frequencies[index] * (20.6 / 21.0)
    step = periods.min_step_pct(CURRENTS, frequencies)
    assert step == pytest.approx(100 * (20.6 - 21.0) / 21.0)
    assert step < 0


def test_step_sorts_the_currents():
    frequencies = [0.75 * current for current in CURRENTS]
    assert periods.min_step_pct(CURRENTS[::-1], frequencies[::-1]) == pytest.approx(100 * 4 / 28)


def test_straight_line_is_linear():
    frequencies = [0.3 + 0.75 * current for current in CURRENTS]
    assert periods.linearity_pct(CURRENTS, frequencies) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("current, bump, error", [
    # One bumped point of eight at 4 to 32 uA keeps 1 - 1/8 - 196/672 of its bump.
    (4, 0.24, 100 * 0.14 / 24.0),
    (4, -0.24, 100 * 0.14 / 24.0),
    (32, 0.24, 100 * 0.14 / 24.24),
    (32, -0.24, 100 * 0.14 / 23.76),
])
def test_linearity_finds_the_worst_end(current, bump, error):
    frequencies = [0.75 * value for value in CURRENTS]
    frequencies[CURRENTS.index(current)] += bump
    # Points under 4 uA lie outside the fit and must not count.
    frequencies[0] = 5.0
    assert periods.linearity_pct(CURRENTS, frequencies) == pytest.approx(error, rel=1e-6)


def test_linearity_needs_both_ends():
    with pytest.raises(MeasurementError):
        periods.linearity_pct([1, 2, 4, 8, 16], [1, 2, 3, 6, 12])


# Supply and sequence figures

@pytest.mark.parametrize("frequencies", [[10.0, 10.5, 9.5], [9.5, 10.0, 10.5], [10.5, 9.5, 10.0]])
def test_supply_shift_over_the_lowest(frequencies):
    assert periods.supply_shift_pct(frequencies) == pytest.approx(100 * 1.0 / 9.5)


def test_masked_cycles_counts_eight():
    edges = edges_from_periods(200e-9, [PERIOD] * 14)
    tone = periods.Tone(edges)
    clk = edges[8] + 2e-9
    assert periods.masked_cycles(tone, 100e-9, clk) == 8
    assert periods.masked_cycles(tone, 100e-9, edges[7] + 2e-9) == 7


def test_masked_cycles_rejects_an_unlaunched_clk():
    edges = edges_from_periods(200e-9, [PERIOD] * 14)
    tone = periods.Tone(edges)
    with pytest.raises(MeasurementError, match="no ck edge launched it"):
        periods.masked_cycles(tone, 100e-9, edges[8] + 0.6 * PERIOD)


def test_average_of_a_ramp():
    time = np.linspace(0.0, 1.0, 11)
    assert periods.average(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)


def test_average_window_outside_the_record_fails():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasurementError, match="not inside"):
        periods.average(time, time, 0.5, 1.5)


def test_supply_current_into_vdd_is_positive():
    # A source that delivers 100 uA shows -100 uA as its branch current.
    assert periods.supply_current([-100e-6])[0] == pytest.approx(100e-6)
