import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from figrix import prbs
from figrix.model import budget, eye
from figrix.model import frontend as frontend_model

UI = eye.UI
TAP_LOW, TAP_HIGH = -eye.TAP_LIMIT - 1, eye.TAP_LIMIT

# LOGIC DEFAULTS (rx_registers)
TARGET = 80                # LMS_TARGET
TRAIN_THRESHOLD = 10       # LMS_STEP, TRAIN and DECISION_DIRECTED
ACTIVE_THRESHOLD = 16      # LMS_ACTIVE
COUNTED = 31               # products counted a word
COLD_START = (0, 16, 0, 0)
TRAIN_UPDATES = 8          # 32 words of TRAIN, a tap steps at most every fourth word
DD_UPDATES = 2             # 8 words of DECISION_DIRECTED

# MARGINAL RULE (rx_lms with the main tap held)
MARGINAL = "marginal"
INITIAL_TAP = 24           # INITIAL_TAP, the held main tap
MARGINAL_START = (0, INITIAL_TAP, 0, 0)
TRAIN_LIMIT = TRAIN_THRESHOLD          # LMS_STEP 10, divider 0
ACTIVE_LIMIT = ACTIVE_THRESHOLD << 2   # LMS_ACTIVE 16, divider 2
TRAIN_WORDS = 32          # clean words that end TRAIN
DD_WORDS = 8

ALGORITHMS = ("sign-sign", "sign-error")
KNOWN_ALGORITHMS = ALGORITHMS + (MARGINAL,)
LEVELS = 2 * np.arange(8) - 7
FLOOR = 1e-12              # code probabilities below this are left out of the windows
HELD_TOLERANCE = 1         # LSB a held tap may lie from the good fixed point
CYCLE_LIMIT = 8            # longest cycle of the mean dynamics looked for
STEP_LIMIT = 400           # expected steps followed before a start must have settled
SETTLE_WINDOWS = 100       # further windows that the marginal rule's walk may take to settle


class MapError(ValueError):
    pass


# SAMPLES

def sample_codes(grid, h, phase, thresholds, sigma, offset=0.0, bits=None, ui=UI):
    """(symbols, codes): the sent symbol and P(code = c) of every sample at one phase.

    As in eye.error_probability, the PRBS7 period is repeated once a slice and sample n is
    quantised by slice n mod S.
    """
    if bits is None:
        bits = prbs.prbs7(127)
    symbols = 2 * eye.check_bits(bits) - 1
    thresholds = eye.check_thresholds(thresholds)
    if not math.isfinite(sigma) or sigma < 0:
        raise MapError("the noise must be a finite number that is not negative")
    slices = thresholds.shape[0]
    k, values = eye.cursors(grid, h, phase, ui)
    means = np.full(symbols.size, float(offset))
    for cursor, value in zip(k, values):
        means += value * np.roll(symbols, cursor)
    means = np.tile(means, slices)
    codes = np.empty((means.size, 8))
    for index in range(slices):
        codes[index::slices] = eye.code_probabilities(means[index::slices], thresholds[index], sigma)
    return np.tile(symbols, slices), codes


@dataclass(frozen=True)
class Windows:
    """Joint codes (next, this, previous, one before) that each sample's output is formed from."""
    samples: int
    sample: np.ndarray       # (M,) sample index of each joint code
    symbol: np.ndarray       # (M,) its sent symbol
    codes: np.ndarray        # (M, 4)
    probability: np.ndarray  # (M,)

    @property
    def levels(self):
        return LEVELS[self.codes]

    def mean_magnitude(self):
        """E|x| of the samples, x = 2c - 7."""
        return float(self.probability @ np.abs(self.levels[:, 1]) / self.samples)


