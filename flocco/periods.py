"""Period extraction from ngspice wrdata records, and the bench figures built on it."""

import math
import os
import sys

import numpy as np

SETTLED_PERIODS = 8
AGREEMENT = 0.005
MIN_PERIODS = 10


class MeasurementError(Exception):
    pass


# Records

def read_wrdata(path, names):
    """Read the named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} in header {' '.join(lines[0])}")
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two rows of data")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite")

    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    columns = {"time": time}
    for name in names:
        columns[name] = data[:, header.index(name.lower())]
    return columns


def rail(column):
    """Supply voltage from a column that must hold one constant value."""
    value = float(np.median(column))
    if value <= 0 or np.max(np.abs(column - value)) > 1e-3 * value:
        raise MeasurementError(f"supply column is not a constant positive rail (median {value:g} V)")
    return value


# Crossings

def crossings(time, voltage, level, rising=True):
    """Every crossing of level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    before = voltage[:-1]
    after = voltage[1:]
    if rising:
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    share = (level - before[index]) / (after[index] - before[index])
    return time[index] + share * (time[index + 1] - time[index])


def first_crossing(time, voltage, level, rising=True, after=None, what="signal"):
    times = crossings(time, voltage, level, rising)
    if after is not None:
        times = times[times > after]
    if times.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasurementError(f"{what} never crosses {level:.3g} V {direction}")
    return float(times[0])


# Edges

LOW = 0.1
HIGH = 0.9


def transition_times(time, voltage, swing, rising=True):
    """10 to 90% time of every full edge in one direction, on a signal swinging 0 to swing.

    Each edge runs from the last crossing of its starting level to the next crossing of its
    final level, so a dip that never reaches the starting level is no edge.
    """
    first, last = (LOW, HIGH) if rising else (HIGH, LOW)
    starts = crossings(time, voltage, first * swing, rising)
    ends = crossings(time, voltage, last * swing, rising)
    times = []
    previous = -np.inf
    for end in ends:
        before = starts[(starts < end) & (starts > previous)]
        if before.size:
            times.append(end - before[-1])
        previous = end
    return np.array(times)


def worst_transition(time, voltage, swing, rising, what):
    times = transition_times(time, voltage, swing, rising)
    if times.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasurementError(f"no full {direction} edge on {what}")
    return float(times.max())


# Settled period

class Tone:
    """Rising edges of ck, and the settled period as the median of the last eight periods,
    which must agree within 0.5%."""

    def __init__(self, edges, stop=None):
        self.edges = np.asarray(edges, dtype=float)
        self.periods = np.diff(self.edges)
        if self.periods.size < MIN_PERIODS:
            raise MeasurementError(
                f"only {self.periods.size} periods in the record, at least {MIN_PERIODS} are needed")

        last = self.periods[-SETTLED_PERIODS:]
        self.period = float(np.median(last))
        spread = (last.max() - last.min()) / self.period
        if spread > AGREEMENT:
            raise MeasurementError(
                f"the last {SETTLED_PERIODS} periods spread by {100 * spread:.3f}%, "
                f"more than {100 * AGREEMENT:g}%, so the record has not settled")

        # A ring that stopped still leaves eight good periods behind it.
        if stop is not None and stop - self.edges[-1] > 2 * self.period:
            raise MeasurementError(
                f"no ck edge in the last {1e9 * (stop - self.edges[-1]):.1f} ns of the record, "
                "so the ring stopped")

    @property
    def frequency(self):
        return 1.0 / self.period

    @property
    def first_edge(self):
        return float(self.edges[0])

    @property
    def settled_window(self):
        return float(self.edges[-SETTLED_PERIODS - 1]), float(self.edges[-1])


def tone_from_record(time, ck, vdd, after):
    """The tone on ck after pd fell at time after, with edges taken at vdd/2."""
    edges = crossings(time, ck, vdd / 2, rising=True)
    return Tone(edges[edges > after], stop=float(time[-1]))


def pd_fall(columns, vdd, name="v(pd)"):
    """When pd falls through vdd/2 at the macro's pin."""
    return first_crossing(columns["time"], columns[name], vdd / 2, rising=False, what="pd")


def ring_record(path, extra=()):
    """A record of one release of pd: its columns, rail, pd fall time and ck tone."""
    columns = read_wrdata(path, ["v(vdd)", "v(pd)", "v(xdut.ck)", *extra])
    vdd = rail(columns["v(vdd)"])
    release = pd_fall(columns, vdd)
    tone = tone_from_record(columns["time"], columns["v(xdut.ck)"], vdd, release)
    return columns, vdd, release, tone


# Figures

def settled_mhz(path):
    """Settled frequency of a record of one release of pd, in MHz."""
    _, _, _, tone = ring_record(path)
    return tone.frequency / 1e6


def start_periods(tone, release):
    delay = tone.first_edge - release
    if delay <= 0:
        raise MeasurementError("the first ck edge comes before pd falls")
    return delay / tone.period


