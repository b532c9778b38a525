import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402


# SLACK
def test_met_slack_is_the_least_over_groups():
    assert run_flow.worst_slack(CASES / "setup_met.rpt") == pytest.approx(0.31)


def test_violated_slack_keeps_its_sign():
    assert run_flow.worst_slack(CASES / "hold_violated.rpt") == pytest.approx(-0.74)


@pytest.mark.parametrize("name", ["garbled.rpt", "no_paths.rpt", "absent.rpt"])
def test_unread_slack_fails(name):
    with pytest.raises(run_flow.ReportError):
        run_flow.worst_slack(CASES / name)


# ROUTE
def test_route_count_is_the_final_one():
    assert run_flow.route_violations(CASES / "route_clean.json") == 0
    assert run_flow.route_violations(CASES / "route_violations.json") == 3


@pytest.mark.parametrize("name", ["route_no_count.json", "route_garbled.json", "absent.json"])
def test_unread_route_count_fails(name):
    with pytest.raises(run_flow.ReportError):
        run_flow.route_violations(CASES / name)


# AREA
def test_area_and_cells_leave_out_fill_and_taps():
    assert run_flow.design_area(CASES / "area.log") == (pytest.approx(1321), 120)


def test_unread_area_fails():
    with pytest.raises(run_flow.ReportError):
        run_flow.design_area(CASES / "garbled.rpt")


def test_empty_run_folder_fails(tmp_path):
    with pytest.raises(run_flow.ReportError):
        run_flow.figures(tmp_path)


# STEPS
def test_failed_step_fails_and_prints_nothing(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), FLOW_HOME=str(tmp_path / "absent"))
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert " = " not in done.stdout
