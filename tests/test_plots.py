import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import plot_clock  # noqa: E402
import plot_sweep  # noqa: E402


def write_run(folder, code, energy, text=None):
    run = folder / f"tt_code_{code}.0"
    run.mkdir(parents=True)
    lines = text or (f"slicer_errors = 0\nrise_ps = {200 + code}\nfall_ps = {210 + code}\n"
                     f"top_frac = 0.96\nbottom_frac = 0.01\nenergy_cv2 = {energy}\n")
    (run / "post.log").write_text("note: a line that is no figure\n" + lines)


def test_sweep_is_read_in_code_order_and_lowest_energy_found(tmp_path, capsys):
    write_run(tmp_path, 12, 2.4)
    write_run(tmp_path, 2, 2.6)
    write_run(tmp_path, 8, 2.2)
    rows = plot_sweep.read_sweep(tmp_path)
    assert [code for code, _ in rows] == [2, 8, 12]
    assert rows[1][1]["energy_cv2"] == 2.2 and rows[2][1]["rise_ps"] == 212
    assert plot_sweep.main([str(tmp_path), str(tmp_path / "sweep.png")]) == 0
    assert "lowest energy at code 8" in capsys.readouterr().out
    assert (tmp_path / "sweep.png").stat().st_size > 1000


def test_sweep_with_a_missing_figure_fails(tmp_path):
    write_run(tmp_path, 2, 2.6)
    write_run(tmp_path, 4, 2.6, text="slicer_errors = 0\nrise_ps = 200\n")
    assert plot_sweep.main([str(tmp_path), str(tmp_path / "sweep.png")]) == 1


def test_sweep_with_a_garbled_figure_fails(tmp_path):
    write_run(tmp_path, 2, 2.6)
    write_run(tmp_path, 4, "nonsense")
    with pytest.raises(plot_sweep.SweepError):
        plot_sweep.read_sweep(tmp_path)


def test_empty_sweep_fails(tmp_path):
    assert plot_sweep.main([str(tmp_path), str(tmp_path / "sweep.png")]) == 1


def clock_wave(path, end=10e-9):
    time = np.arange(0, end, 5e-12)
    clock = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * time / 2e-9))
    columns = {"time": time, "ck0": clock, "ck15": clock, "out": clock, "lx": clock,
               "cer": np.full_like(time, 0.9), "ivdd": np.full_like(time, 1e-3)}
    path.write_text(" ".join(columns) + "\n" + "\n".join(
        " ".join(f"{columns[name][k]:.6e}" for name in columns) for k in range(len(time))))


def test_clock_plot_is_written(tmp_path):
    clock_wave(tmp_path / "wave.txt")
    assert plot_clock.main([str(tmp_path / "wave.txt"), str(tmp_path / "clock.png"), "--start", "2e-9"]) == 0
    assert (tmp_path / "clock.png").stat().st_size > 1000


def test_clock_plot_window_outside_record_fails(tmp_path):
    clock_wave(tmp_path / "wave.txt")
    assert plot_clock.main([str(tmp_path / "wave.txt"), str(tmp_path / "clock.png"), "--start", "8e-9"]) == 1


def test_clock_plot_without_its_columns_fails(tmp_path):
    (tmp_path / "wave.txt").write_text("time ck0\n0 0\n1e-12 0\n2e-12 0\n")
    assert plot_clock.main([str(tmp_path / "wave.txt"), str(tmp_path / "clock.png")]) == 1
