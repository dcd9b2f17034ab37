"""Datasheet curves and result tables of FLOCCO, from a sign-off run and a model curve."""

import argparse
import csv
import glob
import json
import os
import re
import sys
import textwrap
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from flocco import model, periods, pins, pulse, supply, tune, wake, wake_1u  # noqa: E402

CONFIG = "signoff/flocco.toml"
CORNERS = ["typical", "slow_cold", "fast_hot"]
TEMPERATURES = [-40, 27, 125]
MODEL_CURRENTS_UA = model.COMPARE_UA
LEAVES = ["flocco_core", "flocco_out", "flocco_pd", "flocco_ready"]
LEAVES_LABEL = "extracted core, output stage, pd shaper and routed logic"
CORE_LABEL = "extracted core, schematic output stage and pd shaper, routed logic's netlist"
OWN_LABELS = {"logic": "RTL", "flow": "routed block"}
NO_FIGURE = "no figure"
GENERATED_BY = "make datasheet (scripts/datasheet.py)"
SIZE_INCHES = (6.4, 4.0)
DPI = 100
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:orange", "fast_hot": "tab:red"}


class DatasheetError(periods.MeasurementError):
    pass


# Run folders

def relative(path):
    """A path as the project names it, never as this machine does."""
    path = os.path.abspath(path)
    inside = os.path.relpath(path, ROOT)
    if inside.startswith(".."):
        return f"the run folder {os.path.basename(path)} outside the project"
    return inside


def rst_folder(path):
    text = relative(path)
    return text if text.endswith("outside the project") else f"``{text}``"


def cell_headers(path):
    """The cells of a run folder's cells.spice, each with how its netlist was made."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file, so the run's netlist is unknown")
    headers = {}
    with open(path) as handle:
        for line in handle:
            found = re.match(r"^\* (\w+)(?:, (extracted by .+?))?\s*$", line)
            if found:
                headers[found.group(1)] = found.group(2)
    if not headers:
        raise DatasheetError(f"{path}: no cell header lines")
    return headers


def netlist_label(headers):
    extracted = sorted(name for name, how in headers.items() if how)
    if not extracted:
        return "schematic"
    if extracted == LEAVES:
        return LEAVES_LABEL
    if extracted == ["flocco_core"]:
        return CORE_LABEL
    return f"extracted {', '.join(extracted)}, the rest schematic"


def bench_label(folders):
    labels = sorted({netlist_label(cell_headers(os.path.join(folder, "cells.spice"))) for folder in folders})
    return "; ".join(labels)


def bench_folders(run, bench):
    folders = sorted(glob.glob(os.path.join(run, "spec", bench, "*", "")))
    if not folders:
        raise DatasheetError(f"{os.path.join(run, 'spec', bench)}: no run folders of bench {bench}")
    return folders


def corner_folder(run, bench, name):
    folder = os.path.join(run, "spec", bench, name)
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder}: no such run folder")
    return folder


def printed(figures, name, where):
    values = dict(figures)
    if name not in values:
        raise DatasheetError(f"{where}: no figure {name}")
    return values[name]


# Configuration and values

def load_config(root=ROOT, path=CONFIG):
    """Rows, benches and corners of the configuration, the included specification's rows first."""
    with open(os.path.join(root, path), "rb") as handle:
        own = tomllib.load(handle)
    included = own.get("include", [])
    parts = [(name, "specification") for name in ([included] if isinstance(included, str) else included)]
    config = {"spec": [], "bench": [], "corner": []}
    for name, owner in [*parts, (path, "project")]:
        if name == path:
            part = own
        else:
            with open(os.path.join(root, name), "rb") as handle:
                part = tomllib.load(handle)
        for key in config:
            config[key] += [dict(entry, owner=owner) for entry in part.get(key, [])]
    return config


