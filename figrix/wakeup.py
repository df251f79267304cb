"""Settling and code-validity measurements for the wake-up and common-mode step benches."""

import numpy as np

from figrix import measure


class WakeupError(ValueError):
    """Raised when a waveform cannot give the figure asked for."""


# INPUT CHECKS

def _waveform(time, value, name):
    if time is None or value is None:
        raise WakeupError(f"{name}: time or value is missing")
    try:
        time = np.asarray(time, dtype=float)
        value = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise WakeupError(f"{name}: time and value must be arrays of numbers") from None
    if time.ndim != 1 or time.shape != value.shape:
        raise WakeupError(f"{name}: time and value must be 1-D arrays of one length")
    if time.size < 2:
        raise WakeupError(f"{name}: fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WakeupError(f"{name}: holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise WakeupError(f"{name}: time is not increasing")
    return time, value


def _start_index(time, start, name):
    if not time[0] <= start < time[-1]:
        raise WakeupError(f"{name}: start {start:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return int(np.searchsorted(time, start, side="left"))


# SETTLING

def settling_time(time, value, target, tolerance, start, name="signal"):
    """Time from start until value enters the band target +- tolerance for good.

    The end of the last excursion is interpolated onto the band edge. A value that never
    leaves the band after start raises, because the stimulus then did not reach it, and so
    does a value still outside the band at the end of the run.
    """
    time, value = _waveform(time, value, name)
    if not tolerance > 0:
        raise WakeupError(f"{name}: tolerance must be positive, got {tolerance!r}")
    first = _start_index(time, start, name)
    error = np.abs(value[first:] - target)
    outside = np.flatnonzero(error > tolerance)
    if outside.size == 0:
        raise WakeupError(f"{name}: never leaves {target:g} +- {tolerance:g} after {start:g} s")
    last = outside[-1]
    if last == error.size - 1:
        raise WakeupError(f"{name}: still {error[-1]:g} from {target:g} at the end of the run")

    # interpolate the crossing of the band edge between the last outside and the next point
    index = first + last
    fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
    crossing = time[index] + fraction * (time[index + 1] - time[index])
    return max(crossing, start) - start


def peak_excursion(time, value, reference, start, name="signal"):
    """Largest deviation from reference at or after start, with its sign."""
    time, value = _waveform(time, value, name)
    first = _start_index(time, start, name)
    deviation = value[first:] - reference
    return float(deviation[int(np.argmax(np.abs(deviation)))])


def period_mean(time, value, period, name="signal"):
    """Mean of value over one period centred on each point, where the window fits in the run.

    Returns (time, mean). It takes out the ripple that the sampling clocks put on a node, so
    that a settling band can be applied to what is left.
    """
    time, value = _waveform(time, value, name)
    if not period > 0:
        raise WakeupError(f"{name}: period must be positive, got {period!r}")
    if time[-1] - time[0] <= period:
        raise WakeupError(f"{name}: the run is not longer than one period")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    inside = (time - period / 2 >= time[0]) & (time + period / 2 <= time[-1])
    centre = time[inside]
    mean = (np.interp(centre + period / 2, time, area) - np.interp(centre - period / 2, time, area)) / period
    return centre, mean


# SLICE CODES

def captured_codes(time, bits, capture_clock, threshold):
    """Each capture edge's time and the thermometer code (bit 0 first) sampled at it.

    bits is a list of the seven latch outputs of one slice.
    """
    if not bits:
        raise WakeupError("no latch outputs given")
    try:
        edges = measure.rising_edges(time, capture_clock, threshold)
        columns = [measure.sample_at_edges(time, bit, edges, threshold) for bit in bits]
    except ValueError as error:
        raise WakeupError(f"capture clock or latch output: {error}") from None
    codes = [tuple(int(column[index]) for column in columns) for index in range(len(edges))]
    return np.asarray(edges, dtype=float), codes


def valid_from(times, codes, earliest, steady_count=4):
    """First capture at or after earliest from which every code equals the final code.

    The final code is the one of the last steady_count captures, which must agree.
    Returns (time, final code).
    """
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size != len(codes):
        raise WakeupError("capture times and codes differ in length")
    if steady_count < 1:
        raise WakeupError("steady_count must be at least 1")
    if times.size < steady_count:
        raise WakeupError(f"only {times.size} captures, fewer than the {steady_count} that define the final code")
    final = codes[-1]
    if any(code != final for code in codes[-steady_count:]):
        raise WakeupError(f"the last {steady_count} codes differ, so no steady code is reached")
    after = np.flatnonzero(times >= earliest)
    if after.size == 0:
        raise WakeupError(f"no capture at or after {earliest:g} s")
    first = after[0]
    index = len(codes) - 1
    while index > first and codes[index - 1] == final:
        index -= 1
    return float(times[index]), final


def latest_valid(slices, earliest, steady_count=4):
    """Worst slice: the latest valid_from time over slices, a dict of name to (times, codes).

    Returns (time, slice name, {name: final code}).
    """
    if not slices:
        raise WakeupError("no slices given")
    worst = None
    finals = {}
    for name, (times, codes) in slices.items():
        try:
            time, final = valid_from(times, codes, earliest, steady_count)
        except WakeupError as error:
            raise WakeupError(f"slice {name}: {error}") from None
        finals[name] = final
        if worst is None or time > worst[0]:
            worst = (time, name)
    return worst[0], worst[1], finals
