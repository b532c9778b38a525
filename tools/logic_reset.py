#!/usr/bin/env python3
"""Reset test of the calibration logic in Icarus: compiles, runs and prints reset_unknowns."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/sadrim_cal.sv", "tb/sadrim_cal_reset_tb.sv"]
FINISHED = "reset test finished"
CHECKS = 9


class LogError(Exception):
    pass


def figure(text, name):
    values = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise LogError(f"{name} printed {len(values)} times")
    return int(values[0])


# The figure counts only when the bench reached its last line after printing it.
def read_log(text):
    lines = text.splitlines()
    if FINISHED not in lines:
        raise LogError("the simulation stopped before the end of the test")
    unknowns = figure(text, "reset_unknowns")
    if lines.index(FINISHED) < lines.index(f"reset_unknowns = {unknowns}"):
        raise LogError("reset_unknowns printed after the end of the test")
    checks = figure(text, "checks")
    if checks != CHECKS:
        raise LogError(f"{checks} checks made, {CHECKS} expected")
    return unknowns, figure(text, "reset_mismatches")


def simulate(out):
    out.mkdir(parents=True, exist_ok=True)
    image = out / "sadrim_cal_reset.vvp"
    log = out / "vvp.log"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image), *(str(ROOT / s) for s in SOURCES)],
        capture_output=True, text=True)
    (out / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogError(f"iverilog failed:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=out)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogError(f"vvp exited with {run.returncode}, see {log}")
    return log.read_text()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "build/logic_reset")))
    parser.add_argument("--log", type=Path, help="read this vvp log instead of running the simulation")
    args = parser.parse_args()

    try:
        text = args.log.read_text() if args.log else simulate(args.out)
        unknowns, mismatches = read_log(text)
    except LogError as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1

    print(f"reset_unknowns = {unknowns}")

    # A known output away from its reset value has no figure of its own, so it voids the run.
    if mismatches:
        print(f"logic_reset: {mismatches} checks found a known output away from its reset value", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
