import os
import subprocess
import sys
from pathlib import Path

import pytest

from flocco import logic

ROOT = Path(__file__).resolve().parent.parent
NAMES = ("dck", "dpd", "gck", "rdy", "dfinish")
PERIOD = 40.0
DELAY = 0.1
FIRST = 20.0


def wake(start, edges, entry):
    """Events of a correct wake, in ns: pd falls at start and rises after the given ck edge."""
    rises = [start + FIRST + number * PERIOD for number in range(edges + 1)]
    events = [(start, "dpd", "0")]
    if entry == "high":
        stop = rises[edges - 1] + PERIOD / 4
    else:
        stop = rises[edges - 1] + 3 * PERIOD / 4
    for number, rise in enumerate(rises, start=1):
        if rise >= stop:
            break
        fall = min(rise + PERIOD / 2, stop)
        events += [(rise, "dck", "1"), (fall, "dck", "0")]
        if number >= 9:
            events += [(rise + DELAY, "gck", "1"), (min(fall + DELAY, stop + DELAY), "gck", "0")]
    events += [(rises[7] + DELAY, "rdy", "1"), (stop, "dpd", "1"), (stop + 2 * DELAY, "rdy", "0")]
    return events, stop


def record(entries=(("high", 12), ("low", 11), ("high", 13))):
    events = [(0.0, name, "1" if name == "dpd" else "0") for name in NAMES]
    start = 100.0
    for entry, edges in entries:
        part, stop = wake(start, edges, entry)
        events += part
        start = stop + 50.0
    events.append((start, "dfinish", "1"))
    return events, start + 20.0


def write_vcd(path, events):
    codes = {name: chr(ord("!") + index) for index, name in enumerate(NAMES)}
    lines = ["$timescale 1 fs $end"]
    lines += [f"$var wire 1 {codes[name]} {name} $end" for name in NAMES]
    lines.append("$enddefinitions $end")
    for time in sorted({time for time, _, _ in events}):
        lines.append(f"#{round(time * 1e6)}")
        lines += [value + codes[name] for moment, name, value in events if moment == time]
    path.write_text("\n".join(lines) + "\n")


def counts(path, events, end):
    write_vcd(path, events)
    traces, _ = logic.read_vcd(path, list(NAMES))
    named = {"ck": traces["dck"], "pd": traces["dpd"], "gck": traces["gck"], "rdy": traces["rdy"]}
    found, wakes = logic.check(named, end * 1e-9)
    return found, wakes


def replace(events, old, new):
    assert old in events
    return [new if event == old else event for event in events]


def pd_rises(events):
    return sorted(time for time, name, value in events if name == "dpd" and value == "1" and time > 0)


def ck_rises(events):
    return sorted(time for time, name, value in events if name == "dck" and value == "1")


def test_clean_record_gives_no_failure(tmp_path):
    events, end = record()
    found, wakes = counts(tmp_path / "logic.vcd", events, end)
    assert found == {"rdy": 0, "gck": 0, "runt": 0, "unknown": 0}
    assert len(wakes) == 3
    assert [wake["edges"] for wake in wakes] == [12, 11, 13]


def test_gck_cut_by_the_reset_is_not_a_runt(tmp_path):
    # The cut ck pulse outlasts the pd rise here, as the ring takes a while to stop.
    events, end = record((("high", 12),))
    stop = pd_rises(events)[0]
    events = replace(events, (stop, "dck", "0"), (stop + 0.4, "dck", "0"))
    found, _ = counts(tmp_path / "logic.vcd", events, end)
    assert found == {"rdy": 0, "gck": 0, "runt": 0, "unknown": 0}


def test_rdy_on_the_seventh_edge_counts_once(tmp_path):
    events, end = record()
    seventh, eighth = ck_rises(events)[6:8]
    events = replace(events, (eighth + DELAY, "rdy", "1"), (seventh + DELAY, "rdy", "1"))
    found, wakes = counts(tmp_path / "logic.vcd", events, end)
    assert found == {"rdy": 1, "gck": 0, "runt": 0, "unknown": 0}
    assert wakes[0]["rdy"] == 1


def test_rdy_high_at_the_wake_counts_once(tmp_path):
    events, end = record()
    stop = pd_rises(events)[0]
    events = [event for event in events if event != (stop + 2 * DELAY, "rdy", "0")]
    found, wakes = counts(tmp_path / "logic.vcd", events, end)
    assert found["rdy"] == 1
    assert wakes[1]["rdy"] == 1


def test_gck_runt_counts_once(tmp_path):
    events, end = record()
    tenth = ck_rises(events)[9]
    fall = tenth + PERIOD / 2 + DELAY
    events = replace(events, (fall, "gck", "0"), (fall - 5.0, "gck", "0"))
    found, wakes = counts(tmp_path / "logic.vcd", events, end)
    assert found == {"rdy": 0, "gck": 0, "runt": 1, "unknown": 0}
    assert wakes[0]["runt"] == 1


