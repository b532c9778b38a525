import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import calibration, energy, parameters, spice
from .calibration import noise_estimate_mv
from .search import curve_text
from .energy import ModelError
from .spice import ROOT, SimulationError

# two simulations at once on the shared machine
WORKERS = 2
TIMING_CODE = 22
HANDSET_WINDOW = ("10e-9", "28e-9")
COMPARATOR = re.compile(r"^\.subckt\s+comparator\s+([^\n]*)$(.*?)^\.ends\b[^\n]*$", re.IGNORECASE | re.MULTILINE | re.DOTALL)

BLOCKS = {
    "timing": ("bench/blocks/timing.sp", ["rise_s2_open_ps", "rise_s3_on_ps", "rise_s3_off_ps", "rise_s1_close_ps",
                                          "fall_s1_open_ps", "fall_s3_on_ps", "fall_s3_off_ps", "fall_s2_close_ps",
                                          "timing_pj", "line_pj"]),
    "out_load": ("bench/blocks/out_load.sp", ["c_out_ff", "r_s1_ohm", "r_s2_ohm", "comparator_off_ua"]),
    "precharge": ("bench/blocks/precharge.sp", ["hold_ua", "tau_hold_ns", "cer_error_pct"]),
    "load": ("bench/load/load_cap.sp", ["load_pf"]),
    "comparator_noise": ("bench/blocks/comparator_noise.sp", ["hold_capacitance_ff", "input_noise_density_nv"]),
    "power_path": ("bench/blocks/power_path.sp", ["r_peak_rise_ohm", "r_peak_fall_ohm", "close_lag_rise_ps",
                                                  "release_lag_rise_ps", "close_lag_fall_ps", "release_lag_fall_ps",
                                                  "s1_close_lag_ps", "s2_close_lag_ps", "s1_open_lag_ps",
                                                  "s2_open_lag_ps", "s3_charge_pc", "clamp_charge_pc", "topup_pj"]),
}
# the power path bench takes its command edges from the timing bench
EDGES = ["rise_s2_open", "rise_s3_on", "rise_s3_off", "rise_s1_close", "fall_s1_open", "fall_s3_on", "fall_s3_off",
         "fall_s2_close"]


class Run:
    def __init__(self, folder, header, netlist, vdd, temp):
        self.folder, self.header, self.netlist, self.vdd, self.temp = Path(folder), header, netlist, vdd, temp

    def deck(self, template, values=None, includes=()):
        return spice.prepare((ROOT / template).read_text(), self.header, self.netlist, self.vdd, values, includes)

    def block(self, name, values=None, includes=()):
        template, names = BLOCKS[name]
        log = spice.run(self.deck(template, values, includes), self.folder / name, name)
        return spice.figures(log, names, f"{name} bench")

    def line(self):
        log = spice.run(self.deck("bench/blocks/delay_line.sp"), self.folder / "delay_line", "delay_line")
        return parameters.line_codes(log, "delay_line bench")


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError("not set: " + ", ".join(missing))
    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise ModelError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
    return Run(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, temp)


# The noise bench drives the hold nodes and holds the StrongARM outputs, so it takes the
# configured comparator with those nets brought out as ports.
def open_comparator(netlist_text):
    match = COMPARATOR.search(netlist_text)
    if not match:
        raise ModelError("the netlist holds no comparator subcircuit")
    body = match.group(2)
    for net in ("a", "b", "oa", "ob"):
        if not re.search(rf"\s{net}\s", body, re.IGNORECASE):
            raise ModelError(f"the comparator has no net {net}")
    return f".subckt comparator_open {match.group(1).strip()} a b oa ob{body}.ends comparator_open\n"


# BLOCK BENCHES

def measure_blocks(run):
    opened = run.folder / "comparator_open.spice"
    opened.write_text(open_comparator(Path(run.netlist).read_text()))
    values = {"vdd": run.vdd, "temp": run.temp, "timing_code": TIMING_CODE, "r_bank_ohm": parameters.bank_resistance()}
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(run.line), pool.submit(run.block, "timing", {"code": TIMING_CODE})]
        jobs += [pool.submit(run.block, name) for name in ("out_load", "precharge", "load")]
        jobs.append(pool.submit(run.block, "comparator_noise", None, [opened]))
        results = [job.result() for job in jobs]
    for result in results:
        values.update(result)
    edges = {name: f"{values[name + '_ps']:.6g}p" for name in EDGES}
    values.update(run.block("power_path", edges))
    return values


