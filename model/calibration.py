import numpy as np

from .energy import CODES, ModelError

STEPS = 5
START = 16
DRAWS = 1000
SEED = 1
# the StrongARM integrates for about this long before its latch takes over
INTEGRATION_WINDOW = 100e-12
BOLTZMANN = 1.380649e-23


# Five binary-search steps from code 16 as the logic runs them: DEC is 1 when B - A exceeds
# the comparator's offset plus its noise, and then the bit under test stays. Offsets are
# per die, one per row; noise is per decision, a column per step.
def search(difference_mv, offset_mv, noise_mv=None, code_offset=0):
    difference_mv = np.asarray(difference_mv, dtype=float)
    if difference_mv.shape != (CODES,):
        raise ModelError(f"the search curve has {difference_mv.size} codes, not {CODES}")
    offset_mv = np.atleast_1d(np.asarray(offset_mv, dtype=float))
    noise_mv = np.zeros((len(offset_mv), STEPS)) if noise_mv is None else np.asarray(noise_mv, dtype=float)
    code = np.full(len(offset_mv), START)
    trial = START
    for step in range(STEPS):
        decision = difference_mv[code] > offset_mv + noise_mv[:, step]
        code = np.where(decision, code, code & ~trial)
        trial >>= 1
        code = code | trial
    return np.maximum(code - code_offset, 0)


# The comparator's hold A takes OUT at the release and hold B 50 ps before, and the timing
# block inverts its output, so its offset, measured as B - A, acts on the held difference
# with its sign reversed.
def decision_offset(offset_mean_mv):
    return -offset_mean_mv


def optimum(energy):
    return int(np.argmin(np.asarray(energy)))


# Largest distance of the calibrated code from the swept optimum over fixed-seed draws.
def misses(difference_mv, energy, offset_mean_mv, offset_sigma_mv, noise_sigma_mv, code_offset,
           draws=DRAWS, seed=SEED):
    if offset_sigma_mv < 0 or noise_sigma_mv < 0:
        raise ModelError("a sigma is negative")
    generator = np.random.default_rng(seed)
    offsets = offset_mean_mv + offset_sigma_mv * generator.standard_normal(draws)
    noise = noise_sigma_mv * generator.standard_normal((draws, STEPS))
    codes = search(difference_mv, offsets, noise, code_offset)
    best = optimum(energy)
    return int(np.max(np.abs(codes - best))), codes


# Input-referred noise of one decision, an estimate: the .noise density over the
# integration window's bandwidth, and the kT/C of both holds.
def noise_estimate_mv(values):
    band = 1 / (2 * INTEGRATION_WINDOW)
    integrated = (values["input_noise_density_nv"] * 1e-9) ** 2 * band
    sampled = 2 * BOLTZMANN * (values["temp"] + 273.15) / (values["hold_capacitance_ff"] * 1e-15)
    return 1e3 * np.sqrt(integrated + sampled)
