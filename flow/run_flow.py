import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
REPORT_SCRIPT = ROOT / "flow" / "report.tcl"
REPORTS = Path("reports/sky130hd/sadrim_cal/base")
LOGS = Path("logs/sky130hd/sadrim_cal/base")
CORNERS = ("slow", "fast")

SLACK_LINE = re.compile(r"\s(-?\d+(?:\.\d+)?)\s+\((?:MET|VIOLATED)\)\s*$")
AREA_LINE = re.compile(r"^Design area ([\d.]+) um\^2 ([\d.]+)% utilization\.", re.MULTILINE)
CELL_LINE = re.compile(r"^  (\S.*?)\s{2,}(\d+)\s+[\d.]+$", re.MULTILINE)


class ReportError(Exception):
    pass


def worst_slack(path):
    """Least slack over the endpoint report of one corner and check."""
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    slacks = [float(match.group(1)) for line in path.read_text().splitlines()
              if (match := SLACK_LINE.search(line))]
    if not slacks:
        raise ReportError(f"{path}: no slack")
    return min(slacks)


def route_violations(path):
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or isinstance(value, bool):
        raise ReportError(f"{path}: no violation count")
    return value


def design_area(path):
    """Area and count of the design's cells, fill and taps aside."""
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    text = path.read_text()
    area = AREA_LINE.search(text)
    counts = dict(CELL_LINE.findall(text.split("Cell type report:", 1)[-1]))
    if not area or "Total" not in counts:
        raise ReportError(f"{path}: no design area or cell count")
    physical = sum(int(counts.get(name, 0)) for name in ("Fill cell", "Tap cell"))
    return float(area.group(1)), int(counts["Total"]) - physical


def figures(work):
    result = {}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = worst_slack(work / REPORTS / f"setup_{corner}.rpt")
        result[f"hold_slack_{corner}_ns"] = worst_slack(work / REPORTS / f"hold_{corner}.rpt")
    result["setup_slack_ns"] = min(result[f"setup_slack_{corner}_ns"] for corner in CORNERS)
    result["hold_slack_ns"] = min(result[f"hold_slack_{corner}_ns"] for corner in CORNERS)
    result["route_violations"] = route_violations(work / LOGS / "5_2_route.json")
    result["area_um2"], result["cells"] = design_area(work / LOGS / "report.log")
    return result


def run(command, log, environment):
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=ROOT, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        sys.exit(f"run_flow: {command[-1]} failed (exit {done.returncode}), see {log}")


def main():
    if "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        work = ROOT / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # Yosys's abc hangs on a long TMPDIR or a dumb terminal.
    scratch = tempfile.mkdtemp(prefix="fl", dir="/tmp")
    environment = dict(os.environ, TMPDIR=scratch, TERM="xterm")

    make = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    try:
        run(make + ["route"], work / "flow.log", environment)

        # The run target pipes openroad through tee and loses its exit code, so the
        # reports of this fresh folder are the proof that it ran.
        run(make + [f"RUN_SCRIPT={REPORT_SCRIPT}", "RUN_LOG_NAME_STEM=report", "run"],
            work / "report.log", environment)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)

    try:
        for name, value in figures(work).items():
            print(f"{name} = {value:.6g}")
    except ReportError as error:
        sys.exit(f"run_flow: {error}")


if __name__ == "__main__":
    main()
