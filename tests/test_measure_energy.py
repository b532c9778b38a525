import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import measure_energy  # noqa: E402

VDD = 1.8
UNIT = 1e-12 * VDD ** 2
PERIOD = 2e-9
# supply, mean current over a cycle; all unequal so that a swapped supply shows
CURRENTS = {"tim": 0.1e-3, "dl": 0.02e-3, "s3": 0.9e-3, "cl": 0.3e-3, "cls": 0.7e-3, "pc": 0.01e-3, "cmp": 0.005e-3}


def write_wave(path, cer_start=0.9, cer_stop=0.9, drop=None):
    time = np.arange(0, 24e-9 + 1e-12, 5e-12)
    columns = {"time": time}
    for name, mean in CURRENTS.items():
        # a pulse in the first quarter of each cycle carries the whole charge
        pulse = (np.mod(time, PERIOD) < PERIOD / 4) * 4 * mean
        columns[f"v_{name}"] = np.full_like(time, VDD)
        columns[f"i_{name}"] = pulse
    columns["cer"] = np.interp(time, [4e-9, 24e-9], [cer_start, cer_stop])
    if drop:
        del columns[drop]
    names = list(columns)
    rows = np.column_stack([columns[n] for n in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")
    return path


def run(wave):
    options = measure_energy.arguments(["--wave", str(wave), "--vdd", str(VDD), "--start", "4e-9", "--stop", "24e-9"])
    return dict(measure_energy.figures(options))


def expected(*names):
    return sum(CURRENTS[n] for n in names) * VDD * PERIOD / UNIT


def test_each_block_takes_its_own_supply(tmp_path):
    figures = run(write_wave(tmp_path / "wave.txt"))
    assert figures["s3_cv2"] == pytest.approx(expected("s3"), rel=1e-3)
    assert figures["topup_cv2"] == pytest.approx(expected("cls"), rel=1e-3)
    assert figures["clamp_gates_cv2"] == pytest.approx(expected("cl"), rel=1e-3)
    assert figures["timing_delay_cv2"] == pytest.approx(expected("tim", "dl"), rel=1e-3)
    assert figures["vdda_cv2"] == pytest.approx(expected("pc", "cmp"), rel=1e-3)
    assert figures["energy_cv2"] == pytest.approx(expected(*CURRENTS), rel=1e-3)
    assert figures["cer_stored_cv2"] == pytest.approx(0, abs=1e-9)


def test_energy_stored_in_cer_is_taken_off(tmp_path):
    rising = run(write_wave(tmp_path / "up.txt", 0.9, 0.92))
    falling = run(write_wave(tmp_path / "down.txt", 0.92, 0.9))
    stored = 0.5 * 8e-12 * (0.92 ** 2 - 0.9 ** 2) / 10 / UNIT
    assert rising["cer_stored_cv2"] == pytest.approx(stored, rel=1e-3)
    assert falling["cer_stored_cv2"] == pytest.approx(-stored, rel=1e-3)
    assert rising["energy_cv2"] == pytest.approx(expected(*CURRENTS) - stored, rel=1e-3)
    assert falling["energy_cv2"] == pytest.approx(expected(*CURRENTS) + stored, rel=1e-3)


def test_missing_supply_fails(tmp_path):
    with pytest.raises(measure_energy.MeasureError, match="i_cls"):
        run(write_wave(tmp_path / "wave.txt", drop="i_cls"))


def test_garbled_wave_fails(tmp_path):
    wave = write_wave(tmp_path / "wave.txt")
    lines = wave.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    wave.write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "measure_energy.py"), "--wave", str(wave),
                             "--vdd", "1.8", "--start", "4e-9", "--stop", "24e-9"], capture_output=True, text=True)
    assert result.returncode != 0 and "not a row of numbers" in result.stderr
    assert "energy_cv2" not in result.stdout


def test_missing_wave_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "measure_energy.py"), "--wave",
                             str(tmp_path / "none.txt"), "--vdd", "1.8", "--start", "4e-9", "--stop", "24e-9"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "cannot read" in result.stderr
