import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
CASE = ROOT / "tests" / "cases" / "flow"
LOGS = Path("logs/ihp-sg13g2/sequencer/base")


def figures(work):
    return subprocess.run(["bash", str(SCRIPT), "--figures", str(work)], capture_output=True, text=True)


def edited(tmp_path, stage, change):
    work = tmp_path / "work"
    shutil.copytree(CASE, work)
    path = work / LOGS / f"{stage}.json"
    metrics = json.loads(path.read_text())
    change(metrics)
    path.write_text(json.dumps(metrics))
    return work


def test_figures_are_read():
    result = figures(CASE)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "setup_slack_ns = 12.500" in lines
    assert "hold_slack_ns = -0.250" in lines
    assert "route_violations = 3" in lines
    assert "standard cells: 111 of 1603.9 um2, fill excluded" in lines


@pytest.mark.parametrize("stage, key", [("6_report", "finish__timing__setup__ws"),
                                        ("6_report", "finish__timing__hold__ws"),
                                        ("5_2_route", "detailedroute__route__drc_errors")])
def test_missing_metric_fails(tmp_path, stage, key):
    result = figures(edited(tmp_path, stage, lambda metrics: metrics.pop(key)))
    assert result.returncode != 0
    assert key in result.stderr
    assert "route_violations =" not in result.stdout


@pytest.mark.parametrize("value", ["N/A", None, True, float("inf")])
def test_garbled_metric_fails(tmp_path, value):
    result = figures(edited(tmp_path, "6_report", lambda metrics: metrics.update(finish__timing__hold__ws=value)))
    assert result.returncode != 0
    assert "hold_slack_ns =" not in result.stdout


def test_missing_report_fails(tmp_path):
    work = tmp_path / "work"
    shutil.copytree(CASE, work)
    (work / LOGS / "5_2_route.json").unlink()
    assert figures(work).returncode != 0


def test_truncated_report_fails(tmp_path):
    work = tmp_path / "work"
    shutil.copytree(CASE, work)
    path = work / LOGS / "6_report.json"
    path.write_text(path.read_text()[:60])
    assert figures(work).returncode != 0


def test_flow_without_flow_home_fails():
    environment = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    result = subprocess.run(["bash", str(SCRIPT)], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
