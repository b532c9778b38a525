#!/usr/bin/env python3
"""Writes an ngspice control section that finds the worst voltage across every MOSFET of the IP in a deck."""
import argparse
import re
import sys
from pathlib import Path

from check_netlists import logical_lines

MOS = re.compile(r"sky130_fd_pr__([np])fet_01v8$")
# gate-source, gate-drain and drain-source; gate-body in accumulation
OXIDE_LIMIT = 1.98
# forward bias of a drain or source junction
JUNCTION_LIMIT = 0.3


class StressError(Exception):
    pass


def read_cells(paths):
    cells = {}
    for path in paths:
        current = None
        for line in logical_lines(Path(path).read_text()):
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            word = fields[0].lower()
            if word == ".subckt":
                current = fields[1]
                cells[current] = {"ports": [f for f in fields[2:] if "=" not in f], "body": []}
            elif word == ".ends":
                current = None
            elif current:
                cells[current]["body"].append([f for f in fields if "=" not in f])
    return cells


# (path, kind, drain, gate, source, body) for every MOSFET below the instance
def devices(cells, cell, path, nodes):
    if cell not in cells:
        raise StressError(f"{path}: no subcircuit {cell}")
    ports = cells[cell]["ports"]
    if len(nodes) != len(ports):
        raise StressError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {cell}")
    names = dict(zip(ports, nodes))
    found = []
    for fields in cells[cell]["body"]:
        if not fields[0].lower().startswith("x"):
            continue
        mapped = [names.get(node, f"{path}.{node}".lower()) for node in fields[1:-1]]
        model = MOS.match(fields[-1])
        if model:
            if len(mapped) != 4:
                raise StressError(f"{path}.{fields[0]}: a MOSFET with {len(mapped)} nodes")
            found.append((f"{path}.{fields[0]}".lower(), model.group(1), *mapped))
        elif fields[-1] in cells:
            found += devices(cells, fields[-1], f"{path}.{fields[0]}".lower(), mapped)
    return found


def instance_line(deck, name):
    for line in logical_lines(Path(deck).read_text()):
        fields = line.split()
        if fields and fields[0].lower() == name:
            return [f for f in fields if "=" not in f]
    raise StressError(f"{deck} has no instance {name}")


def voltage(node):
    return "0" if node in ("0", "gnd") else f"v({node})"


def control(found, lx, vdd):
    lines = [".control", "* DEVICE VOLTAGES", "let stress = 0", "set stress_at = none",
             "let forward = 0", "set forward_at = none"]
    seen = set()
    for name, kind, drain, gate, source, body in found:
        checks = [("vgs", gate, source), ("vgd", gate, drain), ("vds", drain, source)]
        for label, first, second in checks:
            key = tuple(sorted((first, second)))
            if first == second or key in seen:
                continue
            seen.add(key)
            lines += [f"let probe = vecmax(abs({voltage(first)} - {voltage(second)}))",
                      "if probe gt stress", "  let stress = probe", f"  set stress_at = \"{name} {label}\"", "end"]
        # accumulation: an NMOS gate below its body, a PMOS gate above its well
        low, high = (gate, body) if kind == "n" else (body, gate)
        if low != high and (low, high, "acc") not in seen:
            seen.add((low, high, "acc"))
            lines += [f"let probe = vecmax({voltage(high)} - {voltage(low)})",
                      "if probe gt stress", "  let stress = probe", f"  set stress_at = \"{name} vgb\"", "end"]
        for label, junction in (("drain", drain), ("source", source)):
            anode, cathode = (body, junction) if kind == "n" else (junction, body)
            if anode == cathode or (anode, cathode, "pn") in seen:
                continue
            seen.add((anode, cathode, "pn"))
            lines += [f"let probe = vecmax({voltage(anode)} - {voltage(cathode)})",
                      "if probe gt forward", "  let forward = probe", f"  set forward_at = \"{name} {label}\"", "end"]
    lines += ["* LX WINDOW",
              f"let lx_above = vecmax({voltage(lx)} - {voltage(vdd)})",
              f"let lx_below = vecmax(0 - {voltage(lx)})",
              "let lx_excursion = 0",
              "if lx_above gt lx_excursion", "  let lx_excursion = lx_above", "end",
              "if lx_below gt lx_excursion", "  let lx_excursion = lx_below", "end",
              "echo \"device_stress_v = $&stress\"",
              "echo \"worst device voltage: $stress_at\"",
              "echo \"junction_forward_v = $&forward\"",
              "echo \"worst junction: $forward_at\"",
              "echo \"lx_excursion_v = $&lx_excursion\"",
              ".endc"]
    return "\n".join(lines) + "\n", len(found)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--instance", default="xdut")
    parser.add_argument("--lx", default="lx", help="the deck's node on the LX pin")
    parser.add_argument("--vdd", default="vdd", help="the deck's node on the VDD pin")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(argv)
    try:
        cells = read_cells(options.cells)
        fields = instance_line(options.deck, options.instance)
        found = devices(cells, fields[-1], options.instance, [f.lower() for f in fields[1:-1]])
        if not found:
            raise StressError(f"{options.instance} holds no MOSFET")
        text, count = control(found, options.lx, options.vdd)
    except (StressError, OSError) as error:
        print(f"device_stress: {error}", file=sys.stderr)
        return 1
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text(text)
    print(f"device_stress: {count} devices of {options.instance} in {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
