#!/usr/bin/env python3
"""Energy per cycle of each block from the energy bench's wave table."""
import argparse

import numpy as np

from measure_clock import (MeasureError, Window, energy_per_cycle, print_figures, read_wave, require,
                           run_defaults)

# figure name, supplies that feed it
BLOCKS = [
    ("s3", ["s3"]),
    ("topup", ["cls"]),
    ("clamp_gates", ["cl"]),
    ("timing", ["tim"]),
    ("delay_line", ["dl"]),
    ("timing_delay", ["tim", "dl"]),
    ("vdda", ["pc", "cmp"]),
]


def supplies():
    names = []
    for _, group in BLOCKS:
        names += [name for name in group if name not in names]
    return names


def block_energies(wave, vdd, cload, window, reservoir):
    time = wave["time"]
    unit = cload * vdd ** 2
    per_supply = {name: energy_per_cycle(time, wave[f"v_{name}"], wave[f"i_{name}"], window)
                  for name in supplies()}
    result = [(f"{figure}_cv2", sum(per_supply[name] for name in group) / unit) for figure, group in BLOCKS]

    # Energy left in C_ER over the window is not spent, and energy taken from it is not free.
    start_level, stop_level = np.interp([window.start, window.stop], time, wave["cer"])
    stored = 0.5 * reservoir * (stop_level ** 2 - start_level ** 2) / window.cycles
    total = sum(per_supply.values()) - stored
    result += [("cer_stored_cv2", stored / unit), ("energy_cv2", total / unit)]
    return result


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wave", default=None)
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--period", type=float, default=2e-9)
    parser.add_argument("--cload", type=float, default=1e-12)
    parser.add_argument("--reservoir", type=float, default=8e-12, help="C_ER, farad")
    options = parser.parse_args(argv)
    run_defaults(parser, options)
    if not (options.vdd > 0 and options.period > 0 and options.cload > 0 and options.reservoir > 0):
        parser.error("vdd, period, cload and reservoir must be positive")
    return options


def figures(options):
    wave = read_wave(options.wave)
    require(wave, [f"{kind}_{name}" for name in supplies() for kind in ("v", "i")] + ["cer"])
    window = Window(wave["time"], options.start, options.stop, options.period)
    return block_energies(wave, options.vdd, options.cload, window, options.reservoir)


def main(argv=None):
    print_figures("measure_energy", figures, arguments(argv))


if __name__ == "__main__":
    main()