def windows(symbols, codes, floor=FLOOR):
    symbols = np.asarray(symbols)
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 2 or codes.shape[1] != 8 or symbols.shape != codes.shape[:1]:
        raise MapError("each sample needs one symbol and eight code probabilities")
    if not np.all(np.isfinite(codes)) or np.any(np.abs(codes.sum(axis=1) - 1) > 1e-6):
        raise MapError("code probabilities must be finite and sum to one a sample")
    count = codes.shape[0]
    around = [np.roll(codes, shift, axis=0) for shift in (-1, 0, 1, 2)]
    sample, joint, probability = [], [], []
    for n in range(count):
        kept = [np.flatnonzero(row[n] > floor) for row in around]
        combos = np.array(np.meshgrid(*kept, indexing="ij")).reshape(4, -1).T
        weights = np.prod([around[j][n][combos[:, j]] for j in range(4)], axis=0)
        sample.append(np.full(len(combos), n))
        joint.append(combos)
        probability.append(weights)
    sample = np.concatenate(sample)
    return Windows(count, sample, symbols[sample], np.concatenate(joint), np.concatenate(probability))


def phase_windows(grid, h, phase, thresholds, sigma, offset=0.0):
    return windows(*sample_codes(grid, h, phase, thresholds, sigma, offset))


# CORRELATIONS

def error_signs(windows, taps, reference, target=TARGET):
    """sign(e), e = y - target a, for every joint code and tap set (M, K); e = 0 counts positive, as
    in the logic. a is the sent symbol with the reference and the decision (y > 0) without it."""
    taps = np.atleast_2d(np.asarray(taps))
    y = windows.levels @ taps.T
    expected = windows.symbol[:, None] if reference else np.where(y > 0, 1, -1)
    return np.where(y - target * expected >= 0, 1, -1)


def marginal_errors(windows, taps, reference):
    """-a on the samples that the marginal rule counts and 0 elsewhere (M, K).

    A sample counts when its decision (y > 0) differs from a or when |y| is below the main tap.
    The logic compares a negative y in ones' complement against the main tap less one, which is
    the same as |y| < main.
    """
    taps = np.atleast_2d(np.asarray(taps))
    y = windows.levels @ taps.T
    decided = np.where(y > 0, 1, -1)
    expected = np.broadcast_to(windows.symbol[:, None], y.shape) if reference else decided
    counted = (decided != expected) | (np.abs(y) < taps[:, 1][None, :])
    return np.where(counted, -expected, 0)


def wrong_share(windows, taps):
    """Share of the samples whose decision (y > 0) differs from the bit sent, with one tap set."""
    y = windows.levels @ np.asarray(taps, dtype=float)
    return float(windows.probability @ ((y > 0) != (windows.symbol > 0)) / windows.samples)


def error_terms(windows, taps, algorithm, reference, target=TARGET):
    if algorithm == MARGINAL:
        return marginal_errors(windows, taps, reference)
    return error_signs(windows, taps, reference, target)


def data_terms(windows, algorithm):
    """What each tap's product takes from x[n + 1 - j]: its sign for sign-sign and the marginal
    rule, x / E|x| for sign-error, so that all read 1 for a full correlation."""
    if algorithm in ("sign-sign", MARGINAL):
        return np.sign(windows.levels).astype(float)
    if algorithm == "sign-error":
        return windows.levels / windows.mean_magnitude()
    raise MapError(f"algorithm must be one of {', '.join(KNOWN_ALGORITHMS)}, got {algorithm!r}")


def correlations(windows, taps, algorithm="sign-sign", reference=True, target=TARGET):
    """(K, 4) E[sign(e[n]) d(x[n + 1 - j])] per sample for each tap set, d as data_terms. For the
    marginal rule sign(e) is 0 on the samples that it does not count.

    A positive correlation steps tap j down, as in rx_lms.
    """
    taps = np.atleast_2d(np.asarray(taps))
    if taps.ndim != 2 or taps.shape[1] != 4:
        raise MapError("tap sets are rows of four taps: pre, main, post1, post2")
    weighted = data_terms(windows, algorithm) * windows.probability[:, None]
    result = np.empty(taps.shape, dtype=float)
    for first in range(0, taps.shape[0], 512):
        chunk = taps[first:first + 512]
        result[first:first + 512] = (weighted.T @ error_terms(windows, chunk, algorithm, reference, target)).T
    return result / windows.samples


