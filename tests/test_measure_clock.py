import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import measure_clock  # noqa: E402

VDD = 1.8
PERIOD = 2e-9
STEP = 2e-12
END = 22e-9
DELAY = 0.5e-9
RISE_FULL = 250e-12  # 20-80 % in 150 ps
FALL_FULL = 200e-12  # 20-80 % in 120 ps
SKEW = 2e-12
PATTERN = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1]
START, STOP, CYCLES = 4.3e-9, 20.3e-9, 8


# SYNTHETIC BENCH

def times():
    return np.arange(0, END + STEP / 2, STEP)


def trapezoid(time, delay=DELAY, rise_full=RISE_FULL, fall_full=FALL_FULL):
    flat = PERIOD / 2 - (rise_full + fall_full) / 2
    points, levels = [0.0], [0.0]
    for start in np.arange(delay, time[-1] + PERIOD, PERIOD):
        points += [start, start + rise_full, start + rise_full + flat, start + rise_full + flat + fall_full]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(time, points, levels)


def rise_instant(cycle, delay=DELAY):
    return delay + cycle * PERIOD + RISE_FULL / 2


def dent(time, centre, depth, width=200e-12):
    """Triangle of the given depth and base centred on the sample nearest an instant."""
    centre = np.round(centre / STEP) * STEP
    return np.interp(time, [centre - width / 2, centre, centre + width / 2], [0, depth, 0])


def data(time):
    points, levels = [0.0], [0.05]
    for cycle in range(int(time[-1] / PERIOD) + 1):
        change = DELAY + cycle * PERIOD + 1.5e-9
        level = 0.05 if PATTERN[(cycle + 1) % len(PATTERN)] else -0.05
        points += [change, change + 20e-12]
        levels += [levels[-1], level]
    return np.interp(time, points, levels)


def decisions(time, clock, data_values, flip=(), latency=150e-12):
    """A slicer that latches sign(d) some time after each rising 50 % crossing of its clock."""
    rises, _ = measure_clock.clock_edges(time, clock, VDD)
    points, levels = [0.0], [0.0]
    for index, rise in enumerate(rises):
        level = VDD if np.interp(rise, time, data_values) > 0 else 0.0
        if index in flip:
            level = VDD - level
        points += [rise + latency, rise + latency + 20e-12]
        levels += [levels[-1], level]
    return np.interp(time, points, levels)


def precharge(time, clock, level=VDD):
    """Lowest precharged node of a slicer: pulled to level while its clock is low, discharged while high."""
    return np.where(clock < VDD / 2, level, 0.0) * np.clip(1.5 - clock / VDD, 0, 1)


def bench(time=None):
    time = times() if time is None else time
    wave = {"time": time, "d": data(time)}
    for k in range(16):
        wave[f"ck{k}"] = trapezoid(time, DELAY + k * SKEW)
        wave[f"q{k}"] = decisions(time, wave[f"ck{k}"], wave["d"])
        wave[f"pre{k}"] = precharge(time, wave[f"ck{k}"])
    wave["ivdd"] = np.full_like(time, 1e-3)
    wave["ivdda"] = np.zeros_like(time)
    wave["vdd_node"] = np.full_like(time, VDD)
    wave["vdda_node"] = np.full_like(time, VDD)
    wave["cer"] = np.full_like(time, VDD / 2)
    wave["out"] = wave["ck0"].copy()
    wave["lx"] = wave["ck0"].copy()
    wave["iload"] = 1e-12 * np.gradient(wave["ck0"], time)
    return wave


def write(path, wave):
    names = list(wave)
    table = np.column_stack([wave[name] for name in names])
    np.savetxt(path, table, fmt="%.9e", header=" ".join(names), comments="")
    return path


def run(tmp_path, wave, *extra, start=START, stop=STOP):
    path = write(tmp_path / "wave.txt", wave)
    arguments = ["--wave", str(path), "--vdd", str(VDD), "--start", str(start), "--stop", str(stop), *extra]
    options = measure_clock.arguments(arguments)
    return dict(measure_clock.figures(options))


def fails(tmp_path, wave_or_text, *extra, start=START, stop=STOP):
    path = tmp_path / "wave.txt"
    if isinstance(wave_or_text, str):
        path.write_text(wave_or_text)
    elif wave_or_text is not None:
        write(path, wave_or_text)
    arguments = ["--wave", str(path), "--vdd", str(VDD), "--start", str(start), "--stop", str(stop), *extra]
    with pytest.raises(SystemExit) as stopped:
        measure_clock.main(arguments)
    assert stopped.value.code not in (0, None)


