import math
import numbers

import numpy as np

TX_COMMON_MODE = 0.9  # V, each Thevenin leg
EDGE_FULL_PER_20_80 = 1 / 0.6  # linear ramp: 0-100 % time over 20-80 % time


def check_bits(bits):
    if isinstance(bits, (str, bytes)):
        raise TypeError("bits must be a sequence of 0/1 values, not a string")
    try:
        array = np.asarray(bits, dtype=float)
    except (TypeError, ValueError) as error:
        raise TypeError(f"bits must be a sequence of 0/1 values: {error}") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError("bits must be a non-empty one-dimensional sequence")
    if not np.all((array == 0) | (array == 1)):
        bad = array[(array != 0) & (array != 1)][0]
        raise ValueError(f"bits must be 0 or 1, found {bad!r}")
    return array.astype(np.uint8)


def check_number(name, value, minimum=None, strict=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise TypeError(f"{name} must be a finite number, got {value!r}")
    if minimum is not None and (value < minimum or (strict and value == minimum)):
        raise ValueError(f"{name} must be {'above' if strict else 'at least'} {minimum:g}, got {value:g}")
    return float(value)


def tx_pwl(bits, ui=500e-12, edge_20_80=60e-12, v_cm=TX_COMMON_MODE,
           v_swing_diff_pp=2.0, t_start=1e-9, t_stop=None):
    """Return (points_p, points_n), the (time, volts) corners of the two Thevenin legs.

    Both legs sit at v_cm from t = 0 until t_start. Bit k occupies
    [t_start + k*ui, t_start + (k+1)*ui) and its edge is a linear ramp that
    starts at the bit boundary and lasts edge_20_80 / 0.6. A 1 drives the p
    leg high. Each leg swings v_swing_diff_pp / 4 about v_cm.
    """
    bits = check_bits(bits)
    ui = check_number("ui", ui, 0, strict=True)
    edge_20_80 = check_number("edge_20_80", edge_20_80, 0, strict=True)
    v_cm = check_number("v_cm", v_cm)
    v_swing_diff_pp = check_number("v_swing_diff_pp", v_swing_diff_pp, 0, strict=True)
    t_start = check_number("t_start", t_start, 0)
    t_end = t_start + bits.size * ui
    t_stop = t_end if t_stop is None else check_number("t_stop", t_stop, t_end)

    edge_full = edge_20_80 * EDGE_FULL_PER_20_80
    if edge_full > ui:
        raise ValueError(f"a {edge_full * 1e12:.0f} ps edge does not fit in a {ui * 1e12:.0f} ps bit")

    # P LEG CORNERS
    amplitude = v_swing_diff_pp / 4
    times = [0.0]
    levels = [0.0]
    previous = 0.0
    for index, bit in enumerate(bits):
        level = amplitude if bit else -amplitude
        if level == previous:
            continue
        boundary = t_start + index * ui
        if boundary > times[-1]:
            times.append(boundary)
            levels.append(previous)
        times.append(boundary + edge_full)
        levels.append(level)
        previous = level
    if t_stop > times[-1]:
        times.append(t_stop)
        levels.append(previous)

    points_p = [(time, v_cm + level) for time, level in zip(times, levels)]
    points_n = [(time, v_cm - level) for time, level in zip(times, levels)]
    return points_p, points_n


def write_pwl(path, points, element, positive, negative="0"):
    """Write one inline PWL voltage source, for .include in an ngspice deck."""
    if not isinstance(element, str) or not element[:1].lower() == "v" or not element.isidentifier():
        raise ValueError(f"element must be a voltage source name such as 'vtxp', got {element!r}")
    for node in (positive, negative):
        if not isinstance(node, str) or not node or any(char.isspace() for char in node):
            raise ValueError(f"node names must be non-empty words, got {node!r}")
    try:
        table = np.asarray(points, dtype=float)
    except (TypeError, ValueError) as error:
        raise TypeError(f"points must be (time, volts) pairs: {error}") from None
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] == 0:
        raise ValueError("points must be a non-empty list of (time, volts) pairs")
    if not np.all(np.isfinite(table)):
        raise ValueError("points hold a value that is not finite")
    if table[0, 0] != 0 or np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError("PWL times must start at 0 and rise strictly")

    pairs = [f"{time:.12g} {volts:.9g}" for time, volts in table]
    lines = [f"{element} {positive} {negative} pwl("]
    for first in range(0, len(pairs), 4):
        lines.append("+ " + "  ".join(pairs[first:first + 4]))
    lines.append("+ )")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