WORD = 32


def word_weights(windows):
    """(W, M): each joint code's probability, counted once for every word whose products take its
    sample. Words start every 32 samples round the sequence, and sample 31 of a word is not counted
    because the pre-cursor product needs the next word."""
    starts = (WORD * np.arange(windows.samples)) % windows.samples
    starts = np.unique(starts)
    counted = np.zeros((starts.size, windows.samples))
    for row, start in enumerate(starts):
        np.add.at(counted[row], (start + np.arange(COUNTED)) % windows.samples, 1)
    return counted[:, windows.sample] * windows.probability[None, :]


def word_correlations(windows, taps, algorithm="sign-sign", reference=True, target=TARGET, weights=None):
    """(K, W, 4) expected word sums of the products of each tap, one for each word's place in the sequence."""
    taps = np.atleast_2d(np.asarray(taps))
    if taps.ndim != 2 or taps.shape[1] != 4:
        raise MapError("tap sets are rows of four taps: pre, main, post1, post2")
    weights = word_weights(windows) if weights is None else weights
    terms = data_terms(windows, algorithm)
    signs = error_terms(windows, taps, algorithm, reference, target)
    return np.stack([(weights @ (terms[:, j, None] * signs)).T for j in range(4)], axis=-1)


def drift(word_sums, dead_zone=0):
    """(K, 4) share of words that step each tap up less the share that step it down."""
    return np.mean((word_sums < -dead_zone).astype(float) - (word_sums > dead_zone), axis=1)


def expected_steps(drifts):
    return np.sign(drifts).astype(int)


# MEAN DYNAMICS

def cached(cache, taps, evaluate):
    """evaluate(rows of tap sets) for each tap set of taps, each one evaluated once through cache."""
    taps = np.atleast_2d(np.asarray(taps, dtype=int))
    keys = [tuple(row) for row in taps.tolist()]
    missing = sorted({key for key in keys if key not in cache})
    for first in range(0, len(missing), 256):
        chunk = missing[first:first + 256]
        cache.update(zip(chunk, evaluate(np.array(chunk))))
    return np.array([cache[key] for key in keys])


class Dynamics:
    """Expected steps of every tap for one algorithm, reference and dead zone, cached by tap set.

    A tap steps towards the side that more of the words' expected sums pass beyond the dead zone.
    The noise is small against the thresholds' spacing, so a word's sum hardly varies from one pass
    of the sequence to the next.
    """

    def __init__(self, windows, algorithm="sign-sign", reference=True, dead_zone=0, target=TARGET):
        data_terms(windows, algorithm)
        if algorithm == MARGINAL:
            raise MapError("the marginal rule sums its words, so it takes MarginalDynamics")
        self.windows, self.algorithm, self.reference = windows, algorithm, reference
        self.dead_zone, self.target = dead_zone, target
        self.weights = word_weights(windows)
        self.cache = {}

    def drift(self, taps):
        return cached(self.cache, taps, lambda chunk: drift(
            word_correlations(self.windows, chunk, self.algorithm, self.reference, self.target, self.weights),
            self.dead_zone))

    def advance(self, taps):
        taps = np.atleast_2d(np.asarray(taps, dtype=int))
        return np.clip(taps + expected_steps(self.drift(taps)), TAP_LOW, TAP_HIGH)


def settle(dynamics, starts, limit=STEP_LIMIT):
    """The cycle that each start ends in when following the expected steps, as a sorted tuple of tap sets."""
    positions = np.atleast_2d(np.asarray(starts, dtype=int))
    for _ in range(limit):
        positions = dynamics.advance(positions)
    trail = [positions]
    for _ in range(2 * CYCLE_LIMIT):
        trail.append(dynamics.advance(trail[-1]))
    trail = np.array(trail)
    ends = []
    for index in range(positions.shape[0]):
        path = trail[:, index]
        period = next((p for p in range(1, CYCLE_LIMIT + 1)
                       if np.array_equal(path[p:], path[:-p])), None)
        if period is None:
            raise MapError(f"the start {starts[index]} has not settled into a cycle after {limit} steps")
        ends.append(tuple(sorted({tuple(int(v) for v in row) for row in path[:period]})))
    return ends