def read_values(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file, so the sign-off run has not finished")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        wanted = {"row", "where", "value", "unit", "netlist"}
        if reader.fieldnames is None or not wanted <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: the header is not {','.join(sorted(wanted))}")
        rows = []
        for number, entry in enumerate(reader, start=2):
            try:
                entry["value"] = float(entry["value"])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value {entry['value']!r} is not a number") from None
            rows.append(entry)
    return rows


def corner_of(where):
    corner = re.split(r"[ ,]", where, maxsplit=1)[0]
    if corner not in CORNERS:
        raise DatasheetError(f"values.csv: place {where!r} does not start with one of {', '.join(CORNERS)}")
    return corner


def number(value):
    if float(value).is_integer() and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.4g}"


def required_corners(row):
    # Mismatch samples run at the typical corner only, unless the row names its corners.
    if "corners" in row:
        return row["corners"]
    return ["typical"] if row.get("samples") else CORNERS


def corner_figures(row, entries):
    """The row's figure at each corner, the worst of its points there, by the row's own limits."""
    figures = {}
    for corner in CORNERS:
        values = [entry["value"] for entry in entries if corner_of(entry["where"]) == corner]
        if not values:
            figures[corner] = NO_FIGURE if corner in required_corners(row) else ""
        elif "max" in row and "min" not in row:
            figures[corner] = number(max(values))
        elif "min" in row and "max" not in row:
            figures[corner] = number(min(values))
        elif min(values) == max(values):
            figures[corner] = number(values[0])
        else:
            figures[corner] = f"{number(min(values))} to {number(max(values))}"
    return figures


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"exactly {number(low)}{unit}" if low == high else f"{number(low)} to {number(high)}{unit}"
    elif low is not None:
        text = f"at least {number(low)}{unit}"
    elif high is not None:
        text = f"at most {number(high)}{unit}"
    else:
        raise DatasheetError(f"row {row['name']} has no min or max")
    return text + " (stretch goal)" if row.get("stretch") else text


def row_text(row):
    text = row.get("about") or row["name"]
    for name, values in row.get("at", {}).items():
        values = values if isinstance(values, list) else [values]
        unit = " C" if name == "temp" else ""
        listed = ", ".join(str(value) for value in values[:-1])
        listed = f"{listed} and {values[-1]}" if listed else f"{values[-1]}"
        text += f", worst of {name} = {listed}{unit}" if len(values) > 1 else f", at {name} = {listed}{unit}"
    if row.get("samples"):
        text += f", {row.get('statistic', 'worst')} of {row['samples']} samples"
    return f"{text} (``{row['name']}``)"


def row_label(run, bench, measured):
    if bench in OWN_LABELS:
        return OWN_LABELS[bench]
    if not measured:
        return ""
    label = bench_label(bench_folders(run, bench))
    return f"model against {label}" if bench == "model" else label


# Tables

def list_table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell != "" else "     -" for cell in cells[1:]]
    return lines + [""]


def results_tables(run, config, values):
    names = {row["name"] for row in config["spec"]}
    strangers = sorted({entry["row"] for entry in values} - names)
    if strangers:
        raise DatasheetError(f"values.csv has rows that the configuration lacks: {', '.join(strangers)}")

    header = ["Row", "Limit", *CORNERS, "Netlist"]
    groups = {}
    for row in config["spec"]:
        bench = row["figure"].split(".")[0]
        entries = [entry for entry in values if entry["row"] == row["name"]]
        figures = corner_figures(row, entries)
        cells = [row_text(row), limit_text(row), *[figures[corner] for corner in CORNERS],
                 row_label(run, bench, bool(entries))]
        groups.setdefault(row["owner"], []).append(cells)

    lines = []
    for owner in ("specification", "project"):
        if owner not in groups:
            raise DatasheetError(f"{CONFIG}: no rows of the {owner}")
        lines += list_table(f"Rows of the {owner}", header, groups[owner], [40, 14, 9, 9, 9, 19])
    return lines


