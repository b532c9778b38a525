#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

SLICERS = 16
FLAT_WINDOW = 400e-12
RESERVOIR_CYCLES = 8
# lowest of a slicer's precharged nodes must reach this share of its supply in each low phase
PRECHARGE = 0.9

# hysteresis of the clock edge detector, fraction of vdd
ARM_LOW = 0.4
ARM_HIGH = 0.6

# wake criteria, per phase
WAKE_TOP = 0.95
WAKE_BOTTOM = 0.05
WAKE_EDGE = 250e-12
WAKE_RESERVOIR_PCT = 2.0
# a driver that never settles must fail any wake limit, however long the record
NEVER_WOKE = 1e-6

# calibration logic outputs
CODE_BITS = 5
LOGIC_LOW = 0.3
LOGIC_HIGH = 0.7


class MeasureError(Exception):
    pass


class SilentClock(MeasureError):
    pass


def note(text):
    print(f"note: {text}", file=sys.stderr)


# WAVE FILE

def read_wave(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if len(rows) < 3:
        raise MeasureError(f"{path} holds fewer than two rows of data")
    names = rows[0][1]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a column name repeats in the header")
    values = np.empty((len(rows) - 1, len(names)))
    for index, (number, fields) in enumerate(rows[1:]):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, the header names {len(names)}")
        try:
            values[index] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
    if not np.all(np.isfinite(values)):
        number = rows[1 + int(np.nonzero(~np.all(np.isfinite(values), axis=1))[0][0])][0]
        raise MeasureError(f"{path}:{number}: NaN or infinite value")
    wave = dict(zip(names, values.T))
    if "time" not in wave:
        raise MeasureError(f"{path} has no time column")
    if np.any(np.diff(wave["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return wave


def require(wave, names):
    missing = [name for name in names if name not in wave]
    if missing:
        raise MeasureError("missing column " + ", ".join(missing))


def clock_names():
    return [f"ck{k}" for k in range(SLICERS)]


def decision_names():
    return [f"q{k}" for k in range(SLICERS)]


def precharge_names():
    return [f"pre{k}" for k in range(SLICERS)]


# WINDOW

class Window:
    def __init__(self, time, start, stop, period):
        cycles = int(round((stop - start) / period))
        if cycles < 1:
            raise MeasureError(f"the window {start:g} to {stop:g} s holds no whole cycle")
        self.start, self.period, self.cycles = start, period, cycles
        self.stop = start + cycles * period
        slack = 1e-6 * period
        if start < time[0] - slack or self.stop > time[-1] + slack:
            raise MeasureError(f"the window {self.start:g} to {self.stop:g} s lies outside the record, "
                               f"{time[0]:g} to {time[-1]:g} s")

    def holds(self, instants):
        instants = np.asarray(instants)
        return (instants >= self.start) & (instants < self.stop)


# EDGES AND PHASES

def crossings(time, value, level, rising):
    if rising:
        index = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    else:
        index = np.nonzero((value[:-1] >= level) & (value[1:] < level))[0]
    return index, _interpolate_crossing(time, value, level, index)


def _interpolate_crossing(time, value, level, index):
    step = value[index + 1] - value[index]
    return time[index] + (level - value[index]) / step * (time[index + 1] - time[index])


# An edge is the 50 % crossing, counted only once the clock has passed 40 % and 60 %
# of vdd, to keep ringing near mid-rail from adding phases.
def clock_edges(time, value, vdd):
    state = np.full(len(value), -1)
    state[value <= ARM_LOW * vdd] = 0
    state[value >= ARM_HIGH * vdd] = 1
    last_known = np.maximum.accumulate(np.where(state >= 0, np.arange(len(value)), 0))
    held = np.where(state[last_known] >= 0, state[last_known], -1)
    changed = np.nonzero((held[1:] != held[:-1]) & (held[:-1] >= 0))[0] + 1

    edges = []
    for rising in (True, False):
        index, instants = crossings(time, value, vdd / 2, rising)
        arrivals = changed[held[changed] == (1 if rising else 0)]
        last = np.searchsorted(index, arrivals - 1, side="right") - 1
        edges.append(instants[last])
    return edges[0], edges[1]


def _after(instants, moment):
    position = np.searchsorted(instants, moment, side="right")
    return instants[position] if position < len(instants) else np.nan


def _before(instants, moment):
    position = np.searchsorted(instants, moment, side="left") - 1
    return instants[position] if position >= 0 else np.nan


# An edge that misses 20 % or 80 % within its bounds is timed to the bound and flagged
# as a lower limit, so that a runt edge still fails the row.
def transition(time, value, vdd, middle, earliest, latest, rising):
    low, high = (0.2, 0.8) if rising else (0.8, 0.2)
    _, starts = crossings(time, value, low * vdd, rising)
    _, ends = crossings(time, value, high * vdd, rising)
    begin = _before(starts, middle)
    end = _after(ends, middle)
    bounded = False
    if not begin >= earliest:
        begin, bounded = earliest, True
    if not end <= latest:
        end, bounded = latest, True
    return end - begin, bounded


def extreme(time, value, start, stop, lowest):
    inside = value[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, value)
    span = np.concatenate([ends, inside])
    return span.min() if lowest else span.max()


# rise, fall, next rise, rise time, lower-limit flag, top
def high_phases(time, value, vdd):
    rises, falls = clock_edges(time, value, vdd)
    rows = []
    for rise in rises:
        fall, following = _after(falls, rise), _after(rises, rise)
        previous = _before(falls, rise)
        earliest = previous if np.isfinite(previous) else time[0]
        latest = fall if np.isfinite(fall) else time[-1]
        edge, bounded = transition(time, value, vdd, rise, earliest, latest, True)
        top = np.nan
        if np.isfinite(fall):
            centre = (rise + fall) / 2
            top = extreme(time, value, centre - FLAT_WINDOW / 2, centre + FLAT_WINDOW / 2, True)
        rows.append((rise, fall, following, edge, bounded, top))
    return np.array(rows, dtype=float).reshape(-1, 6)


# fall, next rise, fall time, lower-limit flag, bottom
def low_phases(time, value, vdd):
    rises, falls = clock_edges(time, value, vdd)
    rows = []
    for fall in falls:
        rise = _after(rises, fall)
        previous = _before(rises, fall)
        earliest = previous if np.isfinite(previous) else time[0]
        latest = rise if np.isfinite(rise) else time[-1]
        edge, bounded = transition(time, value, vdd, fall, earliest, latest, False)
        bottom = np.nan
        if np.isfinite(rise):
            centre = (fall + rise) / 2
            bottom = extreme(time, value, centre - FLAT_WINDOW / 2, centre + FLAT_WINDOW / 2, False)
        rows.append((fall, rise, edge, bounded, bottom))
    return np.array(rows, dtype=float).reshape(-1, 5)


# SLICER DECISIONS

# The decision is read a quarter period after the falling edge, or at the next rising
# edge if that comes first. Missing and extra phases count as errors, and so does a phase
# whose low phase before it left the slicer's nodes short of their precharge, since a
# slicer can still decide a large input on a broken clock.
def decision_errors(time, clock, decision, data, vdd, window, precharge):
    rises, falls = clock_edges(time, clock, vdd)
    judged = rises[window.holds(rises)]
    errors = abs(len(judged) - window.cycles)
    for rise in judged:
        fall, following = _after(falls, rise), _after(rises, rise)
        if not np.isfinite(fall):
            if time[-1] < rise + 1.25 * window.period:
                raise MeasureError(f"the record ends before the decision of the phase at {rise:g} s")
            errors += 1
            continue
        moment = min(fall + window.period / 4, following) if np.isfinite(following) else fall + window.period / 4
        if moment > time[-1]:
            raise MeasureError(f"the record ends before the decision of the phase at {rise:g} s")
        expected = np.interp(rise, time, data)
        decided = np.interp(moment, time, decision) > vdd / 2
        previous = _before(falls, rise)
        low_start = previous if np.isfinite(previous) else time[0]
        precharged = extreme(time, precharge, low_start, rise, False) >= PRECHARGE * vdd
        errors += int(expected == 0 or decided != (expected > 0) or not precharged)
    return errors


def slicer_errors(wave, vdd, window):
    return sum(decision_errors(wave["time"], wave[f"ck{k}"], wave[f"q{k}"], wave["d"], vdd, window,
                               wave[f"pre{k}"]) for k in range(SLICERS))


# CLOCK SHAPE

def clock_shape(wave, vdd, window):
    time = wave["time"]
    rise, fall, top, bottom = 0.0, 0.0, np.inf, -np.inf
    for k in range(SLICERS):
        high = high_phases(time, wave[f"ck{k}"], vdd)
        low = low_phases(time, wave[f"ck{k}"], vdd)
        high, low = high[window.holds(high[:, 0])], low[window.holds(low[:, 0])]
        if not len(high) or not len(low):
            raise SilentClock(f"ck{k} has no rising or no falling edge in the window")
        for name, rows, column in (("rising", high, 4), ("falling", low, 3)):
            if np.any(rows[:, column] > 0):
                note(f"a {name} edge of ck{k} misses 20 % or 80 % within its phase; its time is a lower limit")
        rise, fall = max(rise, high[:, 3].max()), max(fall, low[:, 2].max())
        tops, bottoms = high[np.isfinite(high[:, 5]), 5], low[np.isfinite(low[:, 4]), 4]
        if not len(tops) or not len(bottoms):
            raise MeasureError(f"ck{k} has no whole high or low phase in the window")
        top, bottom = min(top, tops.min()), max(bottom, bottoms.max())
    return rise, fall, top / vdd, bottom / vdd


# ENERGY

def integrate(time, value, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(points, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points)))


def energy_per_cycle(time, voltage, current, window):
    return integrate(time, voltage * current, window.start, window.stop) / window.cycles


# RESERVOIR

def reservoir_offset(time, reservoir, vdd, window):
    if window.cycles < RESERVOIR_CYCLES:
        raise MeasureError(f"the window holds {window.cycles} cycles; the reservoir mean needs {RESERVOIR_CYCLES}")
    start = window.stop - RESERVOIR_CYCLES * window.period
    return integrate(time, reservoir, start, window.stop) / (window.stop - start) - vdd / 2


# LOAD

# Charge into the bank from the middle of the low phase before each rising edge of ck0
# to the middle of the high phase after it, over the swing of ck0 between those instants.
# The wiring has settled at both instants, so ck0 stands for every node of the bank.
def load_capacitance(time, clock, current, vdd, window):
    rises, falls = clock_edges(time, clock, vdd)
    values = []
    for rise in rises[window.holds(rises)]:
        before, after = _before(falls, rise), _after(falls, rise)
        if not (np.isfinite(before) and np.isfinite(after)):
            continue
        low, high = (before + rise) / 2, (rise + after) / 2
        swing = np.interp(high, time, clock) - np.interp(low, time, clock)
        values.append(integrate(time, current, low, high) / swing)
    if not values:
        raise MeasureError("no rising edge of ck0 in the window has a falling edge on either side")
    return float(np.mean(values))


# WAKE

def phase_good(high, low, rise, vdd, period):
    near = np.nonzero(np.abs(high[:, 0] - rise) < period / 2)[0]
    if len(near) != 1:
        return False
    _, fall, _, rise_time, _, top = high[near[0]]
    after = np.nonzero(low[:, 0] == fall)[0]
    if not np.isfinite(fall) or len(after) != 1:
        return False
    _, _, fall_time, _, bottom = low[after[0]]
    return bool(top >= WAKE_TOP * vdd and bottom <= WAKE_BOTTOM * vdd
                and rise_time <= WAKE_EDGE and fall_time <= WAKE_EDGE)


# One wake runs from a rising edge of en to its next falling edge, or to the end of the
# record.
def wakes(wave, vdd):
    time = wave["time"]
    rises, falls = clock_edges(time, wave["en"], vdd)
    if not len(rises):
        raise MeasureError("en never rises")
    ends = [_after(falls, rise) for rise in rises]
    return [(rise, end if np.isfinite(end) else time[-1]) for rise, end in zip(rises, ends)]


# Phases are those of ck0 with a next rising edge inside the wake; the other slicers'
# phases are matched within half a period.
def wake_time(wave, vdd, period, start, stop):
    time = wave["time"]
    tables = [(high_phases(time, wave[f"ck{k}"], vdd), low_phases(time, wave[f"ck{k}"], vdd))
              for k in range(SLICERS)]
    reference = tables[0][0]
    cycles = reference[(reference[:, 0] > start) & (reference[:, 2] <= stop)]
    good = []
    for rise, _, following, *_ in cycles:
        reservoir = integrate(time, wave["cer"], rise, following) / (following - rise)
        running = extreme(time, wave["run"], rise, following, True) > vdd / 2
        settled = abs(reservoir - vdd / 2) <= WAKE_RESERVOIR_PCT / 100 * vdd / 2
        good.append(running and settled and all(phase_good(high, low, rise, vdd, period) for high, low in tables))
    first = len(good)
    while first > 0 and good[first - 1]:
        first -= 1
    if first == len(good):
        return time[-1] - time[0] + NEVER_WOKE, False
    return cycles[first, 0] - start, True


# CALIBRATION RESULT

# DONE is timed at its first 50 % crossing in the wake, and CODE read at the end of the
# wake, where the logic still holds it.
def calibration(wave, vdd, start, stop):
    time = wave["time"]
    _, instants = crossings(time, wave["done"], vdd / 2, True)
    inside = instants[(instants > start) & (instants <= stop)]
    if not len(inside):
        return None
    code = 0
    for bit in range(CODE_BITS - 1, -1, -1):
        level = np.interp(stop, time, wave[f"code{bit}"]) / vdd
        if LOGIC_LOW < level < LOGIC_HIGH:
            raise MeasureError(f"code{bit} stands at {level:.2f} Vdd at {stop:g} s, neither 0 nor 1")
        code = 2 * code + int(level >= LOGIC_HIGH)
    if np.interp(stop, time, wave["done"]) < LOGIC_HIGH * vdd:
        raise MeasureError(f"done has fallen again before {stop:g} s")
    return inside[0] - start, code


def lowest_output(wave, vdd):
    start = wakes(wave, vdd)[0][0]
    return extreme(wave["time"], wave["out"], start, wave["time"][-1], True)


# COMMAND LINE

# The wave table and the supply default to the sign-off run's folder and corner.
def run_defaults(parser, options):
    if options.wave is None:
        if not os.environ.get("SIGNOFF_DIR"):
            parser.error("give --wave, or set SIGNOFF_DIR")
        options.wave = os.path.join(os.environ["SIGNOFF_DIR"], "wave.txt")
    if options.vdd is None:
        try:
            options.vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            parser.error("give --vdd, or set SIGNOFF_VDD")


def print_figures(tool, compute, options):
    try:
        for name, value in compute(options):
            print(f"{name} = {value:.6g}")
    except MeasureError as error:
        sys.exit(f"{tool}: {error}")


def arguments(argv):
    parser = argparse.ArgumentParser(description="Figures of a clock driver bench from its wave table.")
    parser.add_argument("--wave", default=None)
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--start", type=float, default=None)
    parser.add_argument("--stop", type=float, default=None)
    parser.add_argument("--after-en", type=float, default=None,
                        help="judge each wake from this long after en rises, or from DONE if later, to its end; "
                             "replaces --start and --stop and gives the wake figures")
    parser.add_argument("--period", type=float, default=2e-9)
    parser.add_argument("--cload", type=float, default=1e-12)
    parser.add_argument("--wake", action="store_true")
    parser.add_argument("--no-reservoir", action="store_true",
                        help="the driver has no reservoir node (reference benches): skip cer")
    options = parser.parse_args(argv)
    run_defaults(parser, options)
    if not (options.vdd > 0 and options.period > 0 and options.cload > 0):
        parser.error("vdd, period and cload must be positive")
    if options.after_en is None:
        if options.start is None or options.stop is None:
            parser.error("give --start and --stop, or --after-en")
    else:
        if options.start is not None or options.stop is not None:
            parser.error("--after-en replaces --start and --stop")
        if not options.after_en >= 0:
            parser.error("--after-en must not be negative")
        options.wake = True
    if options.wake and options.no_reservoir:
        parser.error("the wake figures need cer")
    return options


# One window's figures. A silent clock still counts its missing decisions; the figures
# that need edges are then left out, so their rows fail as not measured.
def window_figures(wave, options, window, where=""):
    time, vdd, period = wave["time"], options.vdd, options.period
    result = [("slicer_errors", slicer_errors(wave, vdd, window))]
    try:
        rise, fall, top, bottom = clock_shape(wave, vdd, window)
        load = load_capacitance(time, wave["ck0"], wave["iload"], vdd, window)
        shape = [("rise_ps", rise * 1e12), ("fall_ps", fall * 1e12), ("top_frac", top), ("bottom_frac", bottom)]
    except SilentClock as error:
        note(f"{error}{where}: rise_ps, fall_ps, top_frac, bottom_frac and load_pf are not measured")
        shape, load = [], None
    result += shape

    unit = options.cload * vdd ** 2
    main = energy_per_cycle(time, wave["vdd_node"], wave["ivdd"], window)
    analog = energy_per_cycle(time, wave["vdda_node"], wave["ivdda"], window)
    result += [("energy_cv2", (main + analog) / unit), ("energy_vdd_cv2", main / unit),
               ("energy_vdda_cv2", analog / unit), ("power_mw", (main + analog) / period * 1e3)]

    if not options.no_reservoir:
        offset = reservoir_offset(time, wave["cer"], vdd, window)
        result += [("cer_error_pct", abs(offset) / (vdd / 2) * 100), ("cer_offset_mv", offset * 1e3)]

    if load is not None:
        result.append(("load_pf", load * 1e12))
    return result


def wake_times(wave, vdd, period, spans):
    times = []
    for number, (start, stop) in enumerate(spans, 1):
        wake, found = wake_time(wave, vdd, period, start, stop)
        if not found:
            note(f"no phase of wake {number} starts a run of good phases to its end; its wake time "
                 "is the record's length plus 1 us, so that no wake limit can pass")
        times.append(wake)
    return [("wake_ns", max(times) * 1e9)] + [(f"wake{number}_ns", wake * 1e9) for number, wake in enumerate(times, 1)]


def calibration_figures(wave, vdd, spans):
    result = []
    for number, (start, stop) in enumerate(spans, 1):
        calibrated = calibration(wave, vdd, start, stop)
        if calibrated is None:
            note(f"done never rises in wake {number}, so done_wake{number}_ns and code_wake{number} "
                 "are not measured")
            continue
        result += [(f"done_wake{number}_ns", calibrated[0] * 1e9), (f"code_wake{number}", calibrated[1])]
    return result


def columns(options):
    names = ["ivdd", "ivdda", "vdd_node", "vdda_node", "d", "iload"] + clock_names() + decision_names()
    names += precharge_names()
    names += [] if options.no_reservoir else ["cer"]
    names += ["en", "run", "out", "done"] + [f"code{bit}" for bit in range(CODE_BITS)] if options.wake else []
    return names


def figures(options):
    wave = read_wave(options.wave)
    require(wave, columns(options))
    if options.after_en is not None:
        return wake_window_figures(wave, options)

    vdd, period = options.vdd, options.period
    window = Window(wave["time"], options.start, options.stop, period)
    result = window_figures(wave, options, window)
    if options.wake:
        spans = wakes(wave, vdd)
        if "rise_ps" in dict(result):
            result += wake_times(wave, vdd, period, spans)
        else:
            note("wake_ns is not measured, as the clock is silent in the window")
        result += calibration_figures(wave, vdd, spans)
        result.append(("out_min_v", lowest_output(wave, vdd)))
    return result


# PER-WAKE WINDOWS

# A wake is judged from the later of its DONE and the wake limit after en, taken up to
# whole cycles from en, to the last whole cycle before the wake ends. A wake without
# DONE, or too short for the reservoir mean, has no window.
def wake_window(wave, vdd, period, after, start, stop):
    time = wave["time"]
    _, instants = crossings(time, wave["done"], vdd / 2, True)
    done = instants[(instants > start) & (instants <= stop)]
    if not len(done):
        return None
    slack = 1e-6
    begin = start + np.ceil((max(start + after, done[0]) - start) / period - slack) * period
    cycles = int(np.floor((stop - begin) / period + slack))
    if cycles < RESERVOIR_CYCLES:
        return None
    return Window(time, begin, begin + cycles * period, period)


# The worse wake sets each figure: most errors in sum, slowest edges, lowest top,
# highest bottom, the reservoir farther from Vdd/2. The energy split comes from the
# wake of the highest total, so that its parts add up.
WORST = {"rise_ps": max, "fall_ps": max, "top_frac": min, "bottom_frac": max}
ENERGY = ("energy_cv2", "energy_vdd_cv2", "energy_vdda_cv2", "power_mw")
RESERVOIR = ("cer_error_pct", "cer_offset_mv")


def combine(wakes_measured):
    result = [("slicer_errors", sum(figures["slicer_errors"] for figures in wakes_measured))]
    shaped = all("rise_ps" in figures for figures in wakes_measured)
    if shaped:
        result += [(name, pick(figures[name] for figures in wakes_measured)) for name, pick in WORST.items()]
    highest = max(wakes_measured, key=lambda figures: figures["energy_cv2"])
    result += [(name, highest[name]) for name in ENERGY]
    farthest = max(wakes_measured, key=lambda figures: figures["cer_error_pct"])
    result += [(name, farthest[name]) for name in RESERVOIR]
    if shaped:
        result.append(("load_pf", float(np.mean([figures["load_pf"] for figures in wakes_measured]))))
    return result


def wake_window_figures(wave, options):
    vdd, period = options.vdd, options.period
    spans = wakes(wave, vdd)
    measured = []
    for number, (start, stop) in enumerate(spans, 1):
        window = wake_window(wave, vdd, period, options.after_en, start, stop)
        if window is None:
            note(f"wake {number} has no rise of done or fewer than {RESERVOIR_CYCLES} whole cycles after it, "
                 "so its figures and the rows that take the worse wake are not measured")
            measured.append(None)
            continue
        measured.append(dict(window_figures(wave, options, window, f" of wake {number}")))

    result = []
    if all(figures is not None for figures in measured):
        result += combine(measured)
    for number, figures in enumerate(measured, 1):
        if figures is not None:
            result += [(f"{name}_wake{number}", value) for name, value in figures.items()]
    result += wake_times(wave, vdd, period, spans)
    result += calibration_figures(wave, vdd, spans)
    result.append(("out_min_v", lowest_output(wave, vdd)))
    return result


def main(argv=None):
    print_figures("measure_clock", figures, arguments(argv))


if __name__ == "__main__":
    main()
