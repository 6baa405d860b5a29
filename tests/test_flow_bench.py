"""Parsers of the controller's flow bench on written reports"""

import json
from pathlib import Path

import pytest

import flow_bench

CASES = Path(__file__).resolve().parent / "cases"
REPORT = (CASES / "flow_corner_slack.rpt").read_text()


def corner_report(slow, fast, slow_first=True):
    """A corner report with (setup, hold) at each corner, in either order."""
    blocks = {
        "slow": f"Corner: slow\nworst setup slack {slow[0]}\nworst hold slack {slow[1]}\n",
        "fast": f"Corner: fast\nworst setup slack {fast[0]}\nworst hold slack {fast[1]}\n",
    }
    order = ("slow", "fast") if slow_first else ("fast", "slow")
    return "".join(blocks[corner] for corner in order)


def test_corner_slack_known_answer():
    slack = flow_bench.parse_corner_slack(REPORT)
    print(slack)
    assert slack == {"slow": {"setup": 257.4183, "hold": 0.3127},
                     "fast": {"setup": 265.0912, "hold": 0.1046}}
    assert flow_bench.worst(slack, "setup") == 257.4183
    assert flow_bench.worst(slack, "hold") == 0.1046


@pytest.mark.parametrize("slow_first", [True, False])
def test_worst_takes_either_corner(slow_first):
    slack = flow_bench.parse_corner_slack(corner_report((1.5, 0.2), (2.5, 0.1), slow_first))
    assert flow_bench.worst(slack, "setup") == 1.5
    assert flow_bench.worst(slack, "hold") == 0.1
    slack = flow_bench.parse_corner_slack(corner_report((2.5, 0.1), (1.5, 0.2), slow_first))
    assert flow_bench.worst(slack, "setup") == 1.5
    assert flow_bench.worst(slack, "hold") == 0.1


def test_negative_slack_is_kept():
    slack = flow_bench.parse_corner_slack(corner_report((3.0, -0.05), (-0.4, 0.2)))
    assert flow_bench.worst(slack, "setup") == -0.4
    assert flow_bench.worst(slack, "hold") == -0.05


@pytest.mark.parametrize("text", [
    "",
    "Corner: slow\nworst setup slack 1.0\nworst hold slack 0.1\n",
    REPORT.replace("worst hold slack 0.1046\n", ""),
    REPORT.replace("0.3127", "nan"),
    REPORT.replace("0.3127", "abc"),
    REPORT.replace("257.4183", "1e+30"),
    REPORT.replace("Corner: fast", "Corner: slow"),
    REPORT + "worst hold slack 0.2\n",
    "worst setup slack 1.0\n" + REPORT,
    REPORT.replace("worst setup slack 265.0912", "worst setup slack: 265.0912"),
])
def test_corner_slack_rejects_garbled_report(text):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.parse_corner_slack(text)


def test_route_violations_known_answer():
    assert flow_bench.parse_route_violations((CASES / "flow_route.json").read_text()) == 3


@pytest.mark.parametrize("metrics", [
    "",
    "{",
    "[]",
    json.dumps({"detailedroute__route__wirelength": 5812}),
    json.dumps({"detailedroute__route__drc_errors": "ERR"}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps({"detailedroute__route__drc_errors": True}),
    json.dumps({"detailedroute__route__drc_errors": 1.5}),
])
def test_route_violations_reject_garbled_metrics(metrics):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.parse_route_violations(metrics)


def test_design_known_answer():
    design = flow_bench.parse_design((CASES / "flow_final.json").read_text())
    assert design == {"cells": 702, "area_um2": 11042.25}


@pytest.mark.parametrize("metrics", ["", "{}", json.dumps({"finish__design__instance__count__stdcell": 702})])
def test_design_rejects_garbled_metrics(metrics):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.parse_design(metrics)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.read(tmp_path / "6_corner_slack.rpt")


def test_missing_flow_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    with pytest.raises(flow_bench.FlowError):
        flow_bench.run_flow(tmp_path / "work")