TUNE_PIN_UA = [1, 2, 4, 8, 16, 32]


def pin_table(run, pins_run):
    """The pin table: figures that the benches print beside their rows, and the pin bench's."""
    rows = {}
    labels = set()

    def add(key, text):
        rows.setdefault(key, []).append(text)

    for corner in CORNERS:
        folder = corner_folder(pins_run, "pins", corner)
        figures = pins.measure(folder)
        add("pd_low", f"{printed(figures, 'pd_low_v', folder):.2f}")
        add("pd_high", f"{printed(figures, 'pd_high_v', folder):.2f}")
        add("pd_cap", f"{printed(figures, 'pd_cap_ff', folder):.0f}")
        pins_label = bench_label([folder])

        folder = corner_folder(run, "tune", corner)
        figures = tune.measure(folder)
        for current in TUNE_PIN_UA:
            add(f"vpin_{current}", f"{printed(figures, f'vpin_{current}u_v', folder):.3f}")
        labels.add(bench_label([folder]))

        # every wake-up run at this corner, whatever its current and source, measured once
        measured = {}
        for bench, post in (("wake", wake), ("wake_1u", wake_1u)):
            for folder in sorted(glob.glob(os.path.join(run, "spec", bench, f"{corner}*", ""))):
                measured[os.path.normpath(folder)] = post.measure(folder)

        def wake_run(bench, name):
            folder = os.path.normpath(corner_folder(run, bench, name))
            if folder not in measured:
                raise DatasheetError(f"{folder}: no figures of this run folder")
            return folder, measured[folder]

        folder, figures = wake_run("wake", corner)
        add("rise", f"{printed(figures, 'clk_rise_ns', folder):.2f}")
        add("fall", f"{printed(figures, 'clk_fall_ns', folder):.2f}")
        add("duty", f"{printed(figures, 'clk_duty_pct', folder):.1f}")
        add("period", f"{1e3 / printed(figures, 'f_16u_mhz', folder):.1f}")
        add("ready", f"{printed(figures, 'ready_to_clk_ns', folder):.1f}")
        add("hold", f"{printed(figures, 'hold_ns', folder):.1f}")
        labels.add(bench_label([folder]))

        shortest = [(printed(figures, "min_ck_period_ns", folder), printed(figures, "min_ck_high_ns", folder))
                    for folder, figures in measured.items()]
        add("short_period", f"{min(period for period, _ in shortest):.1f}")
        add("short_high", f"{min(high for _, high in shortest):.1f}")

        folder, figures = wake_run("wake_1u", corner)
        add("ready_1u", f"{printed(figures, 'pd_to_ready_ns', folder) / 1e3:.2f} us")
        add("clk_1u", f"{printed(figures, 'pd_to_clk_ns', folder) / 1e3:.2f} us")
        labels.add(bench_label([folder]))

        for current in ("16u", "32u"):
            folder, figures = wake_run("wake", f"{corner}_control_{current}_csource_2p")
            add(f"ready_{current}", f"{printed(figures, 'pd_to_ready_ns', folder):.0f} ns")
            add(f"clk_{current}", f"{printed(figures, 'pd_to_clk_ns', folder):.0f} ns")

    label = "; ".join(sorted(labels))
    header = ["Pin", "Figure", *CORNERS, "Netlist"]
    table = [
        ["``pd``", "Level below which every receiver has woken, falling slowly, V (pin bench)",
         *rows["pd_low"], pins_label],
        ["``pd``", "Level above which every receiver sleeps, rising slowly, V (pin bench)",
         *rows["pd_high"], pins_label],
        ["``pd``", "Input capacitance, gate charge of a full swing over vdd, fF (pin bench)",
         *rows["pd_cap"], pins_label],
        ["``clk``", "10 to 90% rise into 100 fF at 16 uA, ns (wake bench)", *rows["rise"], label],
        ["``clk``", "90 to 10% fall into 100 fF at 16 uA, ns (wake bench)", *rows["fall"], label],
        ["``clk``", "Settled duty cycle at 16 uA, % (wake bench)", *rows["duty"], label],
        ["``clk``", "Settled period at 16 uA, ns (wake bench)", *rows["period"], label],
        ["``clk``", "Shortest ``ck`` period in any wake bench run at 1, 16 and 32 uA, ns",
         *rows["short_period"], label],
        ["``clk``", "Shortest ``ck`` high phase in any wake bench run at 1, 16 and 32 uA, ns",
         *rows["short_high"], label],
        ["``ready``", "Delay from ``ready`` to the first ``clk`` edge at 16 uA, ns (wake bench)",
         *rows["ready"], label],
        ["``pd``", "Wake-up window from pd falling until the series switch closes at 16 uA, ns (wake bench)",
         *rows["hold"], label],
        ["``ready``", "Delay from pd falling at 1 uA (1 uA wake bench)", *rows["ready_1u"], label],
        ["``ready``", "Delay from pd falling at 16 uA with 2 pF (wake bench)", *rows["ready_16u"], label],
        ["``ready``", "Delay from pd falling at 32 uA with 2 pF (wake bench)", *rows["ready_32u"], label],
        ["``clk``", "Delay from pd falling to the first edge at 1 uA (1 uA wake bench)", *rows["clk_1u"], label],
        ["``clk``", "Delay from pd falling to the first edge at 16 uA with 2 pF (wake bench)",
         *rows["clk_16u"], label],
        ["``clk``", "Delay from pd falling to the first edge at 32 uA with 2 pF (wake bench)",
         *rows["clk_32u"], label],
        *[["``ictl``", f"Pin voltage at {current} uA, V (tune bench)", *rows[f"vpin_{current}"], label]
          for current in TUNE_PIN_UA],
    ]
    return list_table("Pin table", header, table, [8, 40, 10, 10, 10, 22])


