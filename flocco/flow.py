"""Figures of the flow bench: routing violations and worst slacks of the routed flocco_ready."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

SLACKS = ("setup_slack_ns", "hold_slack_ns")
BLOCK = "sky130hd/flocco_ready/base"


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def drc_markers(text):
    """Number of markers in the detailed router's DRC report, which is empty when it is clean.

    A marker is a 'violation type:' line, a 'srcs:' line, any 'comment:' lines and a 'bbox =' line.
    """
    markers = 0
    expected = ("violation type:",)
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        field = next((field for field in expected if line.startswith(field)), None)
        if field is None:
            raise ReportError(f"DRC report line {number}: expected '{expected[0]}', read '{line[:60]}'")
        if field == "violation type:":
            markers += 1
            expected = ("srcs:",)
        elif field == "srcs:" or field == "comment:":
            expected = ("bbox =", "comment:")
        else:
            expected = ("violation type:",)
    if expected != ("violation type:",):
        raise ReportError(f"DRC report ends inside marker {markers}")
    return markers


def route_metrics(text):
    """DRC markers and antenna violations after detailed routing, from the stage's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    found = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"route metrics have no count {key}")
        found[key] = value
    return found["detailedroute__route__drc_errors"], found["detailedroute__antenna__violating__nets"]


def violations(drc_text, metrics_text):
    markers = drc_markers(drc_text)
    errors, antennas = route_metrics(metrics_text)
    if markers != errors:
        raise ReportError(f"the DRC report holds {markers} markers and the metrics count {errors}")
    return markers + antennas


def section(text, title):
    """Lines between '== title' and the next '== ' heading, or None when the heading is missing."""
    lines = text.splitlines()
    heading = f"== {title}"
    if heading not in lines:
        return None
    start = lines.index(heading) + 1
    stop = next((index for index in range(start, len(lines)) if lines[index].startswith("== ")), len(lines))
    return lines[start:stop]


def slacks(text):
    """Worst setup and hold slack of one corner's timing report, in ns."""
    setup_check = section(text, "check_setup")
    if setup_check is None:
        raise ReportError("timing report has no check_setup section")
    complaints = [line for line in setup_check if line.strip()]
    if complaints:
        raise ReportError(f"check_setup is not clean: {complaints[0].strip()}")

    worst = section(text, "worst slack")
    if worst is None:
        raise ReportError("timing report has no worst slack section")
    found = {}
    for line in worst:
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match or match.group(1) not in SLACKS:
            raise ReportError(f"unexpected line in the worst slack section: '{line.strip()[:60]}'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ReportError(f"{match.group(1)} is not a number: '{match.group(2)}'") from None
        # An infinite slack means that no path was timed.
        if not math.isfinite(value):
            raise ReportError(f"{match.group(1)} is {match.group(2)}, so no path was timed")
        found[match.group(1)] = value
    missing = [name for name in SLACKS if name not in found]
    if missing:
        raise ReportError(f"timing report has no {', '.join(missing)}")
    return found


def figures(drc_path, metrics_path, timing_paths):
    if not timing_paths:
        raise ReportError("no timing report given")
    result = {"violations": violations(read(drc_path), read(metrics_path))}
    corners = []
    for path in timing_paths:
        try:
            corners.append(slacks(read(path)))
        except ReportError as error:
            raise ReportError(f"{path}: {error}") from None
    for name in SLACKS:
        result[name] = min(corner[name] for corner in corners)
    return result


def run_reports(folder):
    """Reports of one run of flow/run.sh: DRC report, route metrics and both corners' timing."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ReportError(f"no flow run in {folder}")
    return (folder / "reports" / BLOCK / "5_route_drc.rpt", folder / "logs" / BLOCK / "5_2_route.json",
            [folder / "sta_slow.txt", folder / "sta_fast.txt"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", help="work folder of flow/run.sh, instead of the three report options")
    parser.add_argument("--drc", help="detailed router's DRC report")
    parser.add_argument("--metrics", help="metrics of the detailed route stage")
    parser.add_argument("timing", nargs="*", help="timing report of each corner")
    arguments = parser.parse_args(argv)
    if arguments.run and (arguments.drc or arguments.metrics or arguments.timing):
        parser.error("--run takes no other reports")
    if not arguments.run and not (arguments.drc and arguments.metrics):
        parser.error("give --run, or --drc and --metrics with the timing reports")
    try:
        if arguments.run:
            drc, metrics, timing = run_reports(arguments.run)
        else:
            drc, metrics, timing = arguments.drc, arguments.metrics, arguments.timing
        result = figures(drc, metrics, timing)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {result['violations']}")
    for name in SLACKS:
        print(f"{name} = {result[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
