import math

import numpy as np
from scipy.special import erfc

from figrix import prbs

UI = 500e-12
T_LAUNCH = 2e-9
TAP_LIMIT = 31  # 6-bit signed taps, -32..31
TARGET_BER = 1e-12


class EyeError(ValueError):
    pass


# INPUT CHECKS

def check_pulse(grid, h):
    grid = np.asarray(grid, dtype=float) if grid is not None else None
    h = np.asarray(h, dtype=float) if h is not None else None
    if grid is None or h is None or grid.ndim != 1 or grid.shape != h.shape or grid.size < 2:
        raise EyeError("pulse grid and values must be 1-D arrays of one length")
    if not (np.all(np.isfinite(grid)) and np.all(np.isfinite(h))):
        raise EyeError("pulse holds a value that is not finite")
    if np.any(np.diff(grid) <= 0):
        raise EyeError("pulse grid must rise")
    return grid, h


def pulse_at(grid, h, times):
    """h at the given delays after a launch, zero outside the measured span."""
    return np.interp(np.asarray(times, dtype=float), grid, h, left=0.0, right=0.0)


def cursor_range(grid, phase, ui=UI):
    """Cursor indices k whose instants phase + k ui fall inside the pulse."""
    first = int(math.ceil((grid[0] - phase) / ui - 1e-9))
    last = int(math.floor((grid[-1] - phase) / ui + 1e-9))
    return np.arange(first, last + 1)


def cursors(grid, h, phase, ui=UI):
    """(k, h(phase + k ui)) for every cursor inside the pulse."""
    grid, h = check_pulse(grid, h)
    k = cursor_range(grid, phase, ui)
    return k, pulse_at(grid, h, phase + k * ui)


def main_peak(grid, h):
    grid, h = check_pulse(grid, h)
    index = int(np.argmax(h))
    if h[index] <= 0:
        raise EyeError("the pulse has no positive peak")
    return float(grid[index])


# LOCK PHASE

def mm_lock_phase(grid, h, ui=UI, step=1e-12):
    """Phase where the Mueller-Muller detector settles, h(-1) = h(+1), nearest the peak within a UI.

    The detector's error h(+1) - h(-1) falls through zero there as the phase moves later.
    """
    grid, h = check_pulse(grid, h)
    peak = main_peak(grid, h)
    phases = np.arange(peak - ui, peak + ui + step / 2, step)
    error = pulse_at(grid, h, phases + ui) - pulse_at(grid, h, phases - ui)
    signed = np.flatnonzero(error != 0)
    falls = [(a, b) for a, b in zip(signed[:-1], signed[1:]) if error[a] > 0 > error[b]]
    if not falls:
        raise EyeError("h(+1) - h(-1) does not fall through zero within a UI of the peak")
    a, b = min(falls, key=lambda pair: abs(phases[pair[0]] - peak))
    share = error[a] / (error[a] - error[b])
    return float(phases[a] + share * (phases[b] - phases[a]))


def code_phase(frontend, code, slice_index=0):
    """Phase in the pulse where slice k samples at an interpolator code.

    The instant e0(code) + k UI + skew_k is taken less the launch of the bit
    whose main cursor it samples, the one that leaves it within half a UI of
    the pulse's peak.
    """
    grid = frontend.pulse_t0 + frontend.pulse_dt * np.arange(frontend.pulse.size)
    peak = main_peak(grid, frontend.pulse)
    ui = frontend.ui
    instant = frontend.edge_unwrapped(code) + slice_index * ui + float(frontend.skew[slice_index])
    delay = instant - T_LAUNCH
    return float(peak + (delay - peak + ui / 2) % ui - ui / 2)


