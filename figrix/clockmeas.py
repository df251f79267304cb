from pathlib import Path

import numpy as np

from figrix.picode import CODES, lines_to_code


class ClockMeasError(ValueError):
    """Raised when a waveform or a file cannot give the figure asked for."""


# FILES

def read_wrdata(path, names):
    """Read an ngspice wrdata file of len(names) vectors on one time scale.

    wrdata writes a time column before every vector, so the file must have exactly
    2 * len(names) numeric columns with equal time columns.
    """
    path = Path(path)
    if not path.is_file():
        raise ClockMeasError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ClockMeasError(f"{path}: not a numeric table ({error})") from None
    if data.shape[0] < 2:
        raise ClockMeasError(f"{path}: fewer than two rows")
    if data.shape[1] != 2 * len(names):
        raise ClockMeasError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)} for {len(names)} vectors")
    time = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], time):
            raise ClockMeasError(f"{path}: time column {column} differs from the first")
    if np.any(np.diff(time) <= 0):
        raise ClockMeasError(f"{path}: time is not strictly increasing")
    if not np.all(np.isfinite(data)):
        raise ClockMeasError(f"{path}: holds a value that is not finite")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


# EDGES

def crossings(time, value, level, direction):
    """Times where value crosses level, rising or falling, by linear interpolation."""
    if direction not in ("rise", "fall"):
        raise ClockMeasError(f"direction must be 'rise' or 'fall', got {direction!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.ndim != 1:
        raise ClockMeasError("time and value must be 1-D arrays of one length")
    above = value > 0
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def transition_times(time, value, low, high, direction):
    """Duration of each complete transition between the levels low and high (20-80 % and so on)."""
    if not low < high:
        raise ClockMeasError(f"low level {low} must lie below high level {high}")
    if direction == "rise":
        starts, ends = crossings(time, value, low, "rise"), crossings(time, value, high, "rise")
    elif direction == "fall":
        starts, ends = crossings(time, value, high, "fall"), crossings(time, value, low, "fall")
    else:
        raise ClockMeasError(f"direction must be 'rise' or 'fall', got {direction!r}")
    durations = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            durations.append(later[0] - start)
    return np.array(durations)


def duty_cycles(time, value, level, start=None):
    """High time over the rise-to-rise period of every complete cycle after start."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if start is not None:
        rises, falls = rises[rises >= start], falls[falls >= start]
    duties = []
    for begin, end in zip(rises[:-1], rises[1:]):
        fall = falls[falls > begin][0]
        duties.append((fall - begin) / (end - begin))
    return np.array(duties)


# CODE SWEEP

def decode_codes(line_values, level):
    """Decode rows of (q0, q1, w0..w30) voltages into interpolator codes."""
    line_values = np.asarray(line_values, dtype=float)
    if line_values.ndim != 2 or line_values.shape[1] != 33:
        raise ClockMeasError(f"expected rows of 33 code lines, got shape {line_values.shape}")
    codes = []
    for row in line_values > level:
        bits = [int(bit) for bit in row]
        try:
            codes.append(lines_to_code(bits[0], bits[1], bits[2:]))
        except ValueError as error:
            raise ClockMeasError(f"code lines decode to no code: {error}") from None
    return np.array(codes)


def code_windows(time, codes):
    """Runs of equal code as (code, first sample, last sample), in time order.

    The span of each run is kept inside the samples that show its code, so an edge just after
    a code change is never given to the code before it.
    """
    time = np.asarray(time, dtype=float)
    codes = np.asarray(codes)
    if time.shape != codes.shape or time.size < 2:
        raise ClockMeasError("code samples and their times must match and hold at least two rows")
    windows = []
    start = 0
    for index in range(1, codes.size + 1):
        if index == codes.size or codes[index] != codes[start]:
            windows.append((int(codes[start]), float(time[start]), float(time[index - 1])))
            start = index
    return windows


def delays_by_code(reference_rises, clock_rises, windows, period, settle):
    """Delay of the clock's last rising edge in each code window after its reference rising edge.

    A window contributes only an edge at least settle after its start. Every code 0..127 must
    be seen. A code seen twice must give the same delay within 1 % of a period, and its last
    window is used, so a code measured first at start-up is measured in the end as the others.
    """
    reference_rises = np.asarray(reference_rises, dtype=float)
    clock_rises = np.asarray(clock_rises, dtype=float)
    delays = {}
    for code, start, end in windows:
        edges = clock_rises[(clock_rises >= start + settle) & (clock_rises <= end)]
        if edges.size == 0:
            if end - start > settle:
                raise ClockMeasError(f"code {code}: no clock edge between {start + settle:.4g} s and {end:.4g} s")
            continue
        edge = edges[-1]
        before = reference_rises[reference_rises <= edge]
        if before.size == 0:
            raise ClockMeasError(f"code {code}: no reference edge before the clock edge at {edge:.4g} s")
        delay = (edge - before[-1]) % period
        if code in delays:
            difference = abs((delay - delays[code] + period / 2) % period - period / 2)
            if difference > 0.01 * period:
                raise ClockMeasError(f"code {code} seen twice with delays {delays[code]:.4g} s and {delay:.4g} s")
        delays[code] = delay
    missing = sorted(set(range(CODES)) - set(delays))
    if missing:
        raise ClockMeasError(f"no delay for codes {missing[:8]}{' ...' if len(missing) > 8 else ''}")
    return np.array([delays[code] for code in range(CODES)])


def curve_figures(delays, period):
    """Step, DNL and INL figures of a delay-per-code curve that turns once over the period.

    Steps are taken modulo the period into (-period/2, period/2], the last one being the wrap
    from the top code back to code 0. INL is measured against a line of slope period/codes with
    the offset that minimises the largest error.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2:
        raise ClockMeasError("need a delay for at least two codes")
    if not np.all(np.isfinite(delays)):
        raise ClockMeasError("a delay is not finite")
    lsb = period / delays.size
    steps = np.diff(np.append(delays, delays[0]))
    steps = period / 2 - (period / 2 - steps) % period
    unwrapped = delays[0] + np.concatenate(([0.0], np.cumsum(steps[:-1])))
    error = unwrapped - lsb * np.arange(delays.size)
    if abs(steps.sum() - period) > 1e-6 * period:
        raise ClockMeasError(f"the curve turns by {steps.sum() / period:.3f} periods, not one")
    return {
        "max_step": float(steps.max()),
        "min_step": float(steps.min()),
        "dnl_max_lsb": float(np.max(np.abs(steps / lsb - 1))),
        "inl": float((error.max() - error.min()) / 2),
        "monotonic": int(np.all(steps > 0)),
        "steps": steps,
        "unwrapped": unwrapped,
    }


def code_steps(windows):
    """Code changes between consecutive windows as (time, from, to); each must be one step."""
    steps = []
    for (before, _, _), (after, start, _) in zip(windows[:-1], windows[1:]):
        if (after - before) % CODES not in (1, CODES - 1):
            raise ClockMeasError(f"code jumps from {before} to {after} at {start:.4g} s, not one step")
        steps.append((start, before, after))
    return steps


def boundary_crossings(steps):
    """Count of steps across each quadrant boundary, as {(lower, upper): (up, down)}."""
    counts = {}
    for boundary in range(32, CODES + 1, 32):
        lower, upper = boundary - 1, boundary % CODES
        up = sum(1 for _, before, after in steps if (before, after) == (lower, upper))
        down = sum(1 for _, before, after in steps if (before, after) == (upper, lower))
        counts[(lower, upper)] = (up, down)
    return counts


# PULSES

def pulse_widths(time, value, level, start=None):
    """Widths of complete high and low pulses after start, as (highs, lows)."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if start is not None:
        rises, falls = rises[rises >= start], falls[falls >= start]
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    highs, lows = [], []
    for (t0, kind0), (t1, kind1) in zip(edges[:-1], edges[1:]):
        if kind0 == kind1:
            raise ClockMeasError(f"two {'rising' if kind0 else 'falling'} edges in a row at {t0:.4g} s")
        (highs if kind0 == 1 else lows).append(t1 - t0)
    return np.array(highs), np.array(lows)


def shortest_pulse(traces, level, period, start=None, minimum_pulses=2):
    """Shortest high or low pulse over every trace, as a share of period, and where it is.

    traces maps a name to (time, value). Each trace must show at least minimum_pulses pulses
    of each polarity, so a stuck or missing clock fails.
    """
    if not traces:
        raise ClockMeasError("no trace given")
    worst = None
    for name, (time, value) in traces.items():
        highs, lows = pulse_widths(time, value, level, start)
        if highs.size < minimum_pulses or lows.size < minimum_pulses:
            raise ClockMeasError(f"{name}: {highs.size} high and {lows.size} low pulses, "
                                 f"fewer than {minimum_pulses}")
        for polarity, widths in (("high", highs), ("low", lows)):
            candidate = (float(widths.min() / period), name, polarity)
            if worst is None or candidate[0] < worst[0]:
                worst = candidate
    return worst
