# ------------------------------------------------------------------
# test_flow_report.py: report parsing of the sequencer's flow
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import run as flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / f"flow_{name}.txt").read_text()


def timing(name):
    return flow.parse_timing(case(f"timing_{name}"))


# ------------------------------------------------------------------
# Worst slack over the corners
# ------------------------------------------------------------------

def test_slow_corner_worse():
    slow, fast = timing("slow_worse_slow"), timing("slow_worse_fast")
    assert flow.worst_slacks([slow, fast]) == (12.5, 0.31)
    assert flow.worst_slacks([fast, slow]) == (12.5, 0.31)


def test_fast_corner_worse():
    slow, fast = timing("fast_worse_slow"), timing("fast_worse_fast")
    assert flow.worst_slacks([slow, fast]) == (18.1, -0.042)
    assert flow.worst_slacks([fast, slow]) == (18.1, -0.042)


def test_negative_slack_stays_negative():
    report = timing("fast_worse_fast")
    assert report["corner"] == "fast"
    assert report["hold_slack_ns"] == -0.042


def test_corner_missing_or_repeated():
    slow = timing("slow_worse_slow")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks([slow])
    with pytest.raises(flow.FlowError):
        flow.worst_slacks([slow, slow])


@pytest.mark.parametrize("name", ["garbled", "truncated", "untimed"])
def test_bad_timing_report(name):
    with pytest.raises(flow.FlowError):
        timing(name)


# ------------------------------------------------------------------
# Routing and antenna violations
# ------------------------------------------------------------------

def test_drc_count():
    assert flow.count_drc(case("drc_three")) == 3
    assert flow.count_drc("") == 0


@pytest.mark.parametrize("name", ["drc_truncated", "drc_garbled"])
def test_bad_drc_report(name):
    with pytest.raises(flow.FlowError):
        flow.count_drc(case(name))


def test_route_log():
    assert flow.route_violations(case("route_three")) == 3
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("route_unfinished"))


def test_antenna_log():
    assert flow.antenna_violations(case("antenna_two")) == 2
    with pytest.raises(flow.FlowError):
        flow.antenna_violations("OpenROAD 26Q2\n")


# ------------------------------------------------------------------
# Figures from report files
# ------------------------------------------------------------------

def write_reports(folder, drc="drc_three", route="route_three"):
    names = {
        "slow":    "timing_fast_worse_slow",
        "fast":    "timing_fast_worse_fast",
        "drc":     drc,
        "route":   route,
        "antenna": "antenna_two",
    }
    paths = {}
    for key, name in names.items():
        paths[key] = folder / f"{key}.txt"
        paths[key].write_text(case(name))
    return [paths["slow"], paths["fast"]], paths["drc"], paths["route"], paths["antenna"]


def test_figures(tmp_path):
    values = flow.figures(*write_reports(tmp_path))
    assert values["setup_slack_ns"] == 18.1
    assert values["hold_slack_ns"] == -0.042
    assert values["drc_violations"] == 3
    assert values["antenna_violations"] == 2
    assert values["violations"] == 5


def test_missing_report(tmp_path):
    timing_paths, drc, route, antenna = write_reports(tmp_path)
    drc.unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(timing_paths, drc, route, antenna)


def test_drc_report_disagrees_with_router(tmp_path):
    timing_paths, drc, route, antenna = write_reports(tmp_path)
    drc.write_text("")
    with pytest.raises(flow.FlowError):
        flow.figures(timing_paths, drc, route, antenna)


# ------------------------------------------------------------------
# Output folder
# ------------------------------------------------------------------

def test_output_folder_refused(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main([]) != 0
    assert flow.main([str(flow.ROOT / "flow" / "out")]) != 0
    assert flow.main([str(flow.FLOW_HOME / "out")]) != 0
