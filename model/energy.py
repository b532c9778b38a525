import numpy as np

from . import resonance

CODES = 32
PERIOD = 2e-9
C_LOAD = 1e-12           # C_L of the energy unit
INDUCTANCE = 20e-9
R_INDUCTOR = 18.7        # the inductor's Q of 8 at the resonance
C_RESERVOIR = 8e-12
# the search compares OUT at the release with OUT held this long before it
HOLD_LEAD = 50e-12
# cycles of the run-mode path before the one that counts, for C_ER to settle
SETTLE_CYCLES = 6
PS = 1e-12


class ModelError(Exception):
    pass


def require(parameters, names):
    missing = [name for name in names if name not in parameters]
    if missing:
        raise ModelError("missing parameter " + ", ".join(missing))
    bad = [name for name in names if not np.isfinite(parameters[name])]
    if bad:
        raise ModelError("parameter " + ", ".join(bad) + " is not a number")


def line_table(parameters, kind):
    names = [f"line_{kind}_{code}" for code in range(CODES)]
    require(parameters, names)
    return np.array([parameters[name] for name in names])


# PATH

def power_path(parameters):
    require(parameters, ["vdd", "load_pf", "c_out_ff", "r_bank_ohm", "r_peak_rise_ohm", "r_peak_fall_ohm",
                         "r_s1_ohm", "r_s2_ohm", "tau_hold_ns", "cer_error_pct"])
    vdd = parameters["vdd"]
    resistances = [parameters[name] for name in ("r_peak_rise_ohm", "r_peak_fall_ohm", "r_s1_ohm", "r_s2_ohm")]
    if min(resistances) <= 0 or parameters["load_pf"] <= 0 or parameters["c_out_ff"] < 0:
        raise ModelError("a resistance or capacitance of the path is not positive")
    return resonance.PowerPath(
        vdd=vdd,
        c_out=parameters["load_pf"] * 1e-12 + parameters["c_out_ff"] * 1e-15,
        inductance=INDUCTANCE, r_inductor=R_INDUCTOR, r_bank=parameters["r_bank_ohm"],
        c_reservoir=C_RESERVOIR,
        r_s3_rise=parameters["r_peak_rise_ohm"], r_s3_fall=parameters["r_peak_fall_ohm"],
        r_s1=parameters["r_s1_ohm"], r_s2=parameters["r_s2_ohm"],
        tau_hold=parameters["tau_hold_ns"] * 1e-9,
        hold_level=vdd / 2 * (1 + parameters["cer_error_pct"] / 100))


# TIMING

# Each command edge is the timing bench's edge at its own code, moved by the line's delay
# against code; the clamp commands come from the tap, which leads the line's end.
def command_edges(parameters, codes):
    require(parameters, ["timing_code", "rise_s2_open_ps", "rise_s3_on_ps", "rise_s3_off_ps", "rise_s1_close_ps",
                         "fall_s1_open_ps", "fall_s3_on_ps", "fall_s3_off_ps", "fall_s2_close_ps"])
    codes = np.asarray(codes)
    bench = int(parameters["timing_code"])
    rise, fall = line_table(parameters, "rise_ps"), line_table(parameters, "fall_ps")
    tap_rise = rise - line_table(parameters, "lead_rise_ps")
    tap_fall = fall - line_table(parameters, "lead_fall_ps")
    return {
        "rise_s2_open": parameters["rise_s2_open_ps"] * PS,
        "rise_s3_on": parameters["rise_s3_on_ps"] * PS,
        "rise_s3_off": (parameters["rise_s3_off_ps"] + rise[codes] - rise[bench]) * PS,
        "rise_s1_close": (parameters["rise_s1_close_ps"] + tap_rise[codes] - tap_rise[bench]) * PS,
        "fall_s1_open": parameters["fall_s1_open_ps"] * PS,
        "fall_s3_on": parameters["fall_s3_on_ps"] * PS,
        "fall_s3_off": (parameters["fall_s3_off_ps"] + fall[codes] - fall[bench]) * PS,
        "fall_s2_close": (parameters["fall_s2_close_ps"] + tap_fall[codes] - tap_fall[bench]) * PS,
    }


LAGS = ("close_lag_rise_ps", "release_lag_rise_ps", "close_lag_fall_ps", "release_lag_fall_ps",
        "s1_close_lag_ps", "s2_close_lag_ps", "s1_open_lag_ps", "s2_open_lag_ps")


