import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
sys.path.insert(0, str(ROOT / "tools"))

import logic_bench  # noqa: E402


def script(*args):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "logic_bench.py"), *args],
                          capture_output=True, text=True, cwd=ROOT)


# LOG
# The known log is a run with the clip of the code offset removed, less its per-wake lines.
def test_known_answer():
    assert logic_bench.read_log((CASES / "bench_known.log").read_text()) == (7, 1961)


def test_known_answer_printed():
    run = script("--log", str(CASES / "bench_known.log"))
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["failures = 7"]


def test_truncated_log_fails():
    with pytest.raises(logic_bench.BenchError, match="stopped before the end"):
        logic_bench.read_log((CASES / "bench_truncated.log").read_text())
    run = script("--log", str(CASES / "bench_truncated.log"))
    assert run.returncode != 0
    assert "failures" not in run.stdout


def test_missing_figure_fails():
    with pytest.raises(logic_bench.BenchError, match="failures printed 0 times"):
        logic_bench.read_log((CASES / "bench_no_failures.log").read_text())
    assert script("--log", str(CASES / "bench_no_failures.log")).returncode != 0


def test_wrong_check_count_fails():
    text = (CASES / "bench_known.log").read_text().replace("checks = 1961", "checks = 1951")
    with pytest.raises(logic_bench.BenchError, match="1951 checks made, 1961 expected"):
        logic_bench.read_log(text)


def test_figures_after_the_end_fail():
    lines = (CASES / "bench_known.log").read_text().splitlines()
    lines.remove("failures = 7")
    lines.append("failures = 7")
    with pytest.raises(logic_bench.BenchError, match="after the end"):
        logic_bench.read_log("\n".join(lines))


def test_lost_failure_line_fails():
    lines = [line for line in (CASES / "bench_known.log").read_text().splitlines() if "wake 105," not in line]
    with pytest.raises(logic_bench.BenchError, match="6 failed checks reported"):
        logic_bench.read_log("\n".join(lines))


# CURVE
def test_hand_curve_reads():
    curve, spreads = logic_bench.read_curve((CASES / "curve_hand.txt").read_text())
    assert len(curve) == 32
    assert (curve[0], curve[17], curve[31]) == (250.0, 12.68, -130.68)
    assert spreads == {"offset_mean_mV": 11.8, "offset_sigma_mV": 8.0, "noise_sigma_mV": 1.5}


def test_garbled_curve_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="code 17: '12,68' is not a number"):
        logic_bench.read_curve((CASES / "curve_garbled.txt").read_text())
    run = script("--curve", str(CASES / "curve_garbled.txt"), "--out", str(tmp_path))
    assert run.returncode != 0
    assert "is not a number" in run.stderr
    assert "failures" not in run.stdout
    assert not (tmp_path / "bench_vvp.log").exists()


@pytest.mark.parametrize("change", [
    lambda text: text.replace("code 5 173.00\n", ""),
    lambda text: text.replace("code 5 ", "code 6 "),
    lambda text: text.replace("noise_sigma_mV 1.5", "noise_sigma_mV -1.5"),
    lambda text: text.replace("offset_sigma_mV 8.0", "offset_sigma_mV 8.0 2.0"),
    lambda text: text + "code 32 -140.0\n",
])
def test_damaged_curve_fails(change):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_curve(change((CASES / "curve_hand.txt").read_text()))


# The bench's own reader must refuse the curve as well, so its run ends early.
def test_bench_refuses_garbled_curve(tmp_path):
    text = logic_bench.simulate(CASES / "curve_garbled.txt", tmp_path)
    assert "is not a number (12,68)" in text
    with pytest.raises(logic_bench.BenchError, match="stopped before the end"):
        logic_bench.read_log(text)


def test_missing_curve_fails(tmp_path):
    run = script("--curve", str(tmp_path / "none.txt"), "--out", str(tmp_path))
    assert run.returncode != 0
    assert "no curve at" in run.stderr


def test_no_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "ROOT", tmp_path)
    with pytest.raises(logic_bench.BenchError, match="model/ is absent"):
        logic_bench.model_curve(tmp_path)


# SIMULATION
def test_simulation(tmp_path):
    run = script("--curve", str(CASES / "curve_hand.txt"), "--out", str(tmp_path))
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["failures = 0"]
    log = (tmp_path / "bench_vvp.log").read_text()
    assert logic_bench.FINISHED in log
    assert "search_results_reached = 32" in log