def test_runt_in_the_cut_pulse_counts_once(tmp_path):
    events, end = record((("high", 12),))
    stop = pd_rises(events)[0]
    events = replace(events, (stop + DELAY, "gck", "0"), (stop - 3.0, "gck", "0"))
    found, _ = counts(tmp_path / "logic.vcd", events, end)
    assert found == {"rdy": 0, "gck": 0, "runt": 1, "unknown": 0}


def test_missing_gck_pulse_counts_once(tmp_path):
    events, end = record()
    eleventh = ck_rises(events)[10]
    events = [event for event in events
              if event not in ((eleventh + DELAY, "gck", "1"), (eleventh + PERIOD / 2 + DELAY, "gck", "0"))]
    found, wakes = counts(tmp_path / "logic.vcd", events, end)
    assert found == {"rdy": 0, "gck": 1, "runt": 0, "unknown": 0}
    assert wakes[0]["gck"] == 1


def test_gck_on_the_eighth_edge_counts_once_in_each_wake(tmp_path):
    events, end = record()
    rises = ck_rises(events)
    starts = [time for time, name, value in events if name == "dpd" and value == "0" and time > 0]
    for start in starts:
        eighth = [rise for rise in rises if rise > start][7]
        events += [(eighth + DELAY, "gck", "1"), (eighth + PERIOD / 2 + DELAY, "gck", "0")]
    found, wakes = counts(tmp_path / "logic.vcd", events, end)
    assert found == {"rdy": 0, "gck": 3, "runt": 0, "unknown": 0}
    assert [wake["gck"] for wake in wakes] == [1, 1, 1]


def test_gck_in_a_sleep_counts_once(tmp_path):
    events, end = record()
    stop = pd_rises(events)[0]
    events += [(stop + 20.0, "gck", "1"), (stop + 25.0, "gck", "0")]
    found, _ = counts(tmp_path / "logic.vcd", events, end)
    assert found == {"rdy": 0, "gck": 1, "runt": 0, "unknown": 0}


def test_unknown_gck_counts_once(tmp_path):
    events, end = record()
    tenth = ck_rises(events)[9]
    events = replace(events, (tenth + DELAY, "gck", "1"), (tenth + DELAY, "gck", "x"))
    found, _ = counts(tmp_path / "logic.vcd", events, end)
    assert found["unknown"] == 1


def test_missing_record_fails(tmp_path):
    with pytest.raises(logic.RecordError, match="no such file"):
        logic.read_vcd(tmp_path / "logic.vcd", list(NAMES))


@pytest.mark.parametrize("spoil, message", [
    (lambda text: text.replace("#120", "#1#20", 1), "bad time"),
    (lambda text: text.replace("\n1!\n", "\n2!\n", 1), "not understood"),
    (lambda text: text[:text.index("$enddefinitions")], "enddefinitions"),
], ids=["garbled", "stray_value", "cut_in_header"])
def test_spoilt_record_fails(tmp_path, spoil, message):
    events, _ = record()
    write_vcd(tmp_path / "logic.vcd", events)
    text = (tmp_path / "logic.vcd").read_text()
    (tmp_path / "logic.vcd").write_text(spoil(text))
    with pytest.raises(logic.RecordError, match=message):
        logic.read_vcd(tmp_path / "logic.vcd", list(NAMES))


def test_record_without_a_signal_fails(tmp_path):
    events, _ = record()
    write_vcd(tmp_path / "logic.vcd", events)
    with pytest.raises(logic.RecordError, match="no signal rst_n"):
        logic.read_vcd(tmp_path / "logic.vcd", ["dck", "rst_n"])


def test_wake_too_short_to_judge_fails(tmp_path):
    events, end = record((("low", 7),))
    with pytest.raises(logic.RecordError, match="fewer than 9"):
        counts(tmp_path / "logic.vcd", events, end)


def test_schedule_covers_every_kind_of_sleep():
    wakes = logic.schedule({1e-6: 1.2e-6, 32e-6: 38e-9})
    assert len(wakes) >= 12
    kinds = {(current, entry) for current, _, entry, _, _ in wakes}
    assert kinds == {(current, entry) for current in logic.CURRENTS for entry in ("high", "low")}
    assert any(sleep < 38e-9 for current, _, _, _, sleep in wakes if current == 32e-6)
    assert any(sleep < 1.2e-6 for current, _, _, _, sleep in wakes if current == 1e-6)
    assert any(sleep > 5e-6 for *_, sleep in wakes)
    assert all(edges >= 11 for _, edges, _, _, _ in wakes)
    assert wakes == logic.schedule({1e-6: 1.2e-6, 32e-6: 38e-9})


def test_bench_without_its_tools_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PATH=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "flocco.logic"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not installed" in result.stderr
