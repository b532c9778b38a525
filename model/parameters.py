import re
from pathlib import Path

import numpy as np

from .energy import CODES, ModelError
from .spice import ROOT

LINE_CODE = re.compile(r"^code (\d+): rise (\S+) ps, fall (\S+) ps, lead (\S+) / (\S+) ps, energy (\S+) pJ$")
CODE_OFFSET = re.compile(r"parameter\s+int\s+CODE_OFFSET\s*=\s*(\d+)")
WIRE = re.compile(r"^\s*(rw\d+)\s+\S+\s+\S+\s+(\S+)\s*$", re.IGNORECASE)
OFFSET_FILE = ROOT / "model" / "offset_tt.txt"
TYPICAL_FILE = ROOT / "model" / "parameters_tt.txt"


# PARAMETER FILES

def read(path):
    values = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: expected a name and a value")
        try:
            value = float(fields[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: {fields[1]} is not a number") from None
        if not np.isfinite(value):
            raise ModelError(f"{path}:{number}: {fields[0]} is not finite")
        if fields[0] in values:
            raise ModelError(f"{path}:{number}: {fields[0]} given twice")
        values[fields[0]] = value
    if not values:
        raise ModelError(f"{path} holds no parameter")
    return values


CORNER = re.compile(r"^# corner (\S+)$", re.MULTILINE)


def corner_of(path):
    found = CORNER.findall(Path(path).read_text())
    if len(found) != 1:
        raise ModelError(f"{path} names {len(found)} corners, not one")
    return found[0]


def write(path, values, comments):
    lines = [f"# {line}" for line in comments]
    lines += [f"{name} {value:.6g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# BENCH OUTPUTS

def line_codes(log_text, source):
    rows = {}
    for line in log_text.splitlines():
        match = LINE_CODE.match(line.strip())
        if match:
            try:
                rows[int(match.group(1))] = [float(field) for field in match.groups()[1:]]
            except ValueError:
                raise ModelError(f"{source}: not a number in '{line.strip()}'") from None
    missing = [code for code in range(CODES) if code not in rows]
    if missing:
        raise ModelError(f"{source} gives no delay for code {missing[0]}")
    values = {}
    for kind, column in (("rise_ps", 0), ("fall_ps", 1), ("lead_rise_ps", 2), ("lead_fall_ps", 3),
                         ("energy_pj", 4)):
        for code in range(CODES):
            value = rows[code][column]
            if not np.isfinite(value) or (kind != "energy_pj" and value <= 0):
                raise ModelError(f"{source}: code {code} has {kind} {value:g}")
            values[f"line_{kind}_{code}"] = value
    return values


# A uniform RC spine charges as one third of its series resistance.
def bank_resistance(path=ROOT / "bench" / "load" / "slicer_bank.spice"):
    total = 0.0
    for line in Path(path).read_text().splitlines():
        match = WIRE.match(line)
        if match:
            total += float(match.group(2))
    if total <= 0:
        raise ModelError(f"{path} holds no spine resistor")
    return total / 3


def code_offset(path=ROOT / "rtl" / "sadrim_cal.sv"):
    found = CODE_OFFSET.findall(Path(path).read_text())
    if len(found) != 1:
        raise ModelError(f"{path}: CODE_OFFSET found {len(found)} times")
    return int(found[0])
