import math
from collections.abc import Mapping

import numpy as np

RETURN_LOSS_CAP_DB = 200.0  # reported for a perfect match instead of infinity
FREQUENCY_TOLERANCE = 1e-9  # relative, for a sweep point printed as exactly fmax


# INPUT CHECKS

def _array(values, name, allow_complex=False):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=complex if allow_complex else float)
    except (TypeError, ValueError):
        kind = "numbers" if allow_complex else "real numbers"
        raise ValueError(f"{name} must be an array of {kind}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return number


def _same_length(first, first_name, second, second_name):
    if first.size != second.size:
        raise ValueError(
            f"{first_name} has {first.size} points but {second_name} has {second.size}"
        )


def _ascending(array, name, strict):
    steps = np.diff(array)
    if np.any(steps < 0) or (strict and np.any(steps == 0)):
        order = "strictly increasing" if strict else "non-decreasing"
        raise ValueError(f"{name} must be {order}")


def _bits(values, name):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must hold only 0 and 1") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(np.int8)


# RETURN LOSS

def return_loss_db(freq_hz, zin_ohm, z0_ohm=100.0, fmax_hz=1e9):
    """Worst (smallest) return loss in dB against z0_ohm at freq <= fmax_hz.

    zin_ohm may be complex. A perfect match returns RETURN_LOSS_CAP_DB rather
    than infinity, so the figure stays a printable number.
    """
    freq = _array(freq_hz, "freq_hz")
    zin = _array(zin_ohm, "zin_ohm", allow_complex=True)
    _same_length(freq, "freq_hz", zin, "zin_ohm")
    z0 = _scalar(z0_ohm, "z0_ohm")
    fmax = _scalar(fmax_hz, "fmax_hz")
    if z0 <= 0:
        raise ValueError(f"z0_ohm must be positive, got {z0_ohm!r}")
    if np.any(freq < 0):
        raise ValueError("freq_hz holds negative frequencies")
    _ascending(freq, "freq_hz", strict=True)

    band = freq <= fmax * (1 + FREQUENCY_TOLERANCE)
    if np.count_nonzero(band) < 2:
        raise ValueError(f"fewer than two points lie at or below {fmax:g} Hz")
    if np.any(zin[band] == -z0):
        raise ValueError("zin_ohm equals -z0_ohm at some point, so the reflection is unbounded")
    gamma = np.abs((zin[band] - z0) / (zin[band] + z0))
    worst = float(np.max(gamma))
    if worst == 0:
        return RETURN_LOSS_CAP_DB
    return min(-20 * math.log10(worst), RETURN_LOSS_CAP_DB)


# SUPPLY ENERGY

def delivered_current(branch_current):
    """Current delivered by a voltage source, from ngspice's branch current.

    ngspice counts a source's current positive into its + terminal, so a
    supply that delivers power shows a negative branch current.
    """
    return -_array(branch_current, "branch_current")


def mean_over(time_s, value, t0, t1):
    """Time average of value between t0 and t1, by the trapezoid rule with the ends interpolated."""
    time = _array(time_s, "time_s")
    _ascending(time, "time_s", strict=False)
    samples = _array(value, "value")
    _same_length(time, "time_s", samples, "value")
    start = _scalar(t0, "t0")
    stop = _scalar(t1, "t1")
    if not stop > start:
        raise ValueError(f"t1 ({t1!r}) must be after t0 ({t0!r})")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} s to {stop:g} s lies outside the data, {time[0]:g} s to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    ends = np.interp([start, stop], time, samples)
    points = np.concatenate(([ends[0]], samples[inside], [ends[1]]))
    return float(np.sum(0.5 * (points[1:] + points[:-1]) * np.diff(grid)) / (stop - start))


