from pathlib import Path

import pytest

from flocco import flow

CASES = Path(__file__).resolve().parent / "cases"
CLEAN_METRICS = '{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}'


def run(capsys, drc, metrics, *timing):
    return figures_of(capsys, ["--drc", str(drc), "--metrics", str(metrics), *map(str, timing)])


def figures_of(capsys, arguments):
    code = flow.main(arguments)
    output = capsys.readouterr()
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, output.err


@pytest.fixture
def clean_route(tmp_path):
    drc = tmp_path / "5_route_drc.rpt"
    drc.write_text("")
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(CLEAN_METRICS)
    return drc, metrics


# Known answers

def test_clean_route_and_worst_slacks_over_both_corners(capsys, clean_route):
    code, figures, error = run(capsys, *clean_route, CASES / "flow_sta_slow.txt", CASES / "flow_sta_fast.txt")
    assert code == 0, error
    assert figures == {"violations": 0, "setup_slack_ns": -0.125, "hold_slack_ns": 0.2516}


def test_worst_slacks_in_either_order(capsys, clean_route):
    code, figures, error = run(capsys, *clean_route, CASES / "flow_sta_fast.txt", CASES / "flow_sta_slow.txt")
    assert code == 0, error
    assert figures == {"violations": 0, "setup_slack_ns": -0.125, "hold_slack_ns": 0.2516}


def test_violations_count_drc_markers_and_antenna_nets(capsys):
    code, figures, error = run(capsys, CASES / "flow_drc_two.rpt", CASES / "flow_route.json",
                               CASES / "flow_sta_fast.txt")
    assert code == 0, error
    assert figures["violations"] == 3


def test_negative_slack_stays_negative(capsys, clean_route):
    code, figures, _ = run(capsys, *clean_route, CASES / "flow_sta_slow.txt")
    assert code == 0
    assert figures["setup_slack_ns"] == -0.125


# Reports that cannot be read

def test_missing_timing_report_fails(capsys, clean_route, tmp_path):
    code, figures, error = run(capsys, *clean_route, CASES / "flow_sta_fast.txt", tmp_path / "sta_slow.txt")
    assert code != 0
    assert figures == {}
    assert "sta_slow.txt" in error


def test_missing_drc_report_fails(capsys, clean_route, tmp_path):
    code, figures, _ = run(capsys, tmp_path / "none.rpt", clean_route[1], CASES / "flow_sta_fast.txt")
    assert code != 0
    assert figures == {}


def test_garbled_drc_report_fails(capsys, clean_route):
    clean_route[0].write_text("violation type: Short\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n")
    code, figures, _ = run(capsys, *clean_route, CASES / "flow_sta_fast.txt")
    assert code != 0
    assert figures == {}


def test_drc_report_that_disagrees_with_the_metrics_fails(capsys, clean_route):
    code, _, error = run(capsys, CASES / "flow_drc_two.rpt", clean_route[1], CASES / "flow_sta_fast.txt")
    assert code != 0
    assert "metrics" in error


def test_metrics_without_the_drc_count_fail(capsys, clean_route):
    clean_route[1].write_text('{"detailedroute__antenna__violating__nets": 0}')
    code, figures, _ = run(capsys, *clean_route, CASES / "flow_sta_fast.txt")
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("damage", [
    ("== worst slack\n", ""),
    ("hold_slack_ns = 0.2516\n", ""),
    ("setup_slack_ns = 5.0490", "setup_slack_ns = 5.0#90"),
    ("setup_slack_ns = 5.0490", "setup_slack_ns = INF"),
    ("== check_setup\n", "== check_setup\nWarning: There are 2 unconstrained endpoints.\n"),
    ("== check_setup\n", ""),
])
def test_damaged_timing_report_fails(capsys, clean_route, tmp_path, damage):
    report = tmp_path / "sta_fast.txt"
    report.write_text((CASES / "flow_sta_fast.txt").read_text().replace(*damage))
    code, figures, _ = run(capsys, *clean_route, report)
    assert code != 0
    assert figures == {}


# Work folder of flow/run.sh

@pytest.fixture
def flow_run(tmp_path):
    reports = tmp_path / "reports" / flow.BLOCK
    logs = tmp_path / "logs" / flow.BLOCK
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text((CASES / "flow_drc_two.rpt").read_text())
    (logs / "5_2_route.json").write_text((CASES / "flow_route.json").read_text())
    (tmp_path / "sta_slow.txt").write_text((CASES / "flow_sta_slow.txt").read_text())
    (tmp_path / "sta_fast.txt").write_text((CASES / "flow_sta_fast.txt").read_text())
    return tmp_path


def test_run_folder_reads_both_corners(capsys, flow_run):
    code, figures, error = figures_of(capsys, ["--run", str(flow_run)])
    assert code == 0, error
    assert figures == {"violations": 3, "setup_slack_ns": -0.125, "hold_slack_ns": 0.2516}


@pytest.mark.parametrize("report", ["sta_fast.txt", "sta_slow.txt", f"logs/{flow.BLOCK}/5_2_route.json",
                                    f"reports/{flow.BLOCK}/5_route_drc.rpt"])
def test_run_folder_without_a_report_fails(capsys, flow_run, report):
    (flow_run / report).unlink()
    code, figures, error = figures_of(capsys, ["--run", str(flow_run)])
    assert code != 0
    assert figures == {}
    assert report.split("/")[-1] in error


def test_missing_run_folder_fails(capsys, tmp_path):
    code, figures, error = figures_of(capsys, ["--run", str(tmp_path / "flow")])
    assert code != 0
    assert figures == {}
