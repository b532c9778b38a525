import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT))

from model import calibration, energy, parameters, resonance, spice  # noqa: E402
from model.bench import open_comparator  # noqa: E402
from model.energy import ModelError  # noqa: E402

VDD = 1.8
L = 20e-9
C = 1e-12


def path(**changes):
    values = dict(vdd=VDD, c_out=C, inductance=L, r_inductor=0.0, r_bank=0.0, c_reservoir=1e-6, r_s3_rise=10.0,
                  r_s3_fall=10.0, r_s1=20.0, r_s2=20.0, tau_hold=1e-6, hold_level=VDD / 2)
    values.update(changes)
    return resonance.PowerPath(**values)


# CLOSED FORMS AND THE PATH

def test_peak_of_a_free_edge_matches_the_closed_form():
    for resistance in (10.0, 40.0):
        times, outs, _ = resonance.free_edge(path(), 0.0, 0.0, np.array([np.inf]), stop=1e-9, r_s3=resistance)
        expected = resonance.peak_closed_form(VDD, resistance, C, L)
        assert outs[:, 0].max() == pytest.approx(expected, rel=2e-3)


def test_light_damping_limit():
    resistance = 2.0
    alpha = np.pi / 2 * resistance * np.sqrt(C / L)
    assert resonance.peak_closed_form(VDD, resistance, C, L) == pytest.approx(VDD / 2 * (1 + np.exp(-alpha)),
                                                                              rel=1e-4)
    assert resonance.peak_closed_form(VDD, 40.0, C, L) < resonance.peak_closed_form(VDD, 10.0, C, L)


def test_early_release_leaves_the_peak_by_one_minus_cosine():
    half = resonance.half_period(C, L)
    early = 60e-12
    times, outs, _ = resonance.free_edge(path(r_s3_rise=1e-3), 0.0, 0.0, np.array([half - early]), stop=1e-9)
    drop = VDD - outs[-1, 0]
    assert drop == pytest.approx(resonance.peak_deviation(VDD, C, L, early), rel=0.02)
    assert drop > 0


def test_clamps_alone_take_c_vdd_squared_a_cycle():
    never = (np.array([0.0]), np.array([0.0]))
    windows = resonance.Windows(s3_rise=never, s3_fall=never, s1=(0.0, 1e-9), s2=(1e-9, 2e-9))
    topup, _ = resonance.run_cycles(path(), windows, 2e-9, 2)
    assert topup[0] == pytest.approx(C * VDD ** 2, rel=0.01)


def test_resonance_saves_against_the_clamps_alone():
    half = resonance.half_period(C, L)
    never = (np.array([0.0]), np.array([0.0]))
    clamps = resonance.Windows(s3_rise=never, s3_fall=never, s1=(half, 1e-9), s2=(1e-9 + half, 2e-9))
    resonant = resonance.Windows(s3_rise=(np.array([0.0]), np.array([half])),
                                 s3_fall=(np.array([1e-9]), np.array([1e-9 + half])),
                                 s1=(half, 1e-9), s2=(1e-9 + half, 2e-9))
    alone, _ = resonance.run_cycles(path(), clamps, 2e-9, 4)
    swung, _ = resonance.run_cycles(path(), resonant, 2e-9, 4)
    # a resonant swing to 1 - e^-alpha of the rail leaves about that share for S1
    assert swung[0] < 0.25 * alone[0]


def test_current_zero_is_found_in_each_column():
    times = np.linspace(0, 1e-9, 1001)
    currents = np.stack([np.sin(np.pi * times / 4e-10), -np.sin(np.pi * times / 6e-10)], axis=1)
    zeros = resonance.current_zero(times, currents, 0.0)
    assert zeros == pytest.approx([4e-10, 6e-10], rel=1e-3)


# CALIBRATION

def falling_curve(crossing):
    return crossing - np.arange(energy.CODES, dtype=float)