# Switch instants: each command plus its block's lag from the power path bench.
def switch_windows(parameters, codes):
    require(parameters, LAGS)
    if min(parameters[name] for name in LAGS) <= 0:
        raise ModelError("a switch lag of the power path bench is not positive")
    edge = command_edges(parameters, codes)
    p = {name: parameters[name] * PS for name in LAGS}
    half = PERIOD / 2
    return resonance.Windows(
        s3_rise=(edge["rise_s3_on"] + p["close_lag_rise_ps"], edge["rise_s3_off"] + p["release_lag_rise_ps"]),
        s3_fall=(half + edge["fall_s3_on"] + p["close_lag_fall_ps"],
                 half + edge["fall_s3_off"] + p["release_lag_fall_ps"]),
        s1=(edge["rise_s1_close"] + p["s1_close_lag_ps"], half + edge["fall_s1_open"] + p["s1_open_lag_ps"]),
        s2=(half + edge["fall_s2_close"] + p["s2_close_lag_ps"], edge["rise_s2_open"] + p["s2_open_lag_ps"]))


# ENERGY PER CYCLE, C_L VDD^2

def unit(parameters):
    return C_LOAD * parameters["vdd"] ** 2


# Charges and supply currents that do not depend on the code, and the line's own energy,
# which does a little.
def fixed_costs(parameters, codes):
    require(parameters, ["vdd", "s3_charge_pc", "clamp_charge_pc", "timing_pj", "line_pj", "timing_code",
                         "hold_ua", "comparator_off_ua"])
    vdd = parameters["vdd"]
    line = line_table(parameters, "energy_pj")
    bench = int(parameters["timing_code"])
    codes = np.asarray(codes)
    return {
        "s3": 2 * parameters["s3_charge_pc"] * 1e-12 * vdd / unit(parameters),
        "clamp_gates": parameters["clamp_charge_pc"] * 1e-12 * vdd / unit(parameters),
        "timing_delay": (parameters["timing_pj"] + parameters["line_pj"] + line[codes] - line[bench]) * 1e-12
        / unit(parameters),
        "vdda": (parameters["hold_ua"] + parameters["comparator_off_ua"]) * 1e-6 * vdd * PERIOD / unit(parameters),
    }


# The top-up is the charge S1 takes from VDD over the settled cycle, times Vdd.
def topup(parameters, codes):
    codes = np.asarray(codes)
    topup_energy, _ = resonance.run_cycles(power_path(parameters), switch_windows(parameters, codes), PERIOD,
                                           SETTLE_CYCLES + 1)
    return topup_energy / unit(parameters)


def ledger(parameters, codes=None):
    codes = np.arange(CODES) if codes is None else np.asarray(codes)
    parts = {"topup": topup(parameters, codes)}
    parts.update({name: np.broadcast_to(value, codes.shape).astype(float)
                  for name, value in fixed_costs(parameters, codes).items()})
    parts["total"] = sum(parts[name] for name in ("topup", "s3", "clamp_gates", "timing_delay", "vdda"))
    return parts


# RELEASE AGAINST THE CURRENT ZERO

# The settled run-mode cycle once more with the rising pulse held on: the release against
# the current zero, negative when the release is early.
def release_error(parameters, codes):
    codes = np.asarray(codes)
    windows = switch_windows(parameters, codes)
    close, release = windows.s3_rise
    held = resonance.Windows(s3_rise=(close, np.asarray(release) + PERIOD / 4), s3_fall=windows.s3_fall,
                             s1=windows.s1, s2=windows.s2)
    _, trace = resonance.run_cycles(power_path(parameters), held, PERIOD, SETTLE_CYCLES + 1)
    zero = resonance.current_zero(trace["time"], trace["current"], close)
    return (np.asarray(release) - zero).reshape(codes.shape)


# SEARCH

# B - A in the free resonance of the search: OUT at the release against OUT 50 ps before.
def search_difference(parameters, codes=None):
    codes = np.arange(CODES) if codes is None else np.asarray(codes)
    windows = switch_windows(parameters, codes)
    close, release = windows.s3_rise
    release = np.broadcast_to(release, codes.shape).astype(float)
    times, outs, _ = resonance.free_edge(power_path(parameters), windows.s2[1], close, release,
                                         stop=release.max() + 2 * HOLD_LEAD)
    b = np.array([np.interp(release[k], times, outs[:, k]) for k in range(len(codes))])
    a = np.array([np.interp(release[k] - HOLD_LEAD, times, outs[:, k]) for k in range(len(codes))])
    return b - a
