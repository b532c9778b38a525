import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import split_supplies  # noqa: E402

CASES = ROOT / "tests" / "cases" / "split"
CELLS = ["timing", "delay_line", "s3_switch", "clamp", "precharge", "comparator", "reservoir"]


def test_each_supply_pin_gets_its_own_port():
    text, supplies = split_supplies.split(CASES / "top.spice", [CASES / "cells.spice"], "chip_split")
    assert supplies == ["VDD_A", "VDDA_B", "VDDS_B"]
    lines = text.splitlines()
    assert lines[2] == ".subckt chip_split VSS IN OUT VDD_A VDDA_B VDDS_B"
    assert "xa IN MID VDD_A VSS case_stage" in lines
    assert "xb MID OUT VDDA_B VDDS_B VSS case_pair gain=2" in lines
    assert "cw MID VSS 1f" in lines
    assert lines[-1] == ".ends chip_split"


def test_unknown_cell_fails():
    with pytest.raises(split_supplies.SplitError, match="no such subcircuit"):
        split_supplies.split(CASES / "top.spice", [CASES / "bad_supply.spice"], "chip_split")


def test_supply_pin_on_a_signal_fails():
    with pytest.raises(split_supplies.SplitError, match="not on a supply port"):
        split_supplies.split(CASES / "bad_supply.spice", [CASES / "cells.spice"], "chip_split")


def test_missing_top_fails(tmp_path):
    assert split_supplies.main([str(tmp_path / "none.spice"), str(CASES / "cells.spice"),
                                "--out", str(tmp_path / "out.spice")]) == 1


def test_committed_split_matches_the_top():
    cells = [str(ROOT / "circuit" / f"{cell}.spice") for cell in CELLS]
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "split_supplies.py"), "circuit/sadrim.spice",
                             *cells, "--out", "bench/sadrim_split.spice", "--check"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_check_sees_a_stale_copy(tmp_path):
    stale = tmp_path / "split.spice"
    stale.write_text("* old\n")
    assert split_supplies.main([str(CASES / "top.spice"), str(CASES / "cells.spice"),
                                "--out", str(stale), "--check"]) == 1
