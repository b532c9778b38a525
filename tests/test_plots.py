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


import plot_corners  # noqa: E402
import plot_wake  # noqa: E402


def write_wake(path, code=13):
    time = np.linspace(0, 250e-9, 501)
    columns = {"time": time, "en": 1.8 * (time > 5e-9), "cer": 0.9 * (1 - np.exp(-time / 20e-9)),
               "out": 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * 500e6 * time)),
               "done": 1.8 * (time > 160e-9)}
    for bit in range(5):
        columns[f"code{bit}"] = 1.8 * ((code >> bit) & 1) * (time > 160e-9)
    names = list(columns)
    rows = [" ".join(names)] + [" ".join(f"{columns[name][index]:.6e}" for name in names)
                                for index in range(len(time))]
    path.write_text("\n".join(rows) + "\n")


def test_wake_code_is_read_from_its_bits_lsb_first(tmp_path):
    write_wake(tmp_path / "wave.txt", code=13)
    wave = plot_wake.read_wave(tmp_path / "wave.txt")
    trace = plot_wake.code_trace(wave, 1.8)
    assert trace[0] == 0 and trace[-1] == 13
    assert plot_wake.main([str(tmp_path / "wave.txt"), str(tmp_path / "wake.png")]) == 0
    assert (tmp_path / "wake.png").stat().st_size > 1000


def test_wake_plot_past_the_record_fails(tmp_path):
    write_wake(tmp_path / "wave.txt")
    assert plot_wake.main([str(tmp_path / "wave.txt"), str(tmp_path / "wake.png"), "--stop", "300e-9"]) == 1


def write_values(path, energies, inverter="1.18"):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"energy,{corner},{value},C_L Vdd^2,schematic" for corner, value in energies.items()]
    if inverter is not None:
        lines.append(f"inverter,tt,{inverter},C_L Vdd^2,schematic")
    path.write_text("\n".join(lines) + "\n")


def test_corners_are_read_in_corner_order(tmp_path, capsys):
    write_values(tmp_path / "values.csv", {"ff_hot": 1.9, "tt": 1.5, "ss_hot": 1.8, "ss_cold": 1.6})
    energies, inverter = plot_corners.figures(plot_corners.read_values(tmp_path / "values.csv"))
    assert energies == [1.5, 1.6, 1.8, 1.9] and inverter == 1.18
    assert plot_corners.main([str(tmp_path / "values.csv"), str(tmp_path / "corners.png")]) == 0
    assert "tt: 1.500 C_L Vdd^2, 1.27 of the inverter" in capsys.readouterr().out


def test_corners_with_a_missing_corner_or_inverter_fail(tmp_path):
    write_values(tmp_path / "values.csv", {"tt": 1.5, "ss_cold": 1.6, "ss_hot": 1.8})
    assert plot_corners.main([str(tmp_path / "values.csv"), str(tmp_path / "corners.png")]) == 1
    write_values(tmp_path / "values.csv", {"tt": 1.5, "ss_cold": 1.6, "ss_hot": 1.8, "ff_hot": 1.9},
                 inverter=None)
    assert plot_corners.main([str(tmp_path / "values.csv"), str(tmp_path / "corners.png")]) == 1


def test_corners_with_a_garbled_value_fail(tmp_path):
    write_values(tmp_path / "values.csv", {"tt": "1,5", "ss_cold": 1.6, "ss_hot": 1.8, "ff_hot": 1.9})
    assert plot_corners.main([str(tmp_path / "values.csv"), str(tmp_path / "corners.png")]) == 1
    assert plot_corners.main([str(tmp_path / "absent.csv"), str(tmp_path / "corners.png")]) == 1