def follow(dynamics, start, steps):
    """Tap set after a number of expected steps from start."""
    taps = np.asarray(start, dtype=int)[None, :]
    for _ in range(steps):
        taps = dynamics.advance(taps)
    return tuple(int(value) for value in taps[0])


def centre_of(cycle):
    return tuple(float(value) for value in np.mean(np.array(cycle), axis=0))


# MARGINAL DYNAMICS

class MarginalDynamics:
    """Expected word sums of the marginal rule for each tap set, cached, with the main tap's at 0.

    Each free tap sums its correlation over the words since its own last step and steps once the
    sum passes the limit, so a tap moves at a rate set by its mean word sum and any sum that is
    not zero moves it in the end. Sums within FLOOR a sample of zero lie below the resolution of
    the windows, which leave out codes rarer than FLOOR, and are taken as zero.
    """

    def __init__(self, windows, reference=True):
        self.windows, self.reference = windows, reference
        self.cache = {}

    def rates(self, taps):
        return cached(self.cache, taps, self.evaluate)

    def evaluate(self, chunk):
        rho = correlations(self.windows, chunk, MARGINAL, self.reference)
        rho[np.abs(rho) <= FLOOR] = 0.0
        rho[:, 1] = 0.0
        return COUNTED * rho


def marginal_walk(dynamics, taps, sums=None, limit=TRAIN_LIMIT, words=math.inf, events=STEP_LIMIT):
    """Follow the mean word sums from one tap set: (taps, sums, words spent, tap sets stepped to).

    Between steps every free tap's sum grows at its rate. The first sum to pass +-limit steps its
    tap against its sign and starts again from 0, and the others keep theirs. The walk ends at a
    fixed point (every rate 0), after the given words or after the given number of steps.
    """
    taps = tuple(int(value) for value in taps)
    sums = np.zeros(4) if sums is None else np.array(sums, dtype=float)
    spent, visited = 0.0, []
    for _ in range(events):
        rates = dynamics.rates([taps])[0]
        moving = np.flatnonzero(rates)
        if moving.size == 0:
            break
        goal = np.where(rates[moving] > 0, limit, -limit)
        wait = np.maximum((goal - sums[moving]) / rates[moving], 0.0)
        step = float(wait.min())
        if spent + step > words:
            sums += rates * (words - spent)
            spent = words
            break
        sums += rates * step
        spent += step
        stepped = list(taps)
        for index in moving[wait <= step * (1 + 1e-9)]:
            stepped[index] = int(np.clip(stepped[index] - np.sign(rates[index]), TAP_LOW, TAP_HIGH))
            sums[index] = 0.0
        taps = tuple(stepped)
        visited.append(taps)
    return taps, sums, spent, visited


def marginal_settle(dynamics, starts, sums=None, limit=TRAIN_LIMIT, events=STEP_LIMIT):
    """The tap sets that each start ends among, as a sorted tuple: one for a fixed point, or every
    tap set that the walk keeps stepping through once it has settled.

    A walk has settled when two windows of 4 CYCLE_LIMIT steps in a row visit the same tap sets.
    A tap that creeps at a small rate beside a dither delays that, so the walk is given up to
    SETTLE_WINDOWS windows after its first `events` steps.
    """
    window = 4 * CYCLE_LIMIT
    ends = []
    for start in np.atleast_2d(np.asarray(starts, dtype=int)):
        taps, rest, _, visited = marginal_walk(dynamics, start, sums, limit, events=events)
        seen, previous = {taps}, None
        if len(visited) == events:
            for _ in range(SETTLE_WINDOWS):
                taps, rest, _, visited = marginal_walk(dynamics, taps, rest, limit, events=window)
                if len(visited) < window:
                    seen = {taps}
                    break
                seen = set(visited)
                if seen == previous:
                    break
                previous = seen
            else:
                raise MapError(f"the start {tuple(int(v) for v in start)} has not settled after "
                               f"{events + SETTLE_WINDOWS * window} steps")
        ends.append(tuple(sorted(seen)))
    return ends


