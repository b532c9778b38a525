#!/usr/bin/env python3
"""Energy bench at tt over S3 NMOS widths, each run from a copy of the split top."""
import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench" / "energy.sp"
TOP = ROOT / "bench" / "sadrim_split.spice"
FIGURES = ("s3_cv2", "topup_cv2", "energy_cv2")
LINE = re.compile(r"^(\w+) = (\S+)$")
# two simulations at once on the shared machine
WORKERS = 2


class SweepError(Exception):
    pass


def top_with_width(text, width):
    lines, found = [], 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == "xs3":
            fields = [f for f in fields if not f.lower().startswith("w=")] + [f"w={width:g}"]
            line, found = " ".join(fields), found + 1
        lines.append(line)
    if found != 1:
        raise SweepError(f"the split top holds {found} xs3 instances, not one")
    return "\n".join(lines) + "\n"


def deck(text, models, top, code):
    out = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == [".lib"]:
            line = f".lib {models} tt"
        elif fields[:1] == [".include"]:
            target = top if fields[1] == "bench/sadrim_split.spice" else ROOT / fields[1]
            line = f".include {target}"
        elif fields[:1] == [".param"] and "code=" in line:
            line = re.sub(r"code=\S+", f"code={code}", line)
        out.append(line)
    return "\n".join(out) + "\n"


def figures(log_text, source):
    values = {}
    for line in log_text.splitlines():
        match = LINE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SweepError(f"{source}: not a number in '{line.strip()}'") from None
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise SweepError(f"{source} lacks {', '.join(missing)}")
    return values


def run_width(width, folder, models, code):
    folder.mkdir(parents=True, exist_ok=True)
    top = folder / "top.spice"
    top.write_text(top_with_width(TOP.read_text(), width))
    (folder / "run.sp").write_text(deck(BENCH.read_text(), models, top, code))
    wave = folder / "wave.txt"
    if wave.exists():
        wave.unlink()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not wave.exists():
        raise SweepError(f"ngspice failed at w={width:g}; see {folder / 'run.log'}")
    measure = subprocess.run([sys.executable, str(ROOT / "tools" / "measure_energy.py"), "--wave", str(wave),
                              "--vdd", "1.8", "--start", "10e-9", "--stop", "30e-9"],
                             capture_output=True, text=True)
    (folder / "post.log").write_text(measure.stdout + measure.stderr)
    if measure.returncode != 0:
        raise SweepError(f"measure_energy failed at w={width:g}; see {folder / 'post.log'}")
    return figures(measure.stdout, folder / "post.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--widths", required=True, help="S3 NMOS widths in um, comma-separated")
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--out", required=True)
    options = parser.parse_args(argv)
    try:
        widths = [float(w) for w in options.widths.split(",")]
    except ValueError:
        parser.error("widths must be numbers")
    if len(widths) < 2 or min(widths) <= 0:
        parser.error("give two or more positive widths")
    if not os.environ.get("PDK_ROOT"):
        parser.error("set PDK_ROOT")
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    out = Path(options.out).resolve()
    try:
        with ThreadPoolExecutor(WORKERS) as pool:
            rows = list(pool.map(lambda w: run_width(w, out / f"w{w:g}", models, options.code), widths))
    except (SweepError, OSError) as error:
        print(f"s3_sweep: {error}", file=sys.stderr)
        return 1
    with open(out / "sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("width_um",) + FIGURES)
        for width, values in zip(widths, rows):
            writer.writerow([f"{width:g}"] + [f"{values[name]:.5g}" for name in FIGURES])
    for width, values in zip(widths, rows):
        print(f"w {width:g} um, code {options.code}: " + ", ".join(f"{name} {values[name]:.4g}" for name in FIGURES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