# MODEL

def predict(values, offset):
    ledger = energy.ledger(values)
    curve = 1e3 * energy.search_difference(values)
    code_offset = parameters.code_offset()
    mean = calibration.decision_offset(offset["offset_mean_mv"])
    code = int(calibration.search(curve, mean, None, code_offset)[0])
    noise = noise_estimate_mv(values)
    miss, _ = calibration.misses(curve, ledger["total"], mean, offset["offset_sigma_mv"], noise, code_offset)
    return {"ledger": ledger, "curve": curve, "code": code, "optimum": calibration.optimum(ledger["total"]),
            "miss": miss, "noise": noise, "release": energy.release_error(values, [code])[0]}


# WHOLE DRIVER

def handset_energy(run, code):
    folder = run.folder / "handset"
    text = run.deck("bench/handset.sp", {"code": code})
    # the device-voltage check is the handset row's; only the energy counts here
    text = "\n".join(line for line in text.splitlines() if "build/stress/" not in line) + "\n"
    wave = folder / "wave.txt"
    if wave.exists():
        wave.unlink()
    spice.run(text, folder, "handset")
    if not wave.exists():
        raise SimulationError(f"the handset run wrote no {wave}")
    measured = subprocess.run([sys.executable, str(ROOT / "tools" / "measure_clock.py"), "--wave", str(wave),
                               "--vdd", str(run.vdd), "--start", HANDSET_WINDOW[0], "--stop", HANDSET_WINDOW[1]],
                              capture_output=True, text=True)
    (folder / "measure.log").write_text(measured.stdout + measured.stderr)
    if measured.returncode != 0:
        raise SimulationError(f"measure_clock failed on the handset run: {measured.stderr.strip()}")
    return spice.figures(measured.stdout, ["energy_cv2", "slicer_errors"], "measure_clock")


def report(values, result, transistors, corner):
    ledger = result["ledger"]
    code = result["code"]
    model = ledger["total"][code]
    error = abs(model - transistors["energy_cv2"]) / transistors["energy_cv2"] * 100
    lines = [f"model at {corner}, code {code}: " + ", ".join(f"{name} {ledger[name][code]:.3f}"
                                                             for name in ("topup", "s3", "clamp_gates",
                                                                          "timing_delay", "vdda"))]
    lines.append(f"model release against the current zero at code {code}: {result['release'] * 1e12:.1f} ps")
    lines.append("comparator noise (an estimate from .noise, integration-phase operating point): "
                 f"{result['noise']:.3f} mV")
    lines += [f"energy_error_pct = {error:.6g}",
              f"model_energy_cv2 = {model:.6g}",
              f"transistor_energy_cv2 = {transistors['energy_cv2']:.6g}",
              f"model_code = {code}",
              f"optimum_code = {result['optimum']}",
              f"cal_miss_lsb = {result['miss']}",
              f"noise_estimate_mv = {result['noise']:.6g}",
              f"handset_slicer_errors = {transistors['slicer_errors']:.6g}"]
    return lines


def save(run, values, offset, corner):
    comments = ["Generated by python3 -m model.bench, the model bench of signoff/sadrim.toml: the figures of its",
                "block benches, with the drawn blocks extracted and the others on their schematics. The noise",
                "figures are an estimate from .noise at the integration-phase operating point.",
                f"corner {corner}"]
    parameters.write(run.folder / "parameters.txt", values, comments)
    (run.folder / "search_curve.txt").write_text(curve_text(values, offset, f"the model bench at {corner}"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model of the driver's energy and calibration against its "
                                                 "block benches, and a whole-driver run at the model's code.")
    parser.add_argument("--offset", type=Path, default=parameters.OFFSET_FILE,
                        help="comparator offset parameters, from tools/offset_parameters.py")
    options = parser.parse_args(argv)
    try:
        run = environment()
        offset = parameters.read(options.offset)
        energy.require(offset, ["offset_mean_mv", "offset_sigma_mv"])
        values = measure_blocks(run)
        result = predict(values, offset)
        save(run, values, offset, os.environ["SIGNOFF_CORNER"])
        transistors = handset_energy(run, result["code"])
        for line in report(values, result, transistors, os.environ["SIGNOFF_CORNER"]):
            print(line)
    except (ModelError, SimulationError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
