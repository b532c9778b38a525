"""Netlist build step: house rules on every subcircuit, then one ngspice parse of each file."""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8\b")
JUNCTIONS = ("ad", "as", "pd", "ps")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def subcircuits(lines):
    names = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            names.append((fields[1], fields[2:]))
    return names


def rule_errors(path, own_names):
    errors = []
    for number, line in enumerate(logical_lines(Path(path).read_text()), 1):
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        params = {f.split("=")[0].lower() for f in fields if "=" in f}
        if MOS.search(line):
            missing = [j for j in JUNCTIONS if j not in params]
            if missing:
                errors.append(f"{path}:{number}: MOSFET without {', '.join(missing)}")
        cell = next((f for f in fields[1:] if "=" not in f and f in own_names), None)
        if cell and "m" in params:
            errors.append(f"{path}:{number}: m= on own subcircuit {cell}")
    return errors


def parse_errors(paths, cells):
    with tempfile.TemporaryDirectory() as folder:
        deck = ["netlist check", f".lib {Path(os.environ['PDK_ROOT']) / MODELS} tt", ".options num_threads=1"]
        deck += [f".include {Path(path).resolve()}" for path in paths]
        for index, (name, ports) in enumerate(cells):
            pins = [p for p in ports if "=" not in p]
            nodes = [f"n{index}_{k}" for k in range(len(pins))]
            deck.append(f"xcheck{index} {' '.join(nodes)} {name}")
            deck += [f"r{index}_{k} {node} 0 1meg" for k, node in enumerate(nodes)]
        deck += [".control", "op", "echo netlist-check-done", ".endc", ".end"]
        deck_path = Path(folder) / "check.sp"
        deck_path.write_text("\n".join(deck) + "\n")
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, capture_output=True,
                                text=True, timeout=600)
        log = result.stdout + result.stderr
        bad = [l for l in log.splitlines()
               if re.match(r"\s*(error|fatal)\b", l, re.I) or re.search(r"unknown subckt|could not find", l, re.I)]
        if result.returncode != 0 or bad or "netlist-check-done" not in log:
            return [f"ngspice: {l}" for l in bad] or [f"ngspice exit {result.returncode} without finishing"]
    return []


def main(paths):
    if not paths:
        print("no netlists given", file=sys.stderr)
        return 2
    if not os.environ.get("PDK_ROOT"):
        print("PDK_ROOT is not set, so the kit's models cannot be found", file=sys.stderr)
        return 2
    texts = {p: logical_lines(Path(p).read_text()) for p in paths}
    own = {name for lines in texts.values() for name, _ in subcircuits(lines)}
    errors = []
    for path, lines in texts.items():
        errors += rule_errors(path, own)
    cells = []
    for path, lines in texts.items():
        found = subcircuits(lines)
        if not found:
            errors.append(f"{path}: no subcircuit")
        cells += found
    errors += parse_errors(paths, cells)
    for error in errors:
        print(error, file=sys.stderr)
    print(f"netlists: {len(paths)} files, {len(own)} subcircuits, {len(errors)} errors")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