def test_search_finds_the_crossing_and_subtracts_the_offset():
    assert calibration.search(falling_curve(15.5), 0.0)[0] == 15
    assert calibration.search(falling_curve(15.5), 0.0, code_offset=4)[0] == 11
    assert calibration.search(falling_curve(2.5), 0.0, code_offset=4)[0] == 0


def test_positive_comparator_offset_ends_lower():
    assert calibration.search(falling_curve(15.5), 3.0)[0] == 12
    assert calibration.search(falling_curve(15.5), -3.0)[0] == 18


def test_optimum_in_both_orders():
    energy_curve = np.linspace(2.0, 1.0, energy.CODES)
    assert calibration.optimum(energy_curve) == energy.CODES - 1
    assert calibration.optimum(energy_curve[::-1]) == 0


def test_misses_take_the_largest_distance_on_either_side():
    curve = falling_curve(15.5)
    below = np.abs(np.arange(energy.CODES) - 20.0)
    above = np.abs(np.arange(energy.CODES) - 10.0)
    assert calibration.misses(curve, below, 0.0, 0.0, 0.0, 0)[0] == 5
    assert calibration.misses(curve, above, 0.0, 0.0, 0.0, 0)[0] == 5
    spread, codes = calibration.misses(curve, below, 0.0, 3.0, 0.0, 0)
    assert spread == int(np.max(np.abs(codes - 20)))
    assert codes.min() < 15 < codes.max()


def test_search_refuses_a_short_curve():
    with pytest.raises(ModelError):
        calibration.search(np.zeros(16), 0.0)


def test_noise_estimate_adds_in_power():
    values = {"input_noise_density_nv": 10.0, "hold_capacitance_ff": 1e12, "temp": 27.0}
    band = 1 / (2 * calibration.INTEGRATION_WINDOW)
    assert calibration.noise_estimate_mv(values) == pytest.approx(1e3 * 10e-9 * np.sqrt(band), rel=1e-6)
    values = {"input_noise_density_nv": 0.0, "hold_capacitance_ff": 100.0, "temp": 27.0}
    sampled = np.sqrt(2 * 1.380649e-23 * 300.15 / 100e-15)
    assert calibration.noise_estimate_mv(values) == pytest.approx(1e3 * sampled, rel=1e-6)


# TIMING FROM THE BENCHES

def timing_values():
    values = parameters.line_codes((CASES / "line.log").read_text(), "line.log")
    values.update(timing_code=14, rise_s2_open_ps=500, rise_s3_on_ps=650, rise_s3_off_ps=1050, rise_s1_close_ps=750,
                  fall_s1_open_ps=430, fall_s3_on_ps=550, fall_s3_off_ps=1070, fall_s2_close_ps=900)
    return values


def test_release_moves_with_the_line_and_not_the_start():
    edges = energy.command_edges(timing_values(), np.array([14, 16]))
    assert edges["rise_s3_off"] == pytest.approx(np.array([1050, 1084]) * 1e-12)
    assert edges["fall_s3_off"] == pytest.approx(np.array([1070, 1104]) * 1e-12)
    assert edges["rise_s3_on"] == pytest.approx(650e-12)
    assert edges["rise_s1_close"] == pytest.approx(np.array([750, 784]) * 1e-12)


def test_missing_line_code_fails():
    with pytest.raises(ModelError, match="code 7"):
        parameters.line_codes((CASES / "line_missing_code.log").read_text(), "line_missing_code.log")
    with pytest.raises(ModelError):
        energy.command_edges({k: v for k, v in timing_values().items() if k != "line_rise_ps_3"}, [3])


def test_garbled_line_log_fails():
    with pytest.raises(ModelError):
        parameters.line_codes((CASES / "line_garbled.log").read_text(), "line_garbled.log")


# FILES AND BENCH OUTPUT

@pytest.mark.parametrize("name", ["parameters_garbled.txt", "parameters_not_number.txt", "parameters_twice.txt",
                                  "no_such_file.txt"])