# EDGES

def test_edges_at_half_supply():
    time = times()
    rises, falls = measure_clock.clock_edges(time, trapezoid(time), VDD)
    assert rises[3] == pytest.approx(rise_instant(3), abs=1e-15)
    assert falls[3] - rises[3] == pytest.approx(PERIOD / 2, abs=1e-15)


def test_ringing_near_half_supply_adds_no_edge():
    time = times()
    clock = trapezoid(time) - dent(time, rise_instant(4) + 400e-12, 0.55 * VDD, 40e-12)
    rises, falls = measure_clock.clock_edges(time, clock, VDD)
    assert len(rises) == len(measure_clock.clock_edges(time, trapezoid(time), VDD)[0])
    assert rises[4] == pytest.approx(rise_instant(4), abs=1e-15)


def test_rise_and_fall_are_not_swapped(tmp_path):
    figures = run(tmp_path, bench())
    assert figures["rise_ps"] == pytest.approx(150, abs=0.05)
    assert figures["fall_ps"] == pytest.approx(120, abs=0.05)


@pytest.mark.parametrize("order", [(2, 9), (9, 2)])
def test_slowest_edges_over_slicers(tmp_path, order):
    wave = bench()
    slower, slow = order
    wave[f"ck{slower}"] = trapezoid(wave["time"], DELAY, rise_full=350e-12, fall_full=300e-12)
    wave[f"ck{slow}"] = trapezoid(wave["time"], DELAY, rise_full=300e-12, fall_full=250e-12)
    figures = run(tmp_path, wave)
    assert figures["rise_ps"] == pytest.approx(210, abs=0.05)
    assert figures["fall_ps"] == pytest.approx(180, abs=0.05)


def test_edge_that_never_reaches_80_percent_is_a_lower_limit():
    time = times()
    clock = np.minimum(trapezoid(time), 0.7 * VDD)
    rises, falls = measure_clock.clock_edges(time, clock, VDD)
    duration, bounded = measure_clock.transition(time, clock, VDD, rises[2], falls[1], falls[2], True)
    assert bounded
    assert duration == pytest.approx(falls[2] - (rises[2] - 0.3 * RISE_FULL), abs=1e-15)


# FLAT TOPS AND BOTTOMS