def settling_error_pct(tone):
    """Largest error of any period from the third on against the settled period."""
    late = tone.periods[2:]
    return float(100 * np.max(np.abs(late - tone.period)) / tone.period)


def _sorted_curve(currents, frequencies):
    currents = np.asarray(currents, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if currents.shape != frequencies.shape or currents.size < 2:
        raise MeasurementError("a tuning curve needs two or more currents, each with one frequency")
    order = np.argsort(currents)
    currents = currents[order]
    if np.any(np.diff(currents) <= 0):
        raise MeasurementError("a current appears twice in the tuning curve")
    return currents, frequencies[order]


def min_step_pct(currents, frequencies):
    """Smallest step between neighbouring currents, relative to the lower one, signed."""
    currents, frequencies = _sorted_curve(currents, frequencies)
    steps = np.diff(frequencies) / frequencies[:-1]
    return float(100 * steps.min())


def linearity_pct(currents, frequencies, low=4.0, high=32.0):
    """Largest distance from the least-squares line over low to high, of the frequency at high."""
    currents, frequencies = _sorted_curve(currents, frequencies)
    inside = (currents >= low) & (currents <= high)
    if inside.sum() < 3 or currents[inside][0] != low or currents[inside][-1] != high:
        raise MeasurementError(f"the fit needs {low:g} and {high:g} and a point between them")
    x = currents[inside]
    y = frequencies[inside]
    slope, offset = np.polyfit(x, y, 1)
    return float(100 * np.max(np.abs(y - (slope * x + offset))) / y[-1])


def ramp_margins_mv(tone, vdd, columns):
    """Smallest Vsd - vdsat of stage 1's main device and cascode over n1's timed ramps, in mV.

    A timed ramp is where ck and b1 are both low: n1 is out of reset and has not yet
    tripped its buffer. Only the settled window counts.
    """
    time = columns["time"]
    start, stop = tone.settled_window
    ramp = ((time >= start) & (time <= stop) & (columns["v(xdut.ck)"] < vdd / 2)
            & (columns["v(xdut.xcore.b1)"] < vdd / 2))
    if not ramp.any():
        raise MeasurementError("no sample of a timed ramp of n1 in the settled window")
    source = columns["v(xdut.xcore.src1)"][ramp]
    main = vdd - source - columns["main_vdsat"][ramp]
    cascode = source - columns["v(xdut.xcore.n1)"][ramp] - columns["casc_vdsat"][ramp]
    return 1e3 * float(main.min()), 1e3 * float(cascode.min())


def supply_shift_pct(frequencies):
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size < 2 or np.any(frequencies <= 0):
        raise MeasurementError("a supply shift needs two or more positive frequencies")
    return float(100 * (frequencies.max() - frequencies.min()) / frequencies.min())


def masked_cycles(tone, release, clk_edge):
    """Ck edges after pd fell and before the edge that launched the first full-swing clk edge.

    The launching edge is the last ck edge before clk crosses, and it must lie within half a
    settled period of it, so that a late or stray clk edge is never matched to the wrong cycle.
    """
    edges = tone.edges[tone.edges > release]
    before = edges[edges < clk_edge]
    if before.size == 0:
        raise MeasurementError("clk rises before the first ck edge")
    if clk_edge - before[-1] > tone.period / 2:
        raise MeasurementError(
            f"clk rises {1e9 * (clk_edge - before[-1]):.2f} ns after the last ck edge, "
            "more than half a period, so no ck edge launched it")
    return before.size - 1


def wake_sequence(time, clk, rst_n, vdd, release, tone, wake="the"):
    """Masked ring cycles before the first full-swing clk edge, and when rst_n is released."""
    clk_full = first_crossing(time, clk, 0.9 * vdd, after=release,
                              what=f"clk at 90% of vdd in {wake} wake")
    reset = first_crossing(time, rst_n, vdd / 2, after=release, what=f"rst_n in {wake} wake")
    return masked_cycles(tone, release, clk_full), reset


def hold_window(time, ck, join, vdd, release):
    """Length of the wake-up window, from pd falling until join closes the series switch, and
    the rising ck edges inside it."""
    closed = first_crossing(time, join, vdd / 2, after=release, what="join")
    edges = crossings(time, ck, vdd / 2, rising=True)
    inside = int(np.count_nonzero((edges > release) & (edges <= closed)))
    return closed - release, inside


def wake_figures(time, columns, vdd, release, tone):
    """Figures that both wake benches print, with the first ready and clk edges.

    The delays from pd falling to ready and to the first clk edge, the wake-up window and the
    ck edges inside it, the shortest ck period and high phase, and the control source's
    recovery, sample by sample and as its mean over a settled ring period."""
    clk_edge = first_crossing(time, columns["v(clk)"], vdd / 2, after=release, what="clk")
    ready_edge = first_crossing(time, columns["v(ready)"], vdd / 2, after=release, what="ready")
    hold, hold_edges = hold_window(time, columns["v(xdut.ck)"], columns["v(xdut.xcore.join)"], vdd,
                                   release)
    highs = high_phases(time, columns["v(xdut.ck)"], vdd, release)

    # current drawn out of the pin by the control source, through its meter
    source = columns["i(vsource)"]
    start, stop = tone.settled_window
    figures = [
        ("pd_to_ready_ns", 1e9 * (ready_edge - release)),
        ("pd_to_clk_ns", 1e9 * (clk_edge - release)),
        ("hold_ns", 1e9 * hold),
        ("hold_ck_edges", hold_edges),
        ("min_ck_period_ns", 1e9 * float(np.min(tone.periods))),
        ("min_ck_high_ns", 1e9 * float(np.min(highs))),
        ("source_recovery_ns", 1e9 * recovery_time(time, source, release, start, stop)),
        ("source_mean_recovery_ns",
         1e9 * mean_recovery_time(time, source, release, start, stop, tone.period)),
    ]
    return figures, ready_edge, clk_edge


def first_clk_error_pct(time, clk, vdd, after, period, count=2):
    """Largest error of the first count clk periods against the settled ring period."""
    edges = crossings(time, clk, vdd / 2, rising=True)
    edges = edges[edges > after]
    if edges.size < count + 1:
        raise MeasurementError(f"only {edges.size} clk edges after pd falls, {count + 1} are needed")
    first = np.diff(edges[:count + 1])
    return float(100 * np.max(np.abs(first - period)) / period)


def high_phases(time, voltage, vdd, after):
    """Width at vdd/2 of every whole high pulse that rises after the given time."""
    rises = crossings(time, voltage, vdd / 2, rising=True)
    falls = crossings(time, voltage, vdd / 2, rising=False)
    widths = []
    for rise in rises[rises > after]:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise MeasurementError("no whole high pulse after pd falls")
    return np.array(widths)


def recovery_time(time, values, release, start, stop, band=0.02):
    """Time from release until values stay within band of their mean over start to stop."""
    settled = average(time, values, start, stop)
    if settled == 0:
        raise MeasurementError("the settled value is zero, so no band can be set about it")
    outside = np.nonzero((time > release) & (time < stop)
                         & (np.abs(values - settled) > band * abs(settled)))[0]
    if outside.size == 0:
        return 0.0
    return float(time[outside[-1]] - release)


def mean_recovery_time(time, values, release, start, stop, width, band=0.02):
    """Time from release until the mean of values over the last width stays within band of
    their mean over start to stop.

    A source's current can dip at every ring edge by more than the band while its mean has
    long settled, so this reads the mean over a settled ring period. The first mean ends one
    width after release, so a recovery within one width reads as that width."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    settled = average(time, values, start, stop)
    if settled == 0:
        raise MeasurementError("the settled value is zero, so no band can be set about it")
    if release + width >= stop:
        raise MeasurementError("the record holds less than one width after release")
    integral = np.concatenate(([0.0], np.cumsum((values[1:] + values[:-1]) * np.diff(time) / 2)))
    ends = time[(time >= release + width) & (time < stop)]
    means = (np.interp(ends, time, integral) - np.interp(ends - width, time, integral)) / width
    outside = ends[np.abs(means - settled) > band * abs(settled)]
    if outside.size == 0:
        return float(width)
    return float(outside[-1] - release)


def rail_droop(time, rail, clk, vdd, start, stop, period):
    """Deepest dip of a gated rail at the clk edges between start and stop, in volts.

    Each edge's dip is taken from the rail's median over the quarter period before the
    edge, less its last eighth, down to its lowest point up to a quarter period after it.
    """
    edges = np.concatenate((crossings(time, clk, vdd / 2, rising=True),
                            crossings(time, clk, vdd / 2, rising=False)))
    edges = np.sort(edges[(edges - period / 4 >= start) & (edges < stop)])
    if edges.size == 0:
        raise MeasurementError("no clk edge while the rail is up")
    droop = 0.0
    for edge in edges:
        before = (time >= edge - period / 4) & (time <= edge - period / 8)
        after = (time > edge - period / 8) & (time <= min(edge + period / 4, stop))
        if not np.any(before) or not np.any(after):
            raise MeasurementError(f"too few samples of the rail around the clk edge at {1e9 * edge:.1f} ns")
        droop = max(droop, float(np.median(rail[before]) - np.min(rail[after])))
    return droop


def average(time, values, start, stop):
    """Time average of a sampled waveform over start to stop, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(
            f"window {start:g} to {stop:g} s is not inside the record, {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2 / (stop - start))


def supply_current(source_current):
    """Current into the macro's vdd pin from the branch current of its source."""
    # ngspice reports a source's branch current flowing into its positive terminal.
    return -np.asarray(source_current, dtype=float)


# Post scripts

def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise MeasurementError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def main(measure):
    """Run a post script, printing its figures only when every one of them could be measured."""
    try:
        figures = measure(run_dir())
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    bad = [name for name, value in figures if not math.isfinite(value)]
    if bad:
        print(f"error: {', '.join(bad)} not finite", file=sys.stderr)
        sys.exit(1)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