def energy_pj_per_bit(time_s, sources, t0, t1, bits):
    """Energy from the sources between t0 and t1, per bit, in pJ.

    sources maps a name to (voltage, current), where the current is the one
    each source delivers into the circuit (positive when it supplies power, see
    delivered_current). The power v * i is integrated by the trapezoid rule,
    with the ends interpolated at t0 and t1.
    """
    time = _array(time_s, "time_s")
    _ascending(time, "time_s", strict=False)
    start = _scalar(t0, "t0")
    stop = _scalar(t1, "t1")
    if not stop > start:
        raise ValueError(f"t1 ({t1!r}) must be after t0 ({t0!r})")
    if start < time[0] or stop > time[-1]:
        raise ValueError(
            f"window {start:g} s to {stop:g} s lies outside the data, "
            f"{time[0]:g} s to {time[-1]:g} s"
        )
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or bits <= 0:
        raise ValueError(f"bits must be a positive integer, got {bits!r}")
    if not isinstance(sources, Mapping) or not sources:
        raise ValueError("sources must map each source name to a (voltage, current) pair")

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    steps = np.diff(grid)
    total = 0.0
    for name, pair in sources.items():
        try:
            voltage, current = pair
        except (TypeError, ValueError):
            raise ValueError(f"source '{name}' must be a (voltage, current) pair") from None
        voltage = _array(voltage, f"voltage of '{name}'")
        current = _array(current, f"current of '{name}'")
        _same_length(time, "time_s", voltage, f"voltage of '{name}'")
        _same_length(time, "time_s", current, f"current of '{name}'")
        # Interpolate only the ends, so a repeated time point keeps its step.
        power = voltage * current
        ends = np.interp([start, stop], time, power)
        power = np.concatenate(([ends[0]], power[inside], [ends[1]]))
        total += float(np.sum(0.5 * (power[1:] + power[:-1]) * steps))

    if total < 0:
        raise ValueError(
            "the sources absorb energy in total; pass delivered currents, "
            "not ngspice branch currents (see delivered_current)"
        )
    return total / bits * 1e12


# EYE

def eye_height(samples, bits):
    """Smallest sample of the 1-bits minus the largest sample of the 0-bits.

    The result is negative for a closed eye.
    """
    values = _array(samples, "samples")
    pattern = _bits(bits, "bits")
    _same_length(values, "samples", pattern, "bits")
    if not np.any(pattern == 1) or not np.any(pattern == 0):
        raise ValueError("bits must hold both 0 and 1 to measure an eye")
    return float(np.min(values[pattern == 1]) - np.max(values[pattern == 0]))


def eye_height_error_pct(model, transistors):
    """Difference between the model's eye and the transistors', in percent of the latter."""
    model_eye = _scalar(model, "model")
    reference = _scalar(transistors, "transistors")
    if reference == 0:
        raise ValueError("the transistor eye height is zero, so no relative error exists")
    return 100.0 * abs(model_eye - reference) / abs(reference)


# BIT ALIGNMENT

def count_bit_errors(received, sent):
    """Number of positions where received and sent differ (no inversion)."""
    got = _bits(received, "received")
    want = _bits(sent, "sent")
    _same_length(got, "received", want, "sent")
    return int(np.count_nonzero(got != want))


def align_bits(received, sent, window):
    """Offset at which received[offset:offset + window] best matches sent[:window].

    Both polarities are tried. Returns (offset, errors, inverted), where errors
    counts the mismatches in the window after inversion when inverted is True.
    The caller decides whether an inverted match is acceptable. Two candidates
    with equally few errors raise ValueError, so a periodic pattern must be
    searched over less than one period.
    """
    got = _bits(received, "received")
    want = _bits(sent, "sent")
    if isinstance(window, bool) or not isinstance(window, (int, np.integer)) or window <= 0:
        raise ValueError(f"window must be a positive integer, got {window!r}")
    if window > want.size:
        raise ValueError(f"window ({window}) is longer than sent ({want.size} bits)")
    if window > got.size:
        raise ValueError(f"window ({window}) is longer than received ({got.size} bits)")

    reference = want[:window]
    candidates = []
    for offset in range(got.size - window + 1):
        errors = int(np.count_nonzero(got[offset:offset + window] != reference))
        candidates.append((errors, offset, False))
        candidates.append((window - errors, offset, True))
    candidates.sort()
    best = candidates[0]
    if len(candidates) > 1 and candidates[1][0] == best[0]:
        runner = candidates[1]
        raise ValueError(
            f"ambiguous alignment: offset {best[1]} (inverted={best[2]}) and "
            f"offset {runner[1]} (inverted={runner[2]}) both give {best[0]} errors"
        )
    errors, offset, inverted = best
    return offset, errors, inverted


def first_clean_run(received, expected, run):
    """Index of the first of `run` consecutive positions where received equals expected.

    A record with no such run raises, because the figure it would give does not exist.
    """
    got = _bits(received, "received")
    want = _bits(expected, "expected")
    _same_length(got, "received", want, "expected")
    if isinstance(run, bool) or not isinstance(run, (int, np.integer)) or run <= 0:
        raise ValueError(f"run must be a positive integer, got {run!r}")
    clean = 0
    for index, agree in enumerate(got == want):
        clean = clean + 1 if agree else 0
        if clean == run:
            return index - run + 1
    raise ValueError(f"no {run} consecutive bits agree in {got.size}")


