import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import flow_figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def run(capsys, route_drc="route_drc.rpt", metrics="route_metrics.json", layout="drc_count.rpt",
        timing=("slow=timing_slow.txt", "fast=timing_fast.txt")):
    corners = []
    for item in timing:
        corner, path = item.split("=")
        corners.append(f"{corner}={CASES / path}")
    status = flow_figures.main(["flow_figures", "--route-drc", str(CASES / route_drc),
                                "--route-metrics", str(CASES / metrics),
                                "--layout-drc", str(CASES / layout), "--timing", *corners])
    output = capsys.readouterr().out
    figures = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures


def test_figures_of_a_known_run(capsys):
    status, figures = run(capsys)
    assert status == 0
    # Two router entries, one antenna net and four KLayout markers
    assert figures == {"violations": 7, "setup_slack_ns": 9.182, "hold_slack_ns": 0.968}


@pytest.mark.parametrize("timing", [("slow=timing_slow.txt", "fast=timing_fast.txt"),
                                    ("fast=timing_fast.txt", "slow=timing_slow.txt")])
def test_worst_corner_is_picked_in_either_order(capsys, timing):
    # Setup is worst at the slow corner and hold at the fast one
    status, figures = run(capsys, timing=timing)
    assert status == 0
    assert figures["setup_slack_ns"] == 9.182
    assert figures["hold_slack_ns"] == 0.968


@pytest.mark.parametrize("timing", [("slow=timing_slow.txt", "fast=timing_fast_failing.txt"),
                                    ("fast=timing_fast_failing.txt", "slow=timing_slow.txt")])
def test_negative_slack_keeps_its_sign(capsys, timing):
    status, figures = run(capsys, timing=timing)
    assert status == 0
    assert figures["hold_slack_ns"] == -0.215
    assert figures["setup_slack_ns"] == 9.182


def test_clean_run_has_no_violations(capsys):
    status, figures = run(capsys, route_drc="route_drc_clean.rpt", metrics="route_metrics_clean.json",
                          layout="drc_count_clean.rpt")
    assert status == 0
    assert figures["violations"] == 0


@pytest.mark.parametrize("changes", [
    {"route_drc": "missing.rpt"},
    {"metrics": "missing.json"},
    {"layout": "missing.rpt"},
    {"timing": ("slow=timing_slow.txt", "fast=missing.txt")},
    {"route_drc": "route_drc_garbled.rpt"},
    {"layout": "drc_count_garbled.rpt"},
    {"metrics": "route_metrics_no_antenna.json"},
    {"timing": ("slow=timing_slow.txt", "fast=timing_garbled.txt")},
    {"timing": ("slow=timing_slow.txt", "fast=timing_no_hold.txt")},
    {"timing": ("slow=timing_slow.txt", "fast=timing_unconstrained.txt")},
    {"timing": ("slow=timing_slow.txt", "slow=timing_fast.txt")},
    # The report and the metrics disagree, as after an interrupted route
    {"route_drc": "route_drc_clean.rpt"},
    # A count, not a JSON file
    {"metrics": "drc_count.rpt"},
])
def test_missing_or_garbled_input_fails(capsys, changes):
    status, figures = run(capsys, **changes)
    assert status == 1
    assert figures == {}