def test_clean_levels(tmp_path):
    figures = run(tmp_path, bench())
    assert figures["top_frac"] == pytest.approx(1.0, abs=1e-9)
    assert figures["bottom_frac"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", [(5, 11), (11, 5)])
def test_worst_droop_over_slicers(tmp_path, order):
    wave = bench()
    deeper, shallow = order
    time = wave["time"]
    high_centre = rise_instant(5) + PERIOD / 4
    low_centre = rise_instant(6) + 3 * PERIOD / 4
    wave[f"ck{deeper}"] = trapezoid(time) - dent(time, high_centre, 0.10 * VDD) + dent(time, low_centre, 0.04 * VDD)
    wave[f"ck{shallow}"] = trapezoid(time) - dent(time, high_centre, 0.07 * VDD) + dent(time, low_centre, 0.02 * VDD)
    figures = run(tmp_path, wave)
    assert figures["top_frac"] == pytest.approx(0.90, abs=1e-6)
    assert figures["bottom_frac"] == pytest.approx(0.04, abs=1e-6)


def test_droop_outside_middle_window_is_not_judged(tmp_path):
    wave = bench()
    time = wave["time"]
    edge_of_top = rise_instant(5) + 200e-12
    wave["ck3"] = trapezoid(time) - dent(time, edge_of_top, 0.2 * VDD, 80e-12)
    assert run(tmp_path, wave)["top_frac"] == pytest.approx(1.0, abs=1e-9)


# ENERGY

def test_energy_of_known_supply_charge(tmp_path):
    wave = bench()
    time = wave["time"]
    charge, width = 1.5e-12, 100e-12
    points, currents = [0.0], [0.0]
    for start in np.arange(DELAY, END, PERIOD):
        points += [start, start + width / 2, start + width]
        currents += [0.0, 2 * charge / width, 0.0]
    wave["ivdd"] = np.interp(time, points, currents)
    wave["ivdda"] = np.full_like(time, 10e-6)
    figures = run(tmp_path, wave)
    unit = 1e-12 * VDD ** 2
    assert figures["energy_vdd_cv2"] == pytest.approx(charge * VDD / unit, rel=1e-4)
    assert figures["energy_vdda_cv2"] == pytest.approx(10e-6 * VDD * PERIOD / unit, rel=1e-4)
    assert figures["energy_cv2"] == pytest.approx((charge * VDD + 10e-6 * VDD * PERIOD) / unit, rel=1e-4)
    assert figures["power_mw"] == pytest.approx((charge * VDD / PERIOD + 10e-6 * VDD) * 1e3, rel=1e-4)


def test_energy_uses_supply_node_voltage(tmp_path):
    wave = bench()
    wave["vdd_node"] = np.full_like(wave["time"], 1.7)
    figures = run(tmp_path, wave)
    assert figures["energy_cv2"] == pytest.approx(1e-3 * 1.7 * PERIOD / (1e-12 * VDD ** 2), rel=1e-6)


def test_window_rounds_to_whole_cycles():
    window = measure_clock.Window(times(), START, STOP + 0.4 * PERIOD, PERIOD)
    assert window.cycles == CYCLES
    assert window.stop == pytest.approx(STOP, abs=1e-18)


# RESERVOIR

@pytest.mark.parametrize("offset", [-12e-3, 7e-3])
def test_reservoir_offset_and_sign(tmp_path, offset):
    wave = bench()
    time = wave["time"]
    wave["cer"] = VDD / 2 + offset + 0.095 * np.sin(2 * np.pi * time / PERIOD)
    figures = run(tmp_path, wave)
    assert figures["cer_offset_mv"] == pytest.approx(offset * 1e3, abs=0.01)
    assert figures["cer_error_pct"] == pytest.approx(abs(offset) / (VDD / 2) * 100, abs=0.002)


def test_reservoir_uses_last_eight_cycles(tmp_path):
    wave = bench()
    time = wave["time"]
    wave["cer"] = np.where(time < STOP - 8 * PERIOD, 0.5, VDD / 2 + 0.02)
    assert run(tmp_path, wave, start=START - PERIOD)["cer_offset_mv"] == pytest.approx(20, abs=0.01)


# LOAD

def test_load_capacitance(tmp_path):
    wave = bench()
    wave["iload"] = 1.37e-12 * np.gradient(wave["ck0"], wave["time"])
    assert run(tmp_path, wave)["load_pf"] == pytest.approx(1.37, rel=1e-3)


# SLICER DECISIONS

def test_correct_bank_makes_no_error(tmp_path):
    assert run(tmp_path, bench())["slicer_errors"] == 0


def test_slicer_with_wrong_decisions(tmp_path):
    wave = bench()
    first = 2  # rising edge at 4.625 ns is the first in the window
    wave["q6"] = decisions(wave["time"], wave["ck6"], wave["d"], flip={first, first + 3, first + 7})
    wave["q12"] = decisions(wave["time"], wave["ck12"], wave["d"], flip={first - 1, first + 8})
    assert run(tmp_path, wave)["slicer_errors"] == 3


def test_late_decision_is_read_after_the_falling_edge(tmp_path):
    wave = bench()
    wave["q3"] = decisions(wave["time"], wave["ck3"], wave["d"], latency=1.2e-9)
    assert run(tmp_path, wave)["slicer_errors"] == 0


def test_inverted_decisions_all_wrong(tmp_path):
    wave = bench()
    for k in range(16):
        wave[f"q{k}"] = VDD - wave[f"q{k}"]
    assert run(tmp_path, wave)["slicer_errors"] == 16 * CYCLES


def test_phase_short_of_precharge_is_an_error(tmp_path):
    wave = bench()
    time = wave["time"]
    # a clock whose low phases end at 0.35 Vdd leaves the slicer at 0.85 of its supply
    wave["pre7"] = precharge(time, wave["ck7"], 0.85 * VDD)
    wave["pre9"] = precharge(time, wave["ck9"], 0.95 * VDD)
    assert run(tmp_path, wave)["slicer_errors"] == CYCLES


def test_one_low_phase_short_of_precharge(tmp_path):
    wave = bench()
    time = wave["time"]
    # the low phase before the rising edge of cycle 4 only
    short = (time > rise_instant(3) + 500e-12) & (time < rise_instant(4) + 100e-12)
    wave["pre2"] = np.where(short, np.minimum(wave["pre2"], 0.8 * VDD), wave["pre2"])
    assert run(tmp_path, wave)["slicer_errors"] == 1


def test_missing_precharge_column_fails(tmp_path):
    wave = bench()
    del wave["pre11"]
    fails(tmp_path, wave)


def test_missing_phases_count_as_errors():
    wave = bench()
    time = wave["time"]
    window = measure_clock.Window(time, START, STOP, PERIOD)
    clock = np.where((time > 9e-9) & (time < 14e-9), 0.0, wave["ck4"])
    assert measure_clock.decision_errors(time, clock, wave["q4"], wave["d"], VDD, window, wave["pre4"]) == 2


def test_silent_slicer_and_silent_bank():
    wave = bench()
    time = wave["time"]
    window = measure_clock.Window(time, START, STOP, PERIOD)
    silent = np.zeros_like(time)
    assert measure_clock.decision_errors(time, silent, wave["q0"], wave["d"], VDD, window, wave["pre0"]) == CYCLES
    for k in range(16):
        wave[f"ck{k}"] = silent
    assert measure_clock.slicer_errors(wave, VDD, window) == 16 * CYCLES


def test_silent_slicer_counts_and_leaves_edges_unmeasured(tmp_path, capsys):
    wave = bench()
    wave["ck8"] = np.zeros_like(wave["time"])
    figures = run(tmp_path, wave)
    assert figures["slicer_errors"] == CYCLES
    assert "rise_ps" not in figures and "top_frac" not in figures and "load_pf" not in figures
    assert "energy_cv2" in figures
    assert "ck8 has no rising or no falling edge" in capsys.readouterr().err


# WAKE

def steps(time, changes, start=0.0):
    """A logic level that takes each (instant, level) in turn with 50 ps edges."""
    points, levels = [0.0], [start]
    for instant, level in changes:
        points += [instant, instant + 50e-12]
        levels += [levels[-1], level]
    return np.interp(time, points, levels)


def code_columns(wave, changes):
    for bit in range(5):
        wave[f"code{bit}"] = steps(wave["time"], [(instant, VDD * (code >> bit & 1)) for instant, code in changes])


def wake_bench(good_from):
    wave = bench()
    time = wave["time"]
    wave["en"] = np.interp(time, [0, 1e-9, 1.05e-9], [0, 0, VDD])
    wave["run"] = np.interp(time, [0, 3e-9, 3.05e-9], [0, 0, VDD])
    wave["done"] = wave["run"].copy()
    code_columns(wave, [(3e-9, 9)])
    for k in range(16):
        weak = np.minimum(wave[f"ck{k}"], 0.9 * VDD)
        wave[f"ck{k}"] = np.where(time < good_from, weak, wave[f"ck{k}"])
    wave["out"] = wave["ck0"] - dent(time, 0.5e-9, 0.5) - dent(time, 2e-9, 0.2)
    return wave


def test_wake_time(tmp_path):
    cycle = 5
    figures = run(tmp_path, wake_bench(rise_instant(cycle) - 0.3e-9), "--wake")
    assert figures["wake_ns"] == pytest.approx((rise_instant(cycle) - 1.025e-9) * 1e9, abs=1e-4)
    assert figures["out_min_v"] == pytest.approx(-0.2, abs=1e-6)


def test_wake_from_first_phase(tmp_path):
    wave = wake_bench(0)
    wave["run"] = np.full_like(wave["time"], VDD)
    assert run(tmp_path, wave, "--wake")["wake_ns"] == pytest.approx((rise_instant(1) - 1.025e-9) * 1e9, abs=1e-4)


def test_wake_waits_for_edges(tmp_path):
    wave = wake_bench(0)
    wave["run"] = np.full_like(wave["time"], VDD)
    time = wave["time"]
    for k in range(16):
        slow = trapezoid(time, DELAY + k * SKEW, rise_full=450e-12)
        wave[f"ck{k}"] = np.where(time < rise_instant(5) - 0.3e-9, slow, wave[f"ck{k}"])
    assert run(tmp_path, wave, "--wake")["wake_ns"] == pytest.approx((rise_instant(5) - 1.025e-9) * 1e9, abs=1e-4)


def test_wake_waits_for_run(tmp_path):
    wave = wake_bench(0)
    wave["run"] = np.interp(wave["time"], [0, 7.2e-9, 7.25e-9], [0, 0, VDD])
    assert run(tmp_path, wave, "--wake")["wake_ns"] == pytest.approx((rise_instant(4) - 1.025e-9) * 1e9, abs=1e-4)


def test_wake_waits_for_reservoir(tmp_path):
    wave = wake_bench(0)
    time = wave["time"]
    wave["cer"] = np.where(time < 11e-9, VDD / 2 * 0.97, VDD / 2 * 1.01)
    assert run(tmp_path, wave, "--wake")["wake_ns"] == pytest.approx((rise_instant(5) - 1.025e-9) * 1e9, abs=1e-4)
    wave["cer"] = np.where(time < 11e-9, VDD / 2 * 0.97, VDD / 2 * 1.03)
    figures = run(tmp_path, wave, "--wake")
    assert figures["wake_ns"] == pytest.approx((END + 1e-6) * 1e9, abs=1e-6)


def test_wake_never_reached(tmp_path, capsys):
    figures = run(tmp_path, wake_bench(END + 1e-9), "--wake")
    assert figures["wake_ns"] == pytest.approx((END + 1e-6) * 1e9, abs=1e-6)
    assert "record's length" in capsys.readouterr().err


def test_wake_needs_its_columns(tmp_path):
    fails(tmp_path, bench(), "--wake")


@pytest.mark.parametrize("column", ["done", "code3"])
def test_wake_needs_the_logic_outputs(tmp_path, column):
    wave = wake_bench(0)
    del wave[column]
    fails(tmp_path, wave, "--wake")


# DOUBLE WAKE

# en rises at 1.025 ns, falls at 10.025 ns and rises again at 11.025 ns
def double_wake_bench(good_first, good_second, codes=(19, 6)):
    wave = bench()
    time = wave["time"]
    wave["en"] = steps(time, [(1e-9, VDD), (10e-9, 0), (11e-9, VDD)])
    wave["run"] = steps(time, [(2e-9, VDD), (10.5e-9, 0), (12.2e-9, VDD)])
    wave["done"] = steps(time, [(3e-9, VDD), (10.5e-9, 0), (13.1e-9, VDD)])
    code_columns(wave, [(3e-9, codes[0]), (10.5e-9, 0), (13.1e-9, codes[1])])
    weak = (time < good_first) | ((time > 10.5e-9) & (time < good_second))
    for k in range(16):
        wave[f"ck{k}"] = np.where(weak, np.minimum(wave[f"ck{k}"], 0.9 * VDD), wave[f"ck{k}"])
    return wave


@pytest.mark.parametrize("first, second, worst", [(2, 8, 2), (3, 6, 1)])
def test_wake_is_the_worse_of_two(tmp_path, first, second, worst):
    wave = double_wake_bench(rise_instant(first) - 0.3e-9, rise_instant(second) - 0.3e-9)
    figures = run(tmp_path, wave, "--wake")
    wake1 = (rise_instant(first) - 1.025e-9) * 1e9
    wake2 = (rise_instant(second) - 11.025e-9) * 1e9
    assert figures["wake1_ns"] == pytest.approx(wake1, abs=1e-4)
    assert figures["wake2_ns"] == pytest.approx(wake2, abs=1e-4)
    assert figures["wake_ns"] == pytest.approx((wake1, wake2)[worst - 1], abs=1e-4)
    assert wake1 != pytest.approx(wake2, abs=0.5)


# The low phase from 9.625 ns to 10.625 ns ends after en falls, so its raised bottom
# belongs to no wake.
def test_first_wake_ends_at_power_down(tmp_path):
    wave = double_wake_bench(0, 0)
    time = wave["time"]
    for k in range(16):
        wave[f"ck{k}"] = np.where((time > 9.9e-9) & (time < 10.4e-9), np.maximum(wave[f"ck{k}"], 0.1 * VDD),
                                  wave[f"ck{k}"])
    figures = run(tmp_path, wave, "--wake")
    assert figures["wake1_ns"] == pytest.approx((rise_instant(1) - 1.025e-9) * 1e9, abs=1e-4)
    assert figures["wake2_ns"] == pytest.approx((rise_instant(6) - 11.025e-9) * 1e9, abs=1e-4)


def test_second_wake_that_never_settles_fails_the_row(tmp_path, capsys):
    figures = run(tmp_path, double_wake_bench(0, END + 1e-9), "--wake")
    assert figures["wake_ns"] == pytest.approx((END + 1e-6) * 1e9, abs=1e-6)
    assert figures["wake1_ns"] == pytest.approx((rise_instant(1) - 1.025e-9) * 1e9, abs=1e-4)
    assert "wake 2" in capsys.readouterr().err


def test_done_time_and_code_of_each_wake(tmp_path):
    figures = run(tmp_path, double_wake_bench(0, 0), "--wake")
    assert figures["done_wake1_ns"] == pytest.approx(2.0, abs=1e-4)
    assert figures["done_wake2_ns"] == pytest.approx(2.1, abs=1e-4)
    assert figures["code_wake1"] == 19
    assert figures["code_wake2"] == 6


def test_code_is_read_with_its_own_wake(tmp_path):
    figures = run(tmp_path, double_wake_bench(0, 0, codes=(6, 19)), "--wake")
    assert (figures["code_wake1"], figures["code_wake2"]) == (6, 19)


def test_done_that_never_rises_leaves_its_wake_unmeasured(tmp_path, capsys):
    wave = double_wake_bench(0, 0)
    wave["done"] = steps(wave["time"], [(3e-9, VDD), (10.5e-9, 0)])
    figures = run(tmp_path, wave, "--wake")
    assert figures["code_wake1"] == 19
    assert "done_wake2_ns" not in figures and "code_wake2" not in figures
    assert "done never rises in wake 2" in capsys.readouterr().err


def test_code_bit_at_mid_rail_fails(tmp_path):
    wave = double_wake_bench(0, 0)
    wave["code2"] = np.where(wave["time"] > 15e-9, VDD / 2, wave["code2"])
    fails(tmp_path, wave, "--wake")


def test_done_that_falls_within_its_wake_fails(tmp_path):
    wave = double_wake_bench(0, 0)
    wave["done"] = steps(wave["time"], [(3e-9, VDD), (6e-9, 0), (13.1e-9, VDD)])
    fails(tmp_path, wave, "--wake")


# PER-WAKE WINDOWS

LONG_STEP = 10e-12
LONG_END = 61e-9
AFTER_EN = ["--after-en", "4e-9"]
# en rises at 1.025 ns and 31.025 ns; the first window runs from en + 4 ns to the fall of
# en at 29.025 ns, 12 cycles, and the second from DONE at 36.525 ns, taken up to 37.025 ns,
# to 59.025 ns, the last whole cycle of the record, 11 cycles
WINDOW_CYCLES = (12, 11)
# rising edges of the bank in each window, counted from the first at 0.625 ns
WINDOW_PHASES = (range(3, 15), range(18, 29))
SECOND_WAKE = 30e-9


def long_times():
    return np.arange(0, LONG_END + LONG_STEP / 2, LONG_STEP)


def two_wake_bench(done_second=True):
    time = long_times()
    wave = bench(time)
    wave["en"] = steps(time, [(1e-9, VDD), (29e-9, 0), (31e-9, VDD)])
    wave["run"] = steps(time, [(2e-9, VDD), (28.5e-9, 0), (33e-9, VDD)])
    done = [(3e-9, VDD), (29.5e-9, 0)] + ([(36.5e-9, VDD)] if done_second else [])
    wave["done"] = steps(time, done)
    code_columns(wave, [(3e-9, 19), (29.5e-9, 0), (36.5e-9, 6)])
    wave["out"] = wave["ck0"].copy()
    return wave


def run_after_en(tmp_path, wave):
    path = write(tmp_path / "wave.txt", wave)
    options = measure_clock.arguments(["--wave", str(path), "--vdd", str(VDD), *AFTER_EN])
    return dict(measure_clock.figures(options))


def in_wake(time, number):
    return time < SECOND_WAKE if number == 1 else time >= SECOND_WAKE


def first_phase(number):
    return WINDOW_PHASES[number - 1][0]


# Wake "slow" has a slow fall, the higher supply current, C_ER 15 mV low and two wrong
# decisions; wake "dented" a slow rise, a sag of the top and a raised bottom on ck5,
# C_ER 8 mV high and three wrong decisions.
def faulted_bench(slow, dented):
    wave = two_wake_bench()
    time = wave["time"]
    for k in range(16):
        delay = DELAY + k * SKEW
        clock = np.where(in_wake(time, slow), trapezoid(time, delay, fall_full=300e-12), wave[f"ck{k}"])
        wave[f"ck{k}"] = np.where(in_wake(time, dented), trapezoid(time, delay, rise_full=350e-12), clock)

    # the dented wake's high phase is centred 675 ps after its start, its low phase 1675 ps;
    # each dent's deepest point lies on a sample
    start = DELAY + 5 * SKEW + (first_phase(dented) + 5) * PERIOD
    high, low = (np.round((start + offset) / LONG_STEP) * LONG_STEP for offset in (675e-12, 1675e-12))
    wave["ck5"] = wave["ck5"] - dent(time, high, 0.10 * VDD) + dent(time, low, 0.04 * VDD)

    for k in range(16):
        wave[f"pre{k}"] = precharge(time, wave[f"ck{k}"])
        wave[f"q{k}"] = decisions(time, wave[f"ck{k}"], wave["d"])
    # wrong decisions outside the windows, in power-down and before the second window
    flips = {first_phase(slow) + 1, first_phase(slow) + 6, first_phase(dented) + 2, first_phase(dented) + 3,
             first_phase(dented) + 9, 1, 16, 17}
    wave["q3"] = decisions(time, wave["ck3"], wave["d"], flip=flips)

    wave["ivdd"] = np.where(in_wake(time, slow), 1.5e-3, 1e-3)
    wave["cer"] = np.where(in_wake(time, slow), VDD / 2 - 15e-3, VDD / 2 + 8e-3)
    wave["out"] = wave["ck0"].copy()
    return wave


def test_window_of_each_wake(tmp_path):
    wave = two_wake_bench()
    for k in range(16):
        wave[f"q{k}"] = VDD - wave[f"q{k}"]
    figures = run_after_en(tmp_path, wave)
    assert figures["slicer_errors_wake1"] == 16 * WINDOW_CYCLES[0]
    assert figures["slicer_errors_wake2"] == 16 * WINDOW_CYCLES[1]
    assert figures["slicer_errors"] == 16 * sum(WINDOW_CYCLES)


def test_clean_two_wakes(tmp_path):
    figures = run_after_en(tmp_path, two_wake_bench())
    assert figures["slicer_errors"] == 0
    assert figures["rise_ps"] == pytest.approx(150, abs=0.05)
    assert figures["fall_ps"] == pytest.approx(120, abs=0.05)
    assert figures["energy_cv2"] == pytest.approx(1e-3 * VDD * PERIOD / (1e-12 * VDD ** 2), rel=1e-6)
    assert (figures["code_wake1"], figures["code_wake2"]) == (19, 6)
    assert figures["done_wake2_ns"] == pytest.approx(5.5, abs=1e-4)


@pytest.mark.parametrize("slow, dented", [(1, 2), (2, 1)])
def test_worse_wake_sets_each_figure(tmp_path, slow, dented):
    figures = run_after_en(tmp_path, faulted_bench(slow, dented))
    unit = 1e-12 * VDD ** 2
    assert figures["rise_ps"] == pytest.approx(210, abs=0.05)
    assert figures["fall_ps"] == pytest.approx(180, abs=0.05)
    assert figures["top_frac"] == pytest.approx(0.90, abs=1e-6)
    assert figures["bottom_frac"] == pytest.approx(0.04, abs=1e-6)
    assert figures["slicer_errors"] == 5
    assert figures["energy_cv2"] == pytest.approx(1.5e-3 * VDD * PERIOD / unit, rel=1e-6)
    assert figures["power_mw"] == pytest.approx(1.5 * VDD, rel=1e-6)
    assert figures["cer_offset_mv"] == pytest.approx(-15, abs=0.01)
    assert figures["cer_error_pct"] == pytest.approx(15e-3 / (VDD / 2) * 100, abs=1e-3)

    assert figures[f"rise_ps_wake{slow}"] == pytest.approx(150, abs=0.05)
    assert figures[f"rise_ps_wake{dented}"] == pytest.approx(210, abs=0.05)
    assert figures[f"fall_ps_wake{slow}"] == pytest.approx(180, abs=0.05)
    assert figures[f"fall_ps_wake{dented}"] == pytest.approx(120, abs=0.05)
    assert figures[f"top_frac_wake{slow}"] == pytest.approx(1.0, abs=1e-9)
    assert figures[f"top_frac_wake{dented}"] == pytest.approx(0.90, abs=1e-6)
    assert figures[f"slicer_errors_wake{slow}"] == 2
    assert figures[f"slicer_errors_wake{dented}"] == 3
    assert figures[f"energy_cv2_wake{dented}"] == pytest.approx(1e-3 * VDD * PERIOD / unit, rel=1e-6)
    assert figures[f"cer_offset_mv_wake{dented}"] == pytest.approx(8, abs=0.01)


def test_wake_without_done_leaves_the_rows_unmeasured(tmp_path, capsys):
    figures = run_after_en(tmp_path, two_wake_bench(done_second=False))
    for name in ("slicer_errors", "rise_ps", "top_frac", "energy_cv2", "cer_error_pct", "load_pf"):
        assert name not in figures
        assert f"{name}_wake1" in figures
        assert f"{name}_wake2" not in figures
    assert "wake_ns" in figures and "code_wake1" in figures and "code_wake2" not in figures
    assert "wake 2 has no rise of done" in capsys.readouterr().err


def test_after_en_needs_the_logic_outputs(tmp_path):
    wave = two_wake_bench()
    del wave["done"]
    path = write(tmp_path / "wave.txt", wave)
    with pytest.raises(SystemExit) as stopped:
        measure_clock.main(["--wave", str(path), "--vdd", str(VDD), *AFTER_EN])
    assert stopped.value.code not in (0, None)


def test_after_en_on_a_garbled_file(tmp_path):
    text = write(tmp_path / "good.txt", two_wake_bench()).read_text().splitlines()
    text[2000] = text[2000].replace("e", "x", 1)
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(text))
    with pytest.raises(SystemExit) as stopped:
        measure_clock.main(["--wave", str(path), "--vdd", str(VDD), *AFTER_EN])
    assert stopped.value.code not in (0, None)