PULSE_HALVES = ("0", "1")
PULSE_WIDTHS_NS = (0.3, 1, 3, 8, 15)


def pulse_tables(run):
    """The pulse sweep at each corner, both halves of the bench measured again from their records."""
    counts = {}
    outcomes = []
    labels = set()
    for corner in CORNERS:
        figures = {}
        pulses = []
        for half in PULSE_HALVES:
            folder = corner_folder(run, "pulse", f"{corner}_half_{half}")
            measured = dict(pulse.measure(folder))
            labels.add(bench_label([folder]))
            for name in ("restarts", "ignored", "off_clk_periods", "partial_clk_pulses", "bad_wakes"):
                figures[name] = figures.get(name, 0) + printed(measured, name, folder)
            if "shortest_sleep_ns" in measured:
                figures["sleep"] = min(figures.get("sleep", float("inf")), measured["shortest_sleep_ns"])
            figures["period"] = printed(measured, "period_ns", folder)
            for index in range(pulse.PULSES):
                key = f"pulse_{index:02d}"
                pulses.append((printed(measured, f"{key}_width_ns", folder), printed(measured, f"{key}_phase", folder),
                               printed(measured, f"{key}_restart", folder)))
        counts[corner] = figures
        widths = {}
        for width, phase, restart in pulses:
            nominal = min(PULSE_WIDTHS_NS, key=lambda value: abs(value - width))
            widths.setdefault(nominal, []).append(f"{phase:.2f} {'restart' if restart else 'ignored'}")
        for nominal, cells in sorted(widths.items()):
            outcomes.append([corner, f"{nominal:g}", *cells])

    def row(title, name, text):
        return [title, *[text(counts[corner][name]) if name in counts[corner] else NO_FIGURE for corner in CORNERS]]

    lines = [f"The pulse sweep ({'; '.join(sorted(labels))}), both halves of each corner together.", ""]
    lines += list_table("pd pulse sweep at 32 uA", ["Figure", *CORNERS], [
        row("Pulses taken, each a full masked restart", "restarts", lambda value: f"{value:.0f}"),
        row("Pulses ignored", "ignored", lambda value: f"{value:.0f}"),
        row("Unmasked clk periods more than 2% off", "off_clk_periods", lambda value: f"{value:.0f}"),
        row("Partial clk pulses", "partial_clk_pulses", lambda value: f"{value:.0f}"),
        row("Wakes that mask other than eight cycles", "bad_wakes", lambda value: f"{value:.0f}"),
        row("Shortest sleep on the internal pd (ns)", "sleep", lambda value: f"{value:.1f}"),
        row("Settled clk period (ns)", "period", lambda value: f"{value:.2f}"),
    ], [40, 20, 20, 20])
    phases = max(len(cells) for cells in outcomes) - 2
    lines += list_table("Each pulse: its phase after a clk rise and what it did",
                        ["Corner", "Width (ns)", *[f"Pulse {index + 1}" for index in range(phases)]],
                        outcomes, [14, 10, *[19] * phases])
    return lines


