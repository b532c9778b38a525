import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import check_netlists  # noqa: E402

CASES = ROOT / "tests" / "cases"
OWN = {"case_inverter", "case_buffer", "case_faults"}


def test_clean_netlist_has_no_rule_error():
    assert check_netlists.rule_errors(str(CASES / "netlist_clean.spice"), OWN) == []


def test_missing_junction_area_and_multiplier_are_reported():
    errors = check_netlists.rule_errors(str(CASES / "netlist_faults.spice"), OWN)
    assert len(errors) == 2
    assert "without as" in errors[0] and ":2:" in errors[0]
    assert "m= on own subcircuit case_inverter" in errors[1]


def test_continuation_lines_are_joined():
    lines = check_netlists.logical_lines((CASES / "netlist_clean.spice").read_text())
    assert any("ad=0.58" in line and line.startswith("xp ") for line in lines)


def test_no_netlist_fails():
    assert check_netlists.main([]) == 2


def test_missing_file_fails():
    try:
        check_netlists.main([str(CASES / "no_such_netlist.spice")])
    except OSError:
        return
    raise AssertionError("a missing netlist must fail")


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert check_netlists.main([str(CASES / "netlist_clean.spice")]) == 2