def test_after_en_replaces_the_window(tmp_path):
    path = write(tmp_path / "wave.txt", two_wake_bench())
    with pytest.raises(SystemExit):
        measure_clock.arguments(["--wave", str(path), "--vdd", str(VDD), *AFTER_EN, "--start", "5e-9"])
    with pytest.raises(SystemExit):
        measure_clock.arguments(["--wave", str(path), "--vdd", str(VDD), "--start", "5e-9"])


# BAD INPUT

def test_missing_file(tmp_path):
    fails(tmp_path, None)


def test_missing_column(tmp_path):
    wave = bench()
    del wave["q7"]
    fails(tmp_path, wave)


def test_garbled_row(tmp_path):
    text = write(tmp_path / "good.txt", bench()).read_text().splitlines()
    text[500] = text[500].replace("e", "x", 1)
    fails(tmp_path, "\n".join(text))


def test_short_row(tmp_path):
    text = write(tmp_path / "good.txt", bench()).read_text().splitlines()
    text[500] = text[500].rsplit(" ", 1)[0]
    fails(tmp_path, "\n".join(text))


def test_not_a_number(tmp_path):
    wave = bench()
    wave["ivdd"][700] = np.nan
    fails(tmp_path, wave)


def test_header_alone(tmp_path):
    fails(tmp_path, "time ck0\n")