def model_parameters(model_run):
    fitted = {}
    for corner in CORNERS:
        path = os.path.join(model_run, corner, "model_params.json")
        if not os.path.isfile(path):
            raise DatasheetError(f"{path}: no such file, so the model bench has not run at {corner}")
        with open(path) as handle:
            data = json.load(handle)
        try:
            parameters = data["parameters"]
            errors = {current: model.error_pct(data["model"][str(current)]["f"], data["core"][str(current)]["f"])
                      for current in MODEL_CURRENTS_UA}
            fitted[corner] = {
                "charge": parameters["cycle_charge"] * 1e12,
                "delay": parameters["cycle_delay"] * 1e9,
                "start_time": parameters["start_time"] * 1e9,
                "start": parameters["start_periods"],
                "beta": parameters["beta"] * 1e6,
                "vdrop": parameters["vdrop"],
                **{f"err_{current}": errors[current] for current in MODEL_CURRENTS_UA},
            }
        except KeyError as missing:
            raise DatasheetError(f"{path}: no entry {missing}") from None
    return fitted


def model_table(model_run):
    fitted = model_parameters(model_run)
    names = [
        ("charge", "Charge a period Q, pC"),
        ("delay", "Fixed delay a period D, ns"),
        ("start_time", "Start time, ns"),
        ("start", "Start delay after it, periods"),
        ("beta", "Pin beta, uA/V\\ :sup:`2`"),
        ("vdrop", "Pin vdrop, V"),
        *[(f"err_{current}", f"Error against the transistors at {current} uA, %") for current in MODEL_CURRENTS_UA],
    ]
    rows = [[text, *[f"{fitted[corner][key]:.4g}" for corner in CORNERS]] for key, text in names]
    label = bench_label([os.path.join(model_run, corner) for corner in CORNERS])
    return label, list_table("Fitted parameters of the model", ["Parameter", *CORNERS], rows, [46, 18, 18, 18])


def write_results(path, run, model_run, pins_run, config):
    with open(os.path.join(run, "report.json")) as handle:
        report = json.load(handle)
    values = read_values(os.path.join(run, "spec", "values.csv"))
    core_label, model_lines = model_table(model_run)

    lines = [
        f".. Generated by {GENERATED_BY} from a sign-off run. Do not edit by hand.",
        "",
        f"The figures come from ``signoff run {CONFIG}`` (signoff {report.get('version', '?')}), "
        f"run folder {rst_folder(run)}, which ended ``SIGNOFF {report.get('verdict', '?')}``. "
        "A figure is the worst of the row's points at that corner, \"no figure\" marks a corner "
        "that the row needs but this run did not judge, and an empty cell a corner that the row does not use.",
        "",
        *results_tables(run, config, values),
        f"The pin table takes the ``pd`` figures from ``signoff sim {CONFIG} pins`` at each corner "
        f"(``make pins``, run folder {rst_folder(pins_run)}) and the rest from the sign-off run above.",
        "",
        *pin_table(run, pins_run),
        ".. pulse-sweep",
        "",
        *pulse_tables(run),
        ".. model-parameters",
        "",
        f"The model bench fitted these parameters at 2, 8 and 24 uA and compared the model with the "
        f"transistors at 4, 16 and 32 uA ({rst_folder(model_run)}, model against {core_label}).",
        "",
        *model_lines,
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines).rstrip() + "\n")