# TAP MAP

GRID = {"main": range(8, 32), "post1": range(-12, 7), "post2": range(-8, 7)}
MARGINAL_GRID = {"pre": range(-4, 5), "post1": range(-12, 7), "post2": range(-8, 7)}


def grid_starts(ranges=None):
    """Starts of the map with the pre-cursor tap at 0; the dynamics move it freely."""
    ranges = ranges or GRID
    main, post1, post2 = np.meshgrid(list(ranges["main"]), list(ranges["post1"]), list(ranges["post2"]),
                                     indexing="ij")
    return np.column_stack([np.zeros(main.size, dtype=int), main.ravel(), post1.ravel(), post2.ravel()])


def marginal_starts(ranges=None):
    """Starts of the marginal rule's map, the main tap held at INITIAL_TAP."""
    ranges = ranges or MARGINAL_GRID
    pre, post1, post2 = np.meshgrid(list(ranges["pre"]), list(ranges["post1"]), list(ranges["post2"]),
                                    indexing="ij")
    return np.column_stack([pre.ravel(), np.full(pre.size, INITIAL_TAP), post1.ravel(), post2.ravel()])


def tap_map(windows, algorithm="sign-sign", reference=True, dead_zone=0, ranges=None):
    """{cycle: starts in its basin}, the cycles ordered by the size of their basins. The marginal
    rule has no dead zone and its own grid (MARGINAL_GRID)."""
    if algorithm == MARGINAL:
        starts = marginal_starts(ranges)
        ends = marginal_settle(MarginalDynamics(windows, reference), starts)
    else:
        starts = grid_starts(ranges)
        ends = settle(Dynamics(windows, algorithm, reference, dead_zone), starts)
    basins = {}
    for start, end in zip(starts, ends):
        basins.setdefault(end, []).append(tuple(int(value) for value in start))
    return dict(sorted(basins.items(), key=lambda item: -len(item[1])))


def clusters(basins):
    """Cycles linked by members within one LSB on every tap, as dicts of their cycles, the starts
    that reach them and each tap's range, the largest basin first."""
    cycles = list(basins)
    group = list(range(len(cycles)))

    def root(index):
        while group[index] != index:
            group[index] = group[group[index]]
            index = group[index]
        return index

    members = [np.array(cycle) for cycle in cycles]
    for a in range(len(cycles)):
        for b in range(a + 1, len(cycles)):
            near = np.max(np.abs(members[a][:, None, :] - members[b][None, :, :]), axis=2).min() <= 1
            if near:
                group[root(a)] = root(b)
    joined = {}
    for index, cycle in enumerate(cycles):
        joined.setdefault(root(index), []).append(cycle)
    result = []
    for linked in joined.values():
        taps = np.concatenate([np.array(cycle) for cycle in linked])
        linked.sort(key=lambda cycle: -len(basins[cycle]))
        result.append({"cycles": linked, "starts": sum(len(basins[cycle]) for cycle in linked),
                       "low": taps.min(axis=0).tolist(), "high": taps.max(axis=0).tolist()})
    return sorted(result, key=lambda item: -item["starts"])


def good_fixed_point(windows, algorithm="sign-sign", dead_zone=TRAIN_THRESHOLD):
    """Cycle reached from the cold start with the reference known (training) and TRAIN's threshold.
    The marginal rule starts from [0, 24, 0, 0] and has no dead zone."""
    if algorithm == MARGINAL:
        return marginal_settle(MarginalDynamics(windows, reference=True), [MARGINAL_START])[0]
    dynamics = Dynamics(windows, algorithm, reference=True, dead_zone=dead_zone)
    return settle(dynamics, [COLD_START])[0]


