import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import measure_release  # noqa: E402

VDD = 1.8
HALF = 420e-12
PEAK = 7e-3
STEP = 1e-12
START, STOP = 2e-9, 12e-9


def bench(rise_offsets, fall_offset=30e-12):
    """S3 closes 200 ps after each 1 ns edge; rising releases shifted by rise_offsets, falling by fall_offset."""
    time = np.arange(0, 14e-9, STEP)
    out = np.zeros_like(time)
    il = np.zeros_like(time)
    gate = np.zeros_like(time)
    for edge in range(14):
        start = edge * 1e-9 + 200e-12
        rising = edge % 2 == 0
        offset = rise_offsets[(edge // 2) % len(rise_offsets)] if rising else fall_offset
        stop = start + HALF + offset
        closed = (time >= start) & (time < stop)
        sign = -1 if rising else 1
        il[closed] = sign * PEAK * np.sin(np.pi * (time[closed] - start) / HALF)
        # what is left at the release dies away in a quarter of LX's own ring
        left = sign * PEAK * np.sin(np.pi * (stop - start) / HALF)
        ring = (time >= stop) & (time < stop + 70e-12)
        il[ring] = left * (1 - (time[ring] - stop) / 70e-12)
        level = np.clip((time - start) / HALF, 0, 1)
        phase = (time >= start) & (time < start + 1e-9)
        out[phase] = VDD * level[phase] if rising else VDD * (1 - level[phase])
        gate[closed] = 1.0 + out[closed] + 1.5
    return {"time": time, "out": out, "lx": out.copy(), "il": il, "s3g": gate}


def write(path, wave, drop=None):
    names = [n for n in wave if n != drop]
    np.savetxt(path, np.column_stack([wave[n] for n in names]), fmt="%.9e", header=" ".join(names), comments="")
    return path


def run(tmp_path, wave):
    path = write(tmp_path / "wave.txt", wave)
    options = measure_release.arguments(["--wave", str(path), "--vdd", str(VDD), "--start", str(START),
                                         "--stop", str(STOP)])
    return dict(measure_release.figures(options))


def test_early_rising_and_late_falling_release(tmp_path):
    figures = run(tmp_path, bench([-20e-12]))
    assert figures["release_rise_ps"] == pytest.approx(-20, rel=0.08)
    assert figures["release_fall_ps"] == pytest.approx(30, abs=1.0)
    assert figures["release_rise_ma"] == pytest.approx(PEAK * np.sin(np.pi * 20e-12 / HALF) * 1e3, rel=0.04)
    assert figures["release_fall_ma"] == pytest.approx(PEAK * np.sin(np.pi * 30e-12 / HALF) * 1e3, rel=0.04)


@pytest.mark.parametrize("offsets", [[-35e-12, -10e-12], [-10e-12, -35e-12]])
def test_worst_release_is_picked_in_either_order(tmp_path, offsets):
    figures = run(tmp_path, bench(offsets))
    assert figures["release_rise_ps"] == pytest.approx(-35, rel=0.08)


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "wave.txt", bench([-20e-12]), drop="il")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "measure_release.py"), "--wave", str(path),
                             "--vdd", "1.8", "--start", str(START), "--stop", str(STOP)], capture_output=True, text=True)
    assert result.returncode != 0 and "il" in result.stderr and not result.stdout


def test_switch_that_never_opens_gives_no_figure(tmp_path, capsys):
    wave = bench([-20e-12])
    wave["s3g"] = np.full_like(wave["time"], 3.0)
    assert run(tmp_path, wave) == {}
    assert "0 rise releases in a window of 5 cycles" in capsys.readouterr().err


def test_garbled_wave_fails(tmp_path):
    path = write(tmp_path / "wave.txt", bench([-20e-12]))
    lines = path.read_text().splitlines()
    lines[100] = "0.1 nan 0 0 0"
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "measure_release.py"), "--wave", str(path),
                             "--vdd", "1.8", "--start", str(START), "--stop", str(STOP)], capture_output=True, text=True)
    assert result.returncode != 0 and not result.stdout


def test_dip_while_the_gate_rises_is_no_release(tmp_path):
    wave = bench([0.0])
    # LX rings the drive 40 ps under the threshold 60 ps after each close
    for edge in range(14):
        start = edge * 1e-9 + 200e-12
        dip = (wave["time"] >= start + 60e-12) & (wave["time"] < start + 100e-12)
        wave["s3g"][dip] = wave["out"][dip] + 0.2
    plain = run(tmp_path, bench([0.0]))
    figures = run(tmp_path, wave)
    assert figures["release_rise_ps"] == pytest.approx(plain["release_rise_ps"], abs=1)
    assert figures["release_fall_ps"] == pytest.approx(plain["release_fall_ps"], abs=1)
