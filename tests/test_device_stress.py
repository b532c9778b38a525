import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import device_stress  # noqa: E402

CASES = ROOT / "tests" / "cases" / "stress"


def figures(tmp_path, deck):
    shutil.copy(CASES / deck, tmp_path / deck)
    shutil.copy(CASES / "cells.spice", tmp_path / "cells.spice")
    assert device_stress.main([str(tmp_path / deck), str(CASES / "cells.spice"),
                               "--out", str(tmp_path / "stress.ctl")]) == 0
    text = (tmp_path / deck).read_text().replace(".include stress.ctl", ".include cells.spice\n.include stress.ctl")
    (tmp_path / deck).write_text(text)
    done = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    worst = dict(re.findall(r"^worst (device voltage|junction): (.*)$", done.stdout, re.M))
    return {k: float(v) for k, v in found.items()}, worst


def test_nested_devices_are_found():
    cells = device_stress.read_cells([CASES / "cells.spice"])
    found = device_stress.devices(cells, "case_top", "xdut", ["a", "g", "y", "b", "s", "w", "lx", "0"])
    assert found == [("xdut.xi.xn", "n", "y", "a", "0", "b"), ("xdut.xi.xp", "p", "y", "g", "s", "w")]


def test_drain_source_and_forward_body(tmp_path):
    values, worst = figures(tmp_path, "drain.sp")
    assert values["device_stress_v"] == pytest.approx(2.1, abs=1e-6)
    assert values["junction_forward_v"] == pytest.approx(0.35, abs=1e-6)
    assert values["lx_excursion_v"] == pytest.approx(0.4, abs=1e-6)
    assert worst["device voltage"] == "xdut.xi.xn vds"
    assert worst["junction"] == "xdut.xi.xn source"


def test_gate_above_well_and_forward_drain(tmp_path):
    values, worst = figures(tmp_path, "gate.sp")
    assert values["device_stress_v"] == pytest.approx(2.2, abs=1e-6)
    assert values["junction_forward_v"] == pytest.approx(0.3, abs=1e-6)
    assert values["lx_excursion_v"] == pytest.approx(0.5, abs=1e-6)
    assert worst["device voltage"] == "xdut.xi.xp vgb"
    assert worst["junction"] == "xdut.xi.xp drain"


def test_missing_instance_fails(tmp_path):
    assert device_stress.main([str(CASES / "cells.spice"), str(CASES / "cells.spice"),
                               "--out", str(tmp_path / "stress.ctl")]) == 1


def test_wrong_node_count_fails():
    cells = device_stress.read_cells([CASES / "cells.spice"])
    with pytest.raises(device_stress.StressError, match="ports"):
        device_stress.devices(cells, "case_top", "xdut", ["in", "out"])