def test_bad_parameter_files_fail(name):
    with pytest.raises(ModelError):
        parameters.read(CASES / name)


def test_parameter_file_round_trip(tmp_path):
    parameters.write(tmp_path / "p.txt", {"vdd": 1.71, "load_pf": 0.99}, ["generated", "corner ss_hot"])
    assert parameters.read(tmp_path / "p.txt") == {"vdd": 1.71, "load_pf": 0.99}
    assert parameters.corner_of(tmp_path / "p.txt") == "ss_hot"


def test_bench_figures_missing_or_garbled_fail():
    with pytest.raises(spice.SimulationError, match="energy_cv2"):
        spice.figures((CASES / "handset_no_energy.log").read_text(), ["energy_cv2"], "handset")
    with pytest.raises(spice.SimulationError):
        spice.figures((CASES / "handset_garbled.log").read_text(), ["energy_cv2"], "handset")
    assert spice.figures("a = 1\nenergy_cv2 = 1.65\n", ["energy_cv2"], "x") == {"energy_cv2": 1.65}


def test_deck_takes_the_header_netlist_and_corner_supply():
    netlist = CASES / "netlist_comparator.spice"
    text = spice.prepare((CASES / "deck.sp").read_text(), "/h/header.spice", str(netlist), 1.71, {"code": 12})
    lines = text.splitlines()
    assert ".include /h/header.spice" in lines and f".include {netlist}" in lines
    assert not any("circuit/clamp.spice" in line for line in lines)
    assert f".include {ROOT / 'circuit' / 'sadrim.spice'}" in lines
    assert lines[-3:] == [".param code=12", ".param vdd=1.71", ".end"]


def test_comparator_is_opened_or_refused():
    opened = open_comparator((CASES / "netlist_comparator.spice").read_text())
    assert opened.splitlines()[0].endswith("VSS a b oa ob")
    assert "clamp" not in opened
    with pytest.raises(ModelError):
        open_comparator((CASES / "netlist_no_comparator.spice").read_text())


def test_bank_resistance_and_code_offset(tmp_path):
    assert parameters.bank_resistance() == pytest.approx(16 * 0.24 / 3)
    assert parameters.code_offset() == 8
    (tmp_path / "cal.sv").write_text("module m; endmodule\n")
    with pytest.raises(ModelError):
        parameters.code_offset(tmp_path / "cal.sv")


# COMMANDS

def test_bench_without_its_environment_fails():
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_search_curve_from_the_committed_parameters(tmp_path):
    curve = tmp_path / "curve.txt"
    result = subprocess.run([sys.executable, "-m", "model.search", "--corner", "tt", "--curve", str(curve)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    items = [line.split() for line in curve.read_text().splitlines() if not line.startswith("#")]
    assert [item[:2] for item in items[:32]] == [["code", str(n)] for n in range(32)]
    assert [item[0] for item in items[32:]] == ["offset_mean_mV", "offset_sigma_mV", "noise_sigma_mV"]
    differences = [float(item[2]) for item in items[:32]]
    assert differences[31] < 0 < differences[0]


def test_search_refuses_garbled_or_foreign_parameters(tmp_path):
    for extra in (["--parameters", str(CASES / "parameters_garbled.txt")], ["--corner", "ss_hot"]):
        arguments = ["--corner", "tt", "--curve", str(tmp_path / "c.txt")] + extra
        if "--corner" in extra:
            arguments = arguments[2:]
        result = subprocess.run([sys.executable, "-m", "model.search"] + arguments, cwd=ROOT, capture_output=True,
                                text=True)
        assert result.returncode != 0


def test_decision_offset_reverses_the_comparators_sign():
    curve = np.linspace(50.0, -50.0, 32)
    codes = [int(calibration.search(curve, calibration.decision_offset(mean))[0]) for mean in (-20.0, 0.0, 20.0)]
    assert calibration.decision_offset(11.8) == -11.8
    assert codes[0] < codes[1] < codes[2]
    assert codes[1] in (15, 16)