def trained_end(windows, algorithm="sign-sign"):
    """Cycle of the logic's own schedule: TRAIN's steps with the reference, DECISION_DIRECTED's, and
    ACTIVE's decision-directed steps with its threshold until they settle.

    For the marginal rule TRAIN lasts while decisions are wrong and then its 32 clean words, and
    DECISION_DIRECTED its 8 words, both at LMS_STEP's limit. The sums carry on into ACTIVE and its
    own limit. The taps rest in CENTRE.
    """
    if algorithm == MARGINAL:
        train = MarginalDynamics(windows, reference=True)
        taps, sums = MARGINAL_START, None
        for _ in range(STEP_LIMIT):
            if wrong_share(windows, taps) <= FLOOR:
                break
            taps, sums, _, visited = marginal_walk(train, taps, sums, limit=TRAIN_LIMIT, events=1)
            if not visited:
                break
        taps, sums, _, _ = marginal_walk(train, taps, sums, limit=TRAIN_LIMIT, words=TRAIN_WORDS)
        directed = MarginalDynamics(windows, reference=False)
        taps, sums, _, _ = marginal_walk(directed, taps, sums, limit=TRAIN_LIMIT, words=DD_WORDS)
        return marginal_settle(directed, [taps], sums, limit=ACTIVE_LIMIT)[0]
    train = Dynamics(windows, algorithm, reference=True, dead_zone=TRAIN_THRESHOLD)
    directed = Dynamics(windows, algorithm, reference=False, dead_zone=TRAIN_THRESHOLD)
    active = Dynamics(windows, algorithm, reference=False, dead_zone=ACTIVE_THRESHOLD)
    taps = follow(train, COLD_START, TRAIN_UPDATES)
    taps = follow(directed, taps, DD_UPDATES)
    return settle(active, [taps])[0]


def held_mean(tap_history):
    """Word-weighted mean of the tap sets that the logic held."""
    history = list(tap_history)
    eye.held_decisions(history)
    words = np.array([entry[1] for entry in history], dtype=float)
    taps = np.array([eye.check_taps(np.asarray(entry[0])) for entry in history], dtype=float)
    return words @ taps / words.sum()


def ended_away(tap_history, cycle, tolerance=HELD_TOLERANCE):
    """(away, distance): the largest distance in LSB of any tap of the held mean from the cycle's
    nearest member, and whether it exceeds the tolerance. The logic dithers one LSB about its
    settled taps in ACTIVE, so one LSB is not a different fixed point."""
    held = held_mean(tap_history)
    members = np.array(cycle, dtype=float)
    if members.ndim != 2 or members.shape[1] != 4:
        raise MapError("a cycle is a list of tap sets")
    distance = float(np.min(np.max(np.abs(members - held[None, :]), axis=1)))
    return distance > tolerance, distance


# MARGINS

def cycle_margin(measured, cycle, thresholds, sigma, dj, lock):
    """Timing margin (UI) of a part with its taps held in equal shares over the cycle's members.

    The bathtub spans half a UI each side of the lock, where the bench's spans a whole UI, which
    halves the time and leaves the edges and the margin the same.
    """
    decide = eye.held_decisions([(np.array(taps), 1) for taps in cycle])
    offsets, ber = eye.bathtub(measured["grid"], measured["h"], lock, decide, thresholds, sigma,
                               measured["offset"], span=UI / 2)
    jittered = eye.with_jitter(offsets, ber, budget.RANDOM_JITTER, dj)
    return eye.timing_margin_ui(offsets, jittered)


# CENTRING MEASURES

def output_magnitude(taps):
    """|y| of every combination of four codes as the logic takes it: ones' complement for a negative y."""
    y = eye.decision_table(taps)
    return np.where(y < 0, -y - 1, y)


def held_share(tap_history, rule):
    """Share of the held words in which rule(taps) holds for each combination of four codes."""
    history = list(tap_history)
    eye.held_decisions(history)
    table = sum(int(words) * rule(taps).astype(float) for taps, words in history)
    return table / sum(int(words) for _, words in history)


CODE_MAGNITUDE = (np.abs(LEVELS) - 1) // 2  # rx_lock_centre: 0 for codes 3 and 4, 3 for 0 and 7


