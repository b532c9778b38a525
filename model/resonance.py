from dataclasses import dataclass

import numpy as np

STEP = 0.5e-12


@dataclass
class PowerPath:
    vdd: float
    c_out: float         # load plus the driver's own capacitance, F
    inductance: float    # H
    r_inductor: float    # Ohm
    r_bank: float        # lumped share of the bank wiring, Ohm
    c_reservoir: float   # F
    r_s3_rise: float     # S3 at the rising current peak, Ohm
    r_s3_fall: float
    r_s1: float          # clamps closed, Ohm
    r_s2: float
    tau_hold: float      # follower's time constant on C_ER, s
    hold_level: float    # follower's hold level, V


# Switch windows of one period, in seconds from the rising REF edge; each entry is an
# array over the cases simulated side by side. A window may wrap past the period.
@dataclass
class Windows:
    s3_rise: tuple       # (close, release)
    s3_fall: tuple
    s1: tuple            # (close, open)
    s2: tuple


def closed(phase, window, period):
    start, stop = window
    return np.mod(phase - start, period) < np.mod(stop - start, period)


# CLOSED FORMS

def damping(resistance, capacitance, inductance):
    return resistance / 2 * np.sqrt(capacitance / inductance)


# Peak of a step into a series RLC from 0 towards vdd/2 on a reservoir that does not move;
# alpha tends to (pi/2) R sqrt(C/L) for light damping.
def peak_closed_form(vdd, resistance, capacitance, inductance):
    zeta = damping(resistance, capacitance, inductance)
    alpha = np.pi * zeta / np.sqrt(1 - zeta ** 2)
    return vdd / 2 * (1 + np.exp(-alpha))


def half_period(capacitance, inductance):
    return np.pi * np.sqrt(inductance * capacitance)


# Drop from the peak of a lossless swing for a release dt away from it.
def peak_deviation(vdd, capacitance, inductance, dt):
    omega = 1 / np.sqrt(inductance * capacitance)
    return vdd / 2 * (1 - np.cos(omega * dt))


# RUN MODE

# Lumped path OUT - S3 - L, R - C_ER, with S1 and S2 as resistances over their windows
# and S3 as a resistance over its pulse. The inductor current is positive into OUT; S3
# opening cuts it, and the energy left in the inductor rings away on LX.
def run_cycles(path, windows, period, cycles, start_out=0.0):
    count = np.broadcast(*windows.s3_rise, *windows.s3_fall, *windows.s1, *windows.s2).shape
    v_out = np.full(count, start_out, dtype=float)
    current = np.zeros(count)
    v_cer = np.full(count, path.hold_level, dtype=float)
    g_hold = path.c_reservoir / path.tau_hold
    steps = int(round(period / STEP))
    topup = np.zeros(count)
    record = {"out": [], "current": []}

    def slope(v_out, current, v_cer, switches):
        s3_rise, s3_fall, s1, s2 = switches
        r_s3 = np.where(s3_rise, path.r_s3_rise, path.r_s3_fall)
        loop = r_s3 + path.r_inductor + path.r_bank
        conducting = s3_rise | s3_fall
        i_s1 = np.where(s1, (path.vdd - v_out) / path.r_s1, 0.0)
        i_s2 = np.where(s2, v_out / path.r_s2, 0.0)
        d_current = np.where(conducting, (v_cer - v_out - loop * current) / path.inductance, 0.0)
        d_out = (current + i_s1 - i_s2) / path.c_out
        d_cer = (-current + g_hold * (path.hold_level - v_cer)) / path.c_reservoir
        return d_out, d_current, d_cer, i_s1

    for cycle in range(cycles):
        last = cycle == cycles - 1
        for step in range(steps):
            phase = step * STEP
            states = []
            for offset in (0.0, STEP / 2, STEP):
                moment = phase + offset
                states.append((closed(moment, windows.s3_rise, period), closed(moment, windows.s3_fall, period),
                               closed(moment, windows.s1, period), closed(moment, windows.s2, period)))
            k1 = slope(v_out, current, v_cer, states[0])
            k2 = slope(v_out + STEP / 2 * k1[0], current + STEP / 2 * k1[1], v_cer + STEP / 2 * k1[2], states[1])
            k3 = slope(v_out + STEP / 2 * k2[0], current + STEP / 2 * k2[1], v_cer + STEP / 2 * k2[2], states[1])
            k4 = slope(v_out + STEP * k3[0], current + STEP * k3[1], v_cer + STEP * k3[2], states[2])
            v_out = v_out + STEP / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
            current = current + STEP / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
            v_cer = v_cer + STEP / 6 * (k1[2] + 2 * k2[2] + 2 * k3[2] + k4[2])
            current = np.where(states[2][0] | states[2][1], current, 0.0)
            if last:
                topup += STEP / 6 * (k1[3] + 2 * k2[3] + 2 * k3[3] + k4[3]) * path.vdd
                record["out"].append(v_out.copy())
                record["current"].append(current.copy())
    trace = {name: np.array(values) for name, values in record.items()}
    trace["time"] = (np.arange(steps) + 1) * STEP
    return topup, trace


