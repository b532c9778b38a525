import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
# ngspice reports errors on lines of their own; a failed measure prints one as well
ERROR = re.compile(r"^\s*(error\b|.*\bfailed!)", re.IGNORECASE)


class SimulationError(Exception):
    pass


def netlist_cells(netlist_text):
    return {name.lower() for name in SUBCKT.findall(netlist_text)}


# DECK PREPARATION

# The deck's own model library and its copies of the configured cells give way to the
# run's header and netlist, as signoff does with its decks; the corner's supply is set
# last, so that it wins over the deck's own.
def prepare(text, header, netlist, vdd, parameters=None, includes=()):
    cells = netlist_cells(Path(netlist).read_text())
    lines = text.splitlines()
    out = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".lib":
            out.append(f".include {header}")
            out.append(f".include {netlist}")
            out += [f".include {path}" for path in includes]
            continue
        if keyword == ".include" and len(fields) == 2:
            target = Path(fields[1])
            if target.parent == Path("circuit") and target.stem.lower() in cells:
                continue
            if not target.is_absolute():
                line = f".include {ROOT / target}"
        if keyword == ".end":
            out += [f".param {name}={value}" for name, value in (parameters or {}).items()]
            out.append(f".param vdd={vdd}")
        out.append(line)
    if not any(line.split()[:1] == [".end"] for line in out):
        raise SimulationError("the deck has no .end line")
    return "\n".join(out) + "\n"


# RUNS

def run(deck_text, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck}; see {log}")
    errors = [line for line in (result.stdout + result.stderr).splitlines() if ERROR.match(line)]
    if errors:
        raise SimulationError(f"{deck}: {errors[0].strip()}; see {log}")
    return result.stdout


def figures(log_text, names, source):
    values = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{source}: not a number in '{line.strip()}'") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{source} lacks {', '.join(missing)}")
    bad = [name for name in names if not abs(values[name]) < float("inf")]
    if bad:
        raise SimulationError(f"{source}: {', '.join(bad)} not finite")
    return {name: values[name] for name in names}