def phase_measures(grid, h, phase, tables, thresholds, sigma, offset=0.0):
    """At one phase: BER, mean code magnitude and the shares of small outputs, from tables of
    centring_tables."""
    symbols, codes = sample_codes(grid, h, phase, thresholds, sigma, offset)
    ones = eye.ones_probability(codes, tables["decide"])
    wrong = np.where(symbols > 0, 1 - ones, ones)
    return {
        "ber": float(np.mean(np.clip(wrong, 0, 1))),
        "magnitude": float(np.mean(codes @ CODE_MAGNITUDE)),
        "small_half": float(np.mean(eye.ones_probability(codes, tables["small_half"]))),
        "small": float(np.mean(eye.ones_probability(codes, tables["small"]))),
    }


def centring_tables(tap_history, target=TARGET):
    return {
        "decide": eye.held_decisions(tap_history),
        "small_half": held_share(tap_history, lambda taps: output_magnitude(taps) < target // 2),
        "small": held_share(tap_history, lambda taps: output_magnitude(taps) < target),
    }


def centring_sweep(measured, tap_history, thresholds, sigma, dj, lock, span=UI / 2, step=2e-12):
    """Every centring measure and the jittered bathtub over +-span about the lock."""
    tables = centring_tables(tap_history)
    offsets = np.arange(-span, span + step / 2, step)
    rows = [phase_measures(measured["grid"], measured["h"], lock + delta, tables, thresholds, sigma,
                           measured["offset"]) for delta in offsets]
    sweep = {name: np.array([row[name] for row in rows]) for name in rows[0]}
    sweep["offsets"] = offsets
    sweep["jittered"] = eye.with_jitter(offsets, sweep["ber"], budget.RANDOM_JITTER, dj)
    return sweep


def open_span(offsets, ber, target=eye.TARGET_BER):
    """(left, right) of the widest stretch below target, or None when the bathtub never opens."""
    below = np.concatenate(([False], ber < target, [False]))
    changes = np.flatnonzero(np.diff(below.astype(int)))
    if changes.size == 0:
        return None
    starts, ends = changes[0::2], changes[1::2] - 1
    widest = int(np.argmax(ends - starts))
    middle = 0.5 * (offsets[starts[widest]] + offsets[ends[widest]])
    return eye.bathtub_edges(offsets, ber, middle, target)


def scan_centre(offsets, share, level):
    """Midpoint of the phases either side of the share's minimum where it rises through level."""
    lowest = int(np.argmin(share))
    if share[lowest] >= level:
        return float(offsets[lowest])
    log, goal = np.log10(np.maximum(share, 1e-300)), math.log10(level)

    def crossing(indices):
        previous = lowest
        for index in indices:
            if log[index] >= goal:
                fraction = (goal - log[previous]) / (log[index] - log[previous])
                return float(offsets[previous] + fraction * (offsets[index] - offsets[previous]))
            previous = index
        return float(offsets[indices[-1]] if len(indices) else offsets[lowest])

    return 0.5 * (crossing(range(lowest - 1, -1, -1)) + crossing(range(lowest + 1, offsets.size)))


CRITERIA = {
    "code magnitude, largest": lambda s: float(s["offsets"][np.argmax(s["magnitude"])]),
    "P(|y| < target/2), smallest": lambda s: float(s["offsets"][np.argmin(s["small_half"])]),
    "P(|y| < target), smallest": lambda s: float(s["offsets"][np.argmin(s["small"])]),
    "P(|y| < target/2) = 1e-1, midpoint": lambda s: scan_centre(s["offsets"], s["small_half"], 1e-1),
    "P(|y| < target/2) = 1e-2, midpoint": lambda s: scan_centre(s["offsets"], s["small_half"], 1e-2),
    "P(|y| < target/2) = 1e-3, midpoint": lambda s: scan_centre(s["offsets"], s["small_half"], 1e-3),
    "P(|y| < target) = 1e-1, midpoint": lambda s: scan_centre(s["offsets"], s["small"], 1e-1),
    "code magnitude at 90 % of its peak, midpoint": lambda s: scan_centre(
        s["offsets"], s["magnitude"].max() - s["magnitude"] + 1e-9, 0.1 * s["magnitude"].max()),
    "BER = 1e-6, midpoint": lambda s: scan_centre(s["offsets"], s["ber"], 1e-6),
}


def criteria_offsets(sweep):
    """Offset from the lock of the bathtub's centre and of each criterion's extreme or midpoint."""
    edges = open_span(sweep["offsets"], sweep["jittered"])
    centre = 0.5 * (edges[0] + edges[1]) if edges else float(sweep["offsets"][np.argmin(sweep["jittered"])])
    result = {"bathtub centre": centre}
    result.update({name: rule(sweep) for name, rule in CRITERIA.items()})
    return result


def margin_at(sweep, offset):
    """Timing margin (UI) with the lock at an offset from the swept lock."""
    offsets = sweep["offsets"]
    if not offsets[0] < offset < offsets[-1]:
        return 0.0
    return eye.timing_margin_ui(offsets, sweep["jittered"], offset)


# RUN FILES

MARGIN_KEYS = ("lock_phase_s", "tap_history", "noise_rms_v", "bounded_jitter_s", "thresholds_v", "offset_v")


def read_run(folder):
    """A model run's pulse, thresholds, noise, jitter, lock and tap history.

    The pulse is the front-end file's, which is the bench's measured["h"] on the same 1 ps grid
    rounded to 0.1 uV.
    """
    folder = Path(folder)
    try:
        front = frontend_model.load(folder / "frontend.json")
    except frontend_model.FrontEndError as error:
        raise MapError(f"frontend.json: {error}") from None
    path = folder / "margin_inputs.json"
    if not path.is_file():
        raise MapError(f"no margin_inputs.json in {folder}")
    try:
        data = json.loads(path.read_text(), parse_constant=lambda name: (_ for _ in ()).throw(
            MapError(f"margin_inputs.json holds {name}")))
    except json.JSONDecodeError as error:
        raise MapError(f"margin_inputs.json is not valid JSON: {error}") from None
    if not isinstance(data, dict) or any(key not in data for key in MARGIN_KEYS):
        raise MapError("margin_inputs.json needs " + ", ".join(MARGIN_KEYS))
    numbers = {}
    for key in ("lock_phase_s", "noise_rms_v", "bounded_jitter_s", "offset_v"):
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MapError(f"{key} must be a finite number")
        numbers[key] = float(value)
    if numbers["noise_rms_v"] < 0 or numbers["bounded_jitter_s"] < 0:
        raise MapError("noise and jitter must not be negative")
    try:
        history = [(np.array(taps), words) for taps, words in data["tap_history"]]
        eye.held_decisions(history)
        thresholds = eye.check_thresholds(data["thresholds_v"])
    except (TypeError, ValueError) as error:
        raise MapError(f"margin_inputs.json: {error}") from None
    if thresholds.shape != (1, 7):
        raise MapError("margin_inputs.json holds the nominal part's seven thresholds")
    if np.max(np.abs(front.thresholds - thresholds)) > 1e-9 or abs(front.noise_rms - numbers["noise_rms_v"]) > 1e-9:
        raise MapError("frontend.json and margin_inputs.json come from different runs")
    grid = front.pulse_t0 + front.pulse_dt * np.arange(front.pulse.size)
    return {
        "corner": front.corner,
        "measured": {"grid": grid, "h": front.pulse, "offset": numbers["offset_v"]},
        "thresholds": thresholds[0],
        "sigma": numbers["noise_rms_v"],
        "dj": numbers["bounded_jitter_s"],
        "lock": numbers["lock_phase_s"],
        "tap_history": [(tuple(int(v) for v in taps), int(words)) for taps, words in history],
    }


def parts(run, count=30):
    """The nominal part (four alike slices) and the bench's drawn parts, as (name, thresholds)."""
    drawn = eye.part_thresholds(run["thresholds"], count, budget.MISMATCH_SIGMA, budget.PART_SEED)
    return [("nominal", np.tile(run["thresholds"], (4, 1)))] + [(f"part {n}", part) for n, part in enumerate(drawn)]