# ONE FREE EDGE

# A rising edge from OUT at ground with no clamp after the holding one lets go: the
# search's free resonance. Returns OUT over time and the inductor current.
def free_edge(path, s2_open, close, release, stop, r_s3=None, v_cer=None):
    r_s3 = path.r_s3_rise if r_s3 is None else r_s3
    release = np.asarray(release, dtype=float)
    v_out = np.zeros(release.shape)
    current = np.zeros(release.shape)
    v_res = np.full(release.shape, path.hold_level if v_cer is None else v_cer, dtype=float)
    loop = r_s3 + path.r_inductor + path.r_bank
    times, outs, currents = [], [], []

    def slope(v_out, current, v_res, moment):
        conducting = (moment >= close) & (moment < release)
        holding = moment < s2_open
        d_current = np.where(conducting, (v_res - v_out - loop * current) / path.inductance, 0.0)
        i_s2 = np.where(holding, v_out / path.r_s2, 0.0)
        return (current - i_s2) / path.c_out, d_current, -current / path.c_reservoir

    moment = 0.0
    while moment < stop:
        k1 = slope(v_out, current, v_res, moment)
        k2 = slope(v_out + STEP / 2 * k1[0], current + STEP / 2 * k1[1], v_res + STEP / 2 * k1[2], moment + STEP / 2)
        k3 = slope(v_out + STEP / 2 * k2[0], current + STEP / 2 * k2[1], v_res + STEP / 2 * k2[2], moment + STEP / 2)
        k4 = slope(v_out + STEP * k3[0], current + STEP * k3[1], v_res + STEP * k3[2], moment + STEP)
        v_out = v_out + STEP / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        current = current + STEP / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        v_res = v_res + STEP / 6 * (k1[2] + 2 * k2[2] + 2 * k3[2] + k4[2])
        moment += STEP
        current = np.where((moment >= close) & (moment < release), current, 0.0)
        times.append(moment)
        outs.append(v_out.copy())
        currents.append(current.copy())
    return np.array(times), np.array(outs), np.array(currents)


# First zero of the current after it has flowed, in each column; NaN where none.
def current_zero(times, currents, after):
    columns = currents.reshape(len(times), -1)
    zeros = np.full(columns.shape[1], np.nan)
    for k in range(columns.shape[1]):
        flowing = np.nonzero((times > after) & (np.abs(columns[:, k]) > 0))[0]
        if not len(flowing):
            continue
        first = flowing[0]
        sign = np.sign(columns[first, k])
        change = np.nonzero(np.sign(columns[first:, k]) != sign)[0]
        if len(change):
            j = first + change[0]
            a, b = columns[j - 1, k], columns[j, k]
            zeros[k] = times[j - 1] + (times[j] - times[j - 1]) * a / (a - b)
    return zeros