# Curves

def read_model_curve(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file, run python -m flocco.model_curve first")
    curves = {corner: ([], []) for corner in CORNERS}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        wanted = {"corner", "set_ua", "pin_ua", "f_mhz", "source"}
        if reader.fieldnames is None or not wanted <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: the header is not {','.join(sorted(wanted))}")
        for line, entry in enumerate(reader, start=2):
            if entry["source"] != "model":
                raise DatasheetError(f"{path}:{line}: source {entry['source']!r} is not model")
            if entry["corner"] in curves:
                curves[entry["corner"]][0].append(float(entry["set_ua"]))
                curves[entry["corner"]][1].append(float(entry["f_mhz"]))
    for corner, (currents, _) in curves.items():
        if len(currents) < 2:
            raise DatasheetError(f"{path}: no model curve at {corner}")
    return curves


def tune_points(run):
    points = {}
    for corner in CORNERS:
        folder = corner_folder(run, "tune", corner)
        figures = tune.measure(folder)
        points[corner] = ([float(current) for current in tune.CURRENTS_UA],
                          [printed(figures, f"f_{current}u_mhz", folder) for current in tune.CURRENTS_UA])
    return points


def caption(figure, text):
    lines = textwrap.wrap(text, 125)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, va="bottom")
    figure.tight_layout(rect=(0, 0.03 * len(lines) + 0.01, 1, 1))


def save(figure, path):
    figure.savefig(path, dpi=DPI, format="png")
    plt.close(figure)
    size = os.path.getsize(path)
    if size > 100_000:
        raise DatasheetError(f"{path}: {size} bytes, more than 100 kB")


def plot_tuning(run, model_run, curve_path, path):
    points = tune_points(run)
    curves = read_model_curve(curve_path)
    label = bench_label([corner_folder(run, "tune", corner) for corner in CORNERS])

    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for corner in CORNERS:
        axes.plot(*curves[corner], color=COLOURS[corner], linewidth=1.2, label=f"{corner}, model")
        axes.plot(*points[corner], "o", color=COLOURS[corner], markersize=4, label=f"{corner}, transistors")
    axes.set_xlabel("Control current set at the bench source (uA)")
    axes.set_ylabel("Frequency (MHz)")
    axes.set_xlim(0, 33)
    axes.set_ylim(bottom=0)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    axes.set_title("Tuning curve", fontsize=10)
    caption(figure, f"Markers: transistors, tune bench in {relative(run)}, {label}. "
            f"Lines: model, fitted in {relative(model_run)}.")
    save(figure, path)