@pytest.mark.parametrize("start, stop", [(-1e-9, 10e-9), (10e-9, 30e-9), (10e-9, 10.5e-9)])
def test_window_outside_record(tmp_path, start, stop):
    fails(tmp_path, bench(), start=start, stop=stop)


def test_clock_stuck_high_is_a_silent_bank(tmp_path):
    wave = bench()
    for k in range(16):
        wave[f"ck{k}"] = np.full_like(wave["time"], VDD)
    figures = run(tmp_path, wave)
    assert figures["slicer_errors"] == 16 * CYCLES
    assert "rise_ps" not in figures and "fall_ps" not in figures


def test_record_ending_before_last_decision(tmp_path):
    wave = bench()
    keep = wave["time"] <= 19.9e-9
    fails(tmp_path, {name: values[keep] for name, values in wave.items()}, start=3.9e-9, stop=19.9e-9)


def test_environment_defaults_and_exit_status(tmp_path):
    write(tmp_path / "wave.txt", bench())
    script = str(ROOT / "tools" / "measure_clock.py")
    window = ["--start", str(START), "--stop", str(STOP)]
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    done = subprocess.run([sys.executable, script, *window], env=environment, capture_output=True, text=True)
    assert done.returncode == 0
    assert "energy_cv2 = 1.11111" in done.stdout
    del environment["SIGNOFF_VDD"]
    done = subprocess.run([sys.executable, script, *window], env=environment, capture_output=True, text=True)
    assert done.returncode != 0 and not done.stdout
