#!/usr/bin/env python3
"""Inductor current at each S3 release and the release's time from the current zero."""
import argparse
import sys

import numpy as np

from measure_clock import MeasureError, Window, print_figures, read_wave, require, run_defaults

# gate drive of the main NMOS over the lower of its channel ends at which it counts as open
GATE_OFF = 0.45
# a dip of the drive under GATE_OFF counts as a release only if the switch then stays open
# this long: LX ringing from the last release can pull the drive under it while the gate rises
MIN_OPEN = 100e-12
# a zero crossing of the inductor current this long before a release belongs to its own half-cycle
ZERO_SEARCH = 150e-12
# the slope of a current still flowing at the release is taken over this span before it
SLOPE_SPAN = 20e-12


def note(text):
    print(f"note: {text}", file=sys.stderr)


def releases(time, drive):
    index = np.nonzero((drive[:-1] >= GATE_OFF) & (drive[1:] < GATE_OFF))[0]
    step = drive[index + 1] - drive[index]
    instants = time[index] + (GATE_OFF - drive[index]) / step * (time[index + 1] - time[index])
    closes = time[1:][(drive[:-1] < GATE_OFF) & (drive[1:] >= GATE_OFF)]
    following = np.searchsorted(closes, instants)
    reopen = np.append(closes, np.inf)[following]
    return instants[reopen - instants >= MIN_OPEN]


# Positive: the release came after the current zero (late); negative: before it (early).
def time_from_zero(time, current, instant):
    first = np.searchsorted(time, instant - ZERO_SEARCH)
    last = min(np.searchsorted(time, instant) + 1, len(time))
    index = np.arange(first, last)
    at_release = float(np.interp(instant, time, current))
    flips = index[:-1][current[index[:-1]] * current[index[1:]] < 0]
    zeros = time[flips] - current[flips] / (current[flips + 1] - current[flips]) * (time[flips + 1] - time[flips])
    zeros = zeros[zeros <= instant]
    if len(zeros):
        return instant - zeros[-1], at_release
    before = float(np.interp(instant - SLOPE_SPAN, time, current))
    slope = (at_release - before) / SLOPE_SPAN
    if slope == 0 or np.sign(slope) == np.sign(at_release):
        raise MeasureError(f"the inductor current at the release at {instant:g} s is not falling towards zero")
    return at_release / slope, at_release


def release_figures(wave, vdd, window):
    time = wave["time"]
    drive = wave["s3g"] - np.minimum(wave["out"], wave["lx"])
    instants = releases(time, drive)
    instants = instants[window.holds(instants)]
    rows = {True: [], False: []}
    for instant in instants:
        rising = np.interp(instant, time, wave["out"]) > vdd / 2
        rows[rising].append(time_from_zero(time, wave["il"], instant))
    # A switch that does not open once an edge leaves its figures out, so their rows fail
    # as not measured while the bench's other figures are still judged.
    result = []
    for name, rising in (("rise", True), ("fall", False)):
        if len(rows[rising]) != window.cycles:
            note(f"{len(rows[rising])} {name} releases in a window of {window.cycles} cycles: "
                 f"release_{name}_ps and release_{name}_ma are not measured")
            continue
        delays, currents = np.array(rows[rising]).T
        worst = delays[np.argmax(np.abs(delays))]
        result += [(f"release_{name}_ps", worst * 1e12), (f"release_{name}_ma", np.max(np.abs(currents)) * 1e3)]
    return result


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wave", default=None)
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--period", type=float, default=2e-9)
    options = parser.parse_args(argv)
    run_defaults(parser, options)
    if not (options.vdd > 0 and options.period > 0):
        parser.error("vdd and period must be positive")
    return options


def figures(options):
    wave = read_wave(options.wave)
    require(wave, ["s3g", "out", "lx", "il"])
    window = Window(wave["time"], options.start, options.stop, options.period)
    return release_figures(wave, options.vdd, window)


def main(argv=None):
    print_figures("measure_release", figures, arguments(argv))


if __name__ == "__main__":
    main()