def plot_wakeup(run, path):
    folder = corner_folder(run, "wake", "typical")
    record = os.path.join(folder, "wake.txt")
    signals = [("pd", "v(pd)"), ("ck", "v(xdut.ck)"), ("ready", "v(ready)"), ("clk", "v(clk)")]
    columns, vdd, release, tone = periods.ring_record(record, [name for _, name in signals[2:]])
    time = columns["time"]
    clk_edge = periods.first_crossing(time, columns["v(clk)"], vdd / 2, after=release, what="clk")
    start, stop = release - 20e-9, clk_edge + 2.5 * tone.period
    if stop > time[-1]:
        raise DatasheetError(f"{record}: the record ends before two periods of clk")
    inside = (time >= start) & (time <= stop)

    figure, axes = plt.subplots(len(signals), 1, sharex=True, figsize=SIZE_INCHES)
    for axis, (name, column) in zip(axes, signals):
        axis.plot(1e9 * (time[inside] - release), columns[column][inside], color="tab:blue", linewidth=0.9)
        axis.set_ylabel(name, rotation=0, ha="right", va="center", fontsize=8)
        axis.set_ylim(-0.2, vdd + 0.2)
        axis.set_yticks([0, vdd])
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.4)
    axes[-1].set_xlabel("Time from pd falling (ns)")
    axes[0].set_title("Wake-up at 16 uA, typical", fontsize=10)
    caption(figure, f"Wake bench in {relative(folder)}, {bench_label([folder])}. "
            "ck is the core's own output (v(xdut.ck)).")
    save(figure, path)


def supply_points(run):
    points = {}
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            folder = corner_folder(run, "supply", f"{corner}_temp_{temperature}")
            figures = supply.measure(folder)
            points[corner, temperature] = (
                [printed(figures, f"vdd_{name}_v", folder) for name in supply.RAILS],
                [printed(figures, f"f_{name}_mhz", folder) for name in supply.RAILS],
            )
    return points


def plot_supply(run, config, path):
    points = supply_points(run)
    processes = {corner["name"]: corner["process"] for corner in config["corner"]}
    label = bench_label(bench_folders(run, "supply"))
    styles = {-40: ("tab:blue", "o"), 27: ("tab:green", "s"), 125: ("tab:red", "^")}

    figure, axes = plt.subplots(1, len(CORNERS), figsize=SIZE_INCHES)
    for axis, corner in zip(axes, CORNERS):
        for temperature in TEMPERATURES:
            colour, marker = styles[temperature]
            axis.plot(*points[corner, temperature], marker=marker, color=colour, markersize=4,
                      linewidth=1.0, label=f"{temperature} C")
        axis.set_title(f"{corner} ({processes[corner]})", fontsize=9)
        axis.set_xticks([1.71, 1.8, 1.89])
        axis.set_xlabel("vdd (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.4)
    axes[0].set_ylabel("Frequency at 16 uA (MHz)", fontsize=8)
    axes[0].legend(fontsize=7)
    caption(figure, f"Supply bench in {relative(run)}, {label}.")
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/flocco", help="sign-off run folder")
    parser.add_argument("--model-run", help="model bench run folder, by default the sign-off run's")
    parser.add_argument("--pins-run", default="build/signoff/pins", help="run folder of make pins")
    parser.add_argument("--model-curve", required=True, help="CSV from python -m flocco.model_curve")
    parser.add_argument("--out", default="doc", help="folder for the plots and the results include")
    args = parser.parse_args()
    model_run = args.model_run or os.path.join(args.run, "spec", "model")

    outputs = [os.path.join(args.out, name) for name in ("tuning.png", "wakeup.png", "supply.png",
                                                           "datasheet_results.rst")]
    steps = [
        lambda path: plot_tuning(args.run, model_run, args.model_curve, path),
        lambda path: plot_wakeup(args.run, path),
        lambda path: plot_supply(args.run, config, path),
        lambda path: write_results(path, args.run, model_run, args.pins_run, config),
    ]

    # Every output is made beside its old copy first, so a failing run leaves the old set whole.
    try:
        if not os.path.isfile(os.path.join(args.run, "report.json")):
            raise DatasheetError(f"{args.run}: no report.json, so no sign-off run left this folder")
        config = load_config()
        for path, step in zip(outputs, steps):
            step(path + ".new")
        for path in outputs:
            os.replace(path + ".new", path)
            print(f"datasheet: wrote {path}")
    except (periods.MeasurementError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        for path in outputs:
            if os.path.exists(path + ".new"):
                os.remove(path + ".new")


if __name__ == "__main__":
    main()
