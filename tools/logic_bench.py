#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/sadrim_cal.sv", "tb/sadrim_cal_tb.sv"]
FINISHED = "logic bench finished"
CHECKS = 1961
CODES = 32
SPREADS = ["offset_mean_mV", "offset_sigma_mV", "noise_sigma_mV"]
SIMULATION_SECONDS = 300


class BenchError(Exception):
    pass


# CURVE
def read_curve(text):
    entries = [line.split() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    if len(entries) != CODES + len(SPREADS):
        raise BenchError(f"the curve has {len(entries)} entries, {CODES + len(SPREADS)} expected")

    def number(field, where):
        try:
            value = float(field)
        except ValueError:
            raise BenchError(f"{where}: {field!r} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{where}: {field} is not finite")
        return value

    curve = []
    for code, entry in enumerate(entries[:CODES]):
        if len(entry) != 3 or entry[0] != "code" or entry[1] != str(code):
            raise BenchError(f"curve line {' '.join(entry)!r} is not 'code {code} <b_minus_a_mV>'")
        curve.append(number(entry[2], f"code {code}"))

    spreads = {}
    for name, entry in zip(SPREADS, entries[CODES:]):
        if len(entry) != 2 or entry[0] != name:
            raise BenchError(f"curve line {' '.join(entry)!r} is not '{name} <x>'")
        spreads[name] = number(entry[1], name)
    for name in SPREADS[1:]:
        if spreads[name] < 0:
            raise BenchError(f"{name} is negative")
    return curve, spreads


def model_curve(out):
    if not (ROOT / "model").is_dir():
        raise BenchError("model/ is absent from this tree, so the model cannot write the search curve; give --curve FILE")
    path = out / "curve.txt"
    path.unlink(missing_ok=True)
    made = subprocess.run([sys.executable, "-m", "model.search", "--corner", "tt", "--curve", str(path)],
                          capture_output=True, text=True, cwd=ROOT)
    (out / "model_search.log").write_text(made.stdout + made.stderr)
    if made.returncode != 0:
        raise BenchError(f"model.search exited with {made.returncode}, see {out / 'model_search.log'}")
    if not path.is_file():
        raise BenchError(f"model.search wrote no curve to {path}")
    return path


# SIMULATION
def simulate(curve, out):
    image = out / "sadrim_cal_tb.vvp"
    log = out / "bench_vvp.log"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image), *(str(ROOT / s) for s in SOURCES)],
        capture_output=True, text=True)
    (out / "bench_iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stderr}")
    try:
        run = subprocess.run(["vvp", "-n", str(image), f"+curve={curve.resolve()}"],
                             capture_output=True, text=True, cwd=out, timeout=SIMULATION_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp ran past {SIMULATION_SECONDS} s") from None
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode}, see {log}")
    return run.stdout


# LOG
def figure(lines, name):
    found = [(number, line) for number, line in enumerate(lines) if re.fullmatch(rf"{name} = \d+", line)]
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times")
    return found[0][0], int(found[0][1].split()[-1])


# The figures count only when the bench reached its last line after printing them.
def read_log(text):
    lines = text.splitlines()
    if FINISHED not in lines:
        raise BenchError("the simulation stopped before the end of the bench")
    end = lines.index(FINISHED)
    at_failures, failures = figure(lines, "failures")
    at_checks, checks = figure(lines, "checks")
    if max(at_failures, at_checks) > end:
        raise BenchError("the figures were printed after the end of the bench")
    if checks != CHECKS:
        raise BenchError(f"{checks} checks made, {CHECKS} expected")
    reported = sum(line.startswith("FAIL ") for line in lines)
    if reported != failures:
        raise BenchError(f"{reported} failed checks reported, but the bench counted {failures}")
    return failures, checks


def main():
    parser = argparse.ArgumentParser(description="Self-checking bench of the calibration logic in Icarus; prints failures.")
    parser.add_argument("--curve", type=Path, help="search curve to take; by default the model writes it at tt")
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "build/logic_bench")))
    parser.add_argument("--log", type=Path, help="read this vvp log instead of running the simulation")
    args = parser.parse_args()

    try:
        if args.log:
            text = args.log.read_text()
        else:
            args.out.mkdir(parents=True, exist_ok=True)
            curve = args.curve or model_curve(args.out)
            if not curve.is_file():
                raise BenchError(f"no curve at {curve}")
            read_curve(curve.read_text())
            text = simulate(curve, args.out)
        failures, checks = read_log(text)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"logic_bench: {failures} of {checks} checks failed", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