def loop_lock_phase(frontend, codes):
    """Mean sampling phase over the applied codes of a settled loop and over the four slices."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0 or not np.issubdtype(codes.dtype, np.integer):
        raise EyeError("the loop's lock phase needs a non-empty list of integer codes")
    values, counts = np.unique(codes, return_counts=True)
    phases = [np.mean([code_phase(frontend, int(value), k) for k in range(frontend.skew.size)]) for value in values]
    return float(np.average(phases, weights=counts))


# PEAK DISTORTION

def pda_eye(grid, h, phase, ui=UI):
    """Worst-case eye opening over every pattern at one phase: 2 (h0 - sum of |h_k|, k != 0)."""
    k, values = cursors(grid, h, phase, ui)
    if 0 not in k:
        raise EyeError(f"phase {phase:g} s lies outside the pulse")
    main = values[k == 0][0]
    return float(2 * (main - np.sum(np.abs(values[k != 0]))))


def pda_eye_height(grid, h, ui=UI, step=1e-12):
    """Best peak-distortion eye within half a UI of the peak: (height, phase)."""
    grid, h = check_pulse(grid, h)
    peak = main_peak(grid, h)
    phases = np.arange(peak - ui / 2, peak + ui / 2 + step / 2, step)
    phases = phases[(phases >= grid[0]) & (phases <= grid[-1])]
    heights = np.array([pda_eye(grid, h, phase, ui) for phase in phases])
    best = int(np.argmax(heights))
    return float(heights[best]), float(phases[best])


# SUPERPOSITION

def check_bits(bits):
    try:
        bits = np.asarray(bits, dtype=float)
    except (TypeError, ValueError):
        raise EyeError("bits must be 0 and 1") from None
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise EyeError("bits must be a non-empty sequence of 0 and 1")
    return bits.astype(int)


def superposition(grid, h, bits, times, offset=0.0, t_launch=T_LAUNCH, ui=UI):
    """v(t) = offset + sum_n b_n h(t - t_n), b_n = 2 bit_n - 1, t_n = t_launch + n ui."""
    grid, h = check_pulse(grid, h)
    symbols = 2 * check_bits(bits) - 1
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)):
        raise EyeError("sampling times must be a 1-D array of finite numbers")
    launches = t_launch + ui * np.arange(symbols.size)
    delays = times[:, None] - launches[None, :]
    return offset + pulse_at(grid, h, delays) @ symbols


def superposition_eye(grid, h, bits, times, first_bit, offset=0.0, t_launch=T_LAUNCH, ui=UI):
    """Eye height over the transmitted bits, sample i deciding bit first_bit + i.

    Returns (eye height, samples): the smallest sample of the ones less the largest of the zeros.
    """
    bits = check_bits(bits)
    times = np.asarray(times, dtype=float)
    decided = first_bit + np.arange(times.size)
    if first_bit < 0 or decided[-1] >= bits.size:
        raise EyeError("the sampling times decide bits outside the transmitted sequence")
    samples = superposition(grid, h, bits, times, offset, t_launch, ui)
    sent = bits[decided]
    if sent.min() == sent.max():
        raise EyeError("the decided bits hold only one value")
    return float(samples[sent == 1].min() - samples[sent == 0].max()), samples


# STATISTICAL EYE

SLICES = 4  # a part's four slices take the samples in turn


def code_probabilities(mean, thresholds, sigma):
    """P(code = c), c = 0..7, the number of thresholds below the sample plus Gaussian noise."""
    mean = np.asarray(mean, dtype=float)[..., None]
    thresholds = np.sort(np.asarray(thresholds, dtype=float))
    if sigma > 0:
        above = 0.5 * erfc((thresholds - mean) / (sigma * math.sqrt(2)))
    else:
        above = (mean > thresholds).astype(float)
    ones = np.ones(mean.shape[:-1] + (1,))
    zeros = np.zeros(mean.shape[:-1] + (1,))
    at_least = np.concatenate([ones, above, zeros], axis=-1)
    return at_least[..., :-1] - at_least[..., 1:]


def check_taps(taps):
    """Four integer taps (pre, main, post1, post2) within the 6-bit range."""
    values = np.asarray(taps)
    if values.shape != (4,) or not np.issubdtype(values.dtype, np.integer):
        raise EyeError("taps are four integers: pre, main, post1, post2")
    if np.any(values < -TAP_LIMIT - 1) or np.any(values > TAP_LIMIT):
        raise EyeError(f"taps lie within -{TAP_LIMIT + 1} .. {TAP_LIMIT}")
    return [int(value) for value in values]


def decision_table(taps):
    """FFE output y for every combination of the four codes (next, this, previous, one before)."""
    levels = 2 * np.arange(8) - 7
    w = np.asarray(check_taps(taps), dtype=float)
    return (w[0] * levels[:, None, None, None] + w[1] * levels[None, :, None, None]
            + w[2] * levels[None, None, :, None] + w[3] * levels[None, None, None, :])


def ones_table(taps):
    """1 where the FFE decides 1 for a combination of four codes, else 0. The decision is 1 when
    y > 0, as in the logic, so y = 0 decides 0."""
    return (decision_table(taps) > 0).astype(float)


def held_decisions(history):
    """Share of the held words in which each combination of four codes decides 1.

    history holds (taps, words) pairs: each tap set that the logic held and for how many words.
    The error probability is linear in this table, so one sweep with it gives the average of
    each tap set's sweep weighted by its words, which is what a long-run BER means.
    """
    history = list(history)
    if not history:
        raise EyeError("the tap history is empty")
    table = np.zeros((8, 8, 8, 8))
    total = 0
    for entry in history:
        if len(entry) != 2:
            raise EyeError("a tap history entry is (taps, words)")
        taps, words = entry
        if isinstance(words, bool) or not isinstance(words, (int, np.integer)) or words <= 0:
            raise EyeError("a tap set is held for a positive whole number of words")
        table += int(words) * ones_table(taps)
        total += int(words)
    return table / total


def check_decisions(decide):
    decide = np.asarray(decide, dtype=float)
    if decide.shape != (8, 8, 8, 8) or not np.all((decide >= 0) & (decide <= 1)):
        raise EyeError("a decision table holds, for each of 8^4 code combinations, a share from 0 to 1")
    return decide


def check_thresholds(thresholds):
    """Thresholds as (slices, 7): one row for a part whose slices are alike, else one a slice."""
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.ndim == 1:
        thresholds = thresholds[None, :]
    if thresholds.ndim != 2 or thresholds.shape[1] != 7 or thresholds.shape[0] < 1:
        raise EyeError("thresholds are seven a slice")
    if not np.all(np.isfinite(thresholds)):
        raise EyeError("a threshold is not finite")
    return thresholds


def ones_probability(codes, decide):
    """P(decision 1) at each sample from its code probabilities and its neighbours'.

    Sample n is decided from codes n + 1, n, n - 1 and n - 2, taken round the sequence. The
    pairs (n + 1, n) and (n - 1, n - 2) each form 64 joint codes, so the sum over the 8^4
    combinations is one 64 by 64 product.
    """
    count = codes.shape[0]
    ahead = (np.roll(codes, -1, axis=0)[:, :, None] * codes[:, None, :]).reshape(count, 64)
    behind = (np.roll(codes, 1, axis=0)[:, :, None] * np.roll(codes, 2, axis=0)[:, None, :]).reshape(count, 64)
    return np.sum((ahead @ decide.reshape(64, 64)) * behind, axis=1)


def error_probability(grid, h, phase, decide, thresholds, sigma, offset=0.0, bits=None, ui=UI):
    """Mean probability of a wrong FFE decision at one phase, over one PRBS7 period.

    decide is the decision table (ones_table or held_decisions). With a row of thresholds for each
    slice, sample n is quantised by slice n mod S and the sequence is repeated S times, so each bit
    meets each slice once (127 and 4 share no factor).
    """
    if bits is None:
        bits = prbs.prbs7(127)
    symbols = 2 * check_bits(bits) - 1
    decide = check_decisions(decide)
    thresholds = check_thresholds(thresholds)
    slices = thresholds.shape[0]
    k, values = cursors(grid, h, phase, ui)
    means = np.full(symbols.size, float(offset))
    for cursor, value in zip(k, values):
        means += value * np.roll(symbols, cursor)
    means = np.tile(means, slices)
    sent = np.tile(symbols, slices)
    codes = np.empty((means.size, 8))
    for index in range(slices):
        codes[index::slices] = code_probabilities(means[index::slices], thresholds[index], sigma)
    ones = ones_probability(codes, decide)
    wrong = np.where(sent > 0, 1 - ones, ones)
    return float(np.mean(np.clip(wrong, 0, 1)))


def bathtub(grid, h, lock_phase, decide, thresholds, sigma, offset=0.0, span=UI, step=2e-12, ui=UI):
    """(phase offsets from the lock phase, error probability) over +-span, noise only."""
    offsets = np.arange(-span, span + step / 2, step)
    ber = np.array([error_probability(grid, h, lock_phase + delta, decide, thresholds, sigma, offset, ui=ui)
                    for delta in offsets])
    return offsets, ber


# PARTS

def part_thresholds(thresholds, count, sigma, seed, slices=SLICES):
    """(count, slices, 7): the measured thresholds plus one Gaussian offset per comparator and per
    slice, drawn from a fixed seed, so that a run repeats its parts."""
    thresholds = check_thresholds(thresholds)
    if thresholds.shape[0] != 1:
        raise EyeError("parts are drawn about one measured set of seven thresholds")
    if count < 1 or sigma < 0:
        raise EyeError("parts need a count of at least one and a spread that is not negative")
    rng = np.random.default_rng(seed)
    return thresholds[0] + rng.normal(0.0, sigma, size=(count, slices, 7))


def with_jitter(offsets, ber, rj_rms, dj_pp):
    """Bathtub with random jitter (Gaussian, rms) and bounded jitter (peak to peak, worst case)."""
    offsets = np.asarray(offsets, dtype=float)
    ber = np.asarray(ber, dtype=float)
    if offsets.ndim != 1 or offsets.shape != ber.shape or offsets.size < 3:
        raise EyeError("bathtub offsets and error probabilities must be 1-D arrays of one length")
    step = float(np.median(np.diff(offsets)))
    if rj_rms < 0 or dj_pp < 0:
        raise EyeError("jitter must not be negative")
    result = ber.copy()
    if rj_rms > 0:
        reach = int(math.ceil(8 * rj_rms / step))
        shifts = step * np.arange(-reach, reach + 1)
        weights = np.exp(-0.5 * (shifts / rj_rms) ** 2)
        weights /= weights.sum()
        padded = np.pad(result, reach, mode="edge")
        result = np.convolve(padded, weights[::-1], mode="valid")
    half = int(round(dj_pp / 2 / step))
    if half > 0:
        padded = np.pad(result, half, mode="edge")
        result = np.max(np.lib.stride_tricks.sliding_window_view(padded, 2 * half + 1), axis=1)
    return result


# TIMING MARGIN

def bathtub_edges(offsets, ber, lock_offset=0.0, target=TARGET_BER):
    """Nearest offsets on each side of the lock phase where the bathtub rises above target."""
    offsets = np.asarray(offsets, dtype=float)
    ber = np.asarray(ber, dtype=float)
    if offsets.ndim != 1 or offsets.shape != ber.shape or offsets.size < 3:
        raise EyeError("bathtub offsets and error probabilities must be 1-D arrays of one length")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(ber))):
        raise EyeError("bathtub holds a value that is not finite")
    if np.any(np.diff(offsets) <= 0):
        raise EyeError("bathtub offsets must rise")
    if not offsets[0] < lock_offset < offsets[-1]:
        raise EyeError("the lock phase lies outside the bathtub")
    centre = int(np.searchsorted(offsets, lock_offset))
    if np.interp(lock_offset, offsets, ber) > target:
        return lock_offset, lock_offset
    log = np.log10(np.maximum(ber, 1e-300))
    goal = math.log10(target)

    def crossing(indices):
        previous = None
        for index in indices:
            if log[index] > goal:
                if previous is None:
                    return float(offsets[index])
                share = (goal - log[previous]) / (log[index] - log[previous])
                return float(offsets[previous] + share * (offsets[index] - offsets[previous]))
            previous = index
        raise EyeError("the bathtub stays below the target BER to the end of the sweep")

    left = crossing(range(centre - 1, -1, -1))
    right = crossing(range(centre, offsets.size))
    return left, right


def timing_margin_ui(offsets, ber, lock_offset=0.0, target=TARGET_BER, ui=UI):
    """Twice the smaller distance from the lock phase to a bathtub edge, in UI."""
    left, right = bathtub_edges(offsets, ber, lock_offset, target)
    return 2 * min(lock_offset - left, right - lock_offset) / ui