# WAVEFORM EDGES AND LEVELS

def _waveform(time_s, signal):
    time = _array(time_s, "time_s")
    values = _array(signal, "signal")
    _same_length(time, "time_s", values, "signal")
    if time.size < 2:
        raise ValueError("a waveform needs at least two points")
    _ascending(time, "time_s", strict=False)
    return time, values


def rising_edges(time_s, signal, threshold):
    """Times at which signal rises through threshold, by linear interpolation.

    A point exactly at the threshold counts as above it. A signal that never
    rises through the threshold raises ValueError.
    """
    time, values = _waveform(time_s, signal)
    level = _scalar(threshold, "threshold")
    above = values >= level
    crossings = np.flatnonzero(~above[:-1] & above[1:])
    if crossings.size == 0:
        raise ValueError(f"signal never rises through {level:g}")
    before = values[crossings]
    after = values[crossings + 1]
    fraction = (level - before) / (after - before)
    return time[crossings] + fraction * (time[crossings + 1] - time[crossings])


def sample_at_edges(time_s, signal, edge_times, threshold):
    """Logic level (0 or 1) of signal at each edge time, by linear interpolation.

    An edge outside the data, or a sample exactly at the threshold, raises
    ValueError instead of guessing a level.
    """
    time, values = _waveform(time_s, signal)
    edges = _array(edge_times, "edge_times")
    level = _scalar(threshold, "threshold")
    outside = (edges < time[0]) | (edges > time[-1])
    if np.any(outside):
        first = edges[np.argmax(outside)]
        raise ValueError(
            f"edge at {first:g} s lies outside the data, {time[0]:g} s to {time[-1]:g} s"
        )
    sampled = np.interp(edges, time, values)
    undecided = sampled == level
    if np.any(undecided):
        first = edges[np.argmax(undecided)]
        raise ValueError(f"signal sits exactly at the threshold at {first:g} s")
    return (sampled > level).astype(np.int8)


# RUN AGAINST RUN

def largest_edge_shift(reference_edges, candidate_edges, tolerance):
    """Largest distance from each reference edge to the nearest candidate edge.

    Every reference edge must have a candidate within tolerance, and the two
    runs must hold the same number of edges, so a lost or extra edge fails
    instead of shrinking the figure.
    """
    reference = _array(reference_edges, "reference_edges")
    candidate = _array(candidate_edges, "candidate_edges")
    limit = _scalar(tolerance, "tolerance")
    if reference.size == 0:
        raise ValueError("no reference edges to compare")
    if reference.size != candidate.size:
        raise ValueError(f"{reference.size} reference edges against {candidate.size} candidate edges")
    _ascending(candidate, "candidate_edges", strict=True)
    shifts = []
    for edge in reference:
        nearest = candidate[np.argmin(np.abs(candidate - edge))]
        if abs(nearest - edge) > limit:
            raise ValueError(f"no candidate edge within {limit:g} s of the reference edge at {edge:g} s")
        shifts.append(nearest - edge)
    return float(np.max(np.abs(shifts)))


# LATCH TIMING

def crossing_times(time_s, signal, threshold):
    """Times at which signal crosses threshold in either direction, by linear interpolation."""
    time, values = _waveform(time_s, signal)
    level = _scalar(threshold, "threshold")
    above = values >= level
    crossings = np.flatnonzero(above[:-1] != above[1:])
    before = values[crossings]
    after = values[crossings + 1]
    fraction = (level - before) / (after - before)
    return time[crossings] + fraction * (time[crossings + 1] - time[crossings])


def latch_change_window(time_s, outputs, sampling_edges, threshold, period):
    """Earliest and latest change of any latch output after its sampling edge.

    Each change is referred to the latest sampling edge before it, so a change
    belongs to the decision that caused it. Changes before the first edge or
    more than one period after the last are ignored. Returns (earliest,
    latest) in seconds; a run in which no output changed raises ValueError.
    """
    edges = _array(sampling_edges, "sampling_edges")
    if edges.size == 0:
        raise ValueError("no sampling edges")
    _ascending(edges, "sampling_edges", strict=True)
    span = _scalar(period, "period")
    delays = []
    for signal in outputs:
        for change in crossing_times(time_s, signal, threshold):
            index = np.searchsorted(edges, change, side="right") - 1
            if index < 0 or change - edges[index] > span:
                continue
            delays.append(change - edges[index])
    if not delays:
        raise ValueError("no latch output changed after a sampling edge")
    return float(min(delays)), float(max(delays))
