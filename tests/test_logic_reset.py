import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
sys.path.insert(0, str(ROOT / "tools"))

import logic_reset  # noqa: E402


def script(*args):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "logic_reset.py"), *args],
                          capture_output=True, text=True, cwd=ROOT)


def test_known_count():
    assert logic_reset.read_log((CASES / "unknowns.log").read_text()) == (7, 0)


def test_known_count_printed():
    run = script("--log", str(CASES / "unknowns.log"))
    assert run.returncode == 0
    assert run.stdout.splitlines() == ["reset_unknowns = 7"]


@pytest.mark.parametrize("case", ["stopped.log", "truncated.log"])
def test_stopped_run_fails(case):
    with pytest.raises(logic_reset.LogError, match="stopped before the end"):
        logic_reset.read_log((CASES / case).read_text())
    run = script("--log", str(CASES / case))
    assert run.returncode != 0
    assert "reset_unknowns" not in run.stdout


def test_missing_checks_fail():
    text = (CASES / "unknowns.log").read_text().replace("checks = 9", "checks = 6")
    with pytest.raises(logic_reset.LogError, match="6 checks made"):
        logic_reset.read_log(text)


# A flop left without its reset: CODE unknown through the first reset, then held at the later ones.
def test_mismatch_voids_run():
    assert logic_reset.read_log((CASES / "mismatch.log").read_text()) == (15, 6)
    run = script("--log", str(CASES / "mismatch.log"))
    assert run.returncode != 0
    assert "away from its reset value" in run.stderr


def test_simulation(tmp_path):
    run = script("--out", str(tmp_path))
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["reset_unknowns = 0"]
    assert logic_reset.FINISHED in (tmp_path / "vvp.log").read_text()
