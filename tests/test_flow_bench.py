"""Tests of the sequencer flow bench."""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

import flow_bench as bench

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/flow"


def case(name):
    return (CASES / name).read_text()


# Worst slack reports
def test_slow_report_gives_its_slacks():
    assert bench.parse_worst_slacks(case("sta_slow.rpt"), "slow") == (1.0560, 0.2994)


def test_fast_report_gives_its_slacks():
    assert bench.parse_worst_slacks(case("sta_fast.rpt"), "fast") == (1.9001, 0.1261)


def test_negative_slack_stays_negative():
    text = "worst slack max -0.2500\nworst slack min -0.0125\n"
    assert bench.parse_worst_slacks(text, "case") == (-0.25, -0.0125)


def test_slack_lines_in_either_order():
    text = "worst slack min 0.3000\nworst slack max 1.2000\n"
    assert bench.parse_worst_slacks(text, "case") == (1.2, 0.3)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 1.0560\n",
    "worst slack min 0.2994\n",
    "worst slack max abc\nworst slack min 0.2994\n",
    "worst slack max INF\nworst slack min 0.2994\n",
    "worst slack max nan\nworst slack min 0.2994\n",
    "worst slack max 1.0\nworst slack max 0.9\nworst slack min 0.2\n",
    "worst slack max 1.0 ns\nworst slack min 0.2\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(bench.FlowError):
        bench.parse_worst_slacks(text, "case")


# Worst over the corners
def test_worst_picked_in_one_order():
    (setup, setup_corner), (hold, hold_corner) = bench.worst_over_corners(
        {"slow": (1.0, 0.3), "fast": (1.9, 0.1)})
    assert (setup, setup_corner, hold, hold_corner) == (1.0, "slow", 0.1, "fast")


def test_worst_picked_in_the_other_order():
    (setup, setup_corner), (hold, hold_corner) = bench.worst_over_corners(
        {"slow": (1.9, 0.1), "fast": (1.0, 0.3)})
    assert (setup, setup_corner, hold, hold_corner) == (1.0, "fast", 0.1, "slow")


def test_worst_of_negative_slacks_is_the_most_negative():
    (setup, _), (hold, _) = bench.worst_over_corners({"slow": (-0.4, 0.2), "fast": (-0.1, -0.05)})
    assert (setup, hold) == (-0.4, -0.05)


def test_missing_corner_fails():
    with pytest.raises(bench.FlowError):
        bench.worst_over_corners({"slow": (1.0, 0.3)})


# Detailed-route violations
def test_clean_route_has_no_violations():
    assert bench.parse_route_violations(case("route_clean.json"), "", "case") == 0


def test_stopped_route_has_four_violations():
    assert bench.parse_route_violations(case("route_four.json"), case("route_four_drc.rpt"), "case") == 4


def test_metric_and_report_disagreeing_fails():
    with pytest.raises(bench.FlowError):
        bench.parse_route_violations(case("route_four.json"), "", "case")
    with pytest.raises(bench.FlowError):
        bench.parse_route_violations(case("route_clean.json"), case("route_four_drc.rpt"), "case")


@pytest.mark.parametrize("metrics", [
    "",
    "{not json",
    "[4]",
    json.dumps({"detailedroute__route__drc_errors__iter:1": 4}),
    json.dumps({"detailedroute__route__drc_errors": "0"}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps({"detailedroute__route__drc_errors": 0.0}),
    json.dumps({"detailedroute__route__drc_errors": None}),
])
def test_missing_or_garbled_metric_fails(metrics):
    with pytest.raises(bench.FlowError):
        bench.parse_route_violations(metrics, "", "case")


def test_garbled_drc_report_fails():
    with pytest.raises(bench.FlowError):
        bench.parse_route_violations(case("route_clean.json"), "Metal Spacing on Metal2\n", "case")


def test_missing_report_fails(tmp_path):
    with pytest.raises(bench.FlowError):
        bench.read_text(tmp_path / "5_2_route.json")


# Running the flow
def fake_flow_home(folder, recipe):
    folder.mkdir()
    (folder / "Makefile").write_text("finish:\n\t%s\n" % recipe)
    return folder


def test_failing_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(fake_flow_home(tmp_path / "flow", "@echo broken; exit 3")))
    work = tmp_path / "work"
    work.mkdir()
    with pytest.raises(bench.FlowError, match="exit 2"):
        bench.run_flow(ROOT, work, ROOT / "build/sequencer/mmdac6_sequencer.v")
    assert "broken" in (work / "flow.log").read_text()


def test_passing_flow_reports_its_stages(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(fake_flow_home(tmp_path / "flow", "@echo Running floorplan.tcl, stage 2_1_floorplan")))
    work = tmp_path / "work"
    work.mkdir()
    bench.run_flow(ROOT, work, ROOT / "build/sequencer/mmdac6_sequencer.v")
    assert "stage 2_1_floorplan" in capsys.readouterr().out


def test_failing_timing_session_fails(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    openroad = tools / "openroad"
    openroad.write_text("#!/bin/sh\necho crashed\nexit 1\n")
    openroad.chmod(0o755)
    monkeypatch.setenv("PATH", "%s%s%s" % (tools, os.pathsep, os.environ["PATH"]))
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    with pytest.raises(bench.FlowError):
        bench.run_sta(ROOT, tmp_path, "slow", tmp_path / "sta_slow.rpt")


def test_script_without_flow_home_exits_non_zero():
    environment = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    result = subprocess.run([sys.executable, str(ROOT / "scripts/flow_bench.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
    assert "setup_slack_ns" not in result.stdout
