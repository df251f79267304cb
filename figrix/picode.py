STEPS = 32
QUADRANTS = 4
CODES = STEPS * QUADRANTS
WEIGHT_LINES = STEPS - 1


def code_to_lines(code):
    """Return (q0, q1, [w0..w30]) for a code in 0..127."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise TypeError(f"code must be an int, got {code!r}")
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} outside 0..{CODES - 1}")
    quadrant, step = divmod(code, STEPS)
    gray = quadrant ^ (quadrant >> 1)

    # odd quadrants count the weight down, so a boundary moves only q0 or q1
    weight = step if quadrant % 2 == 0 else WEIGHT_LINES - step
    lines = [1 if k < weight else 0 for k in range(WEIGHT_LINES)]
    return gray & 1, (gray >> 1) & 1, lines


def lines_to_code(q0, q1, lines):
    """Inverse of code_to_lines. Raises ValueError on a line pattern that no code produces."""
    lines = list(lines)
    if len(lines) != WEIGHT_LINES:
        raise ValueError(f"expected {WEIGHT_LINES} weight lines, got {len(lines)}")
    for value in [q0, q1, *lines]:
        if value not in (0, 1):
            raise ValueError(f"line value {value!r} is not 0 or 1")
    weight = sum(lines)
    if lines != [1] * weight + [0] * (WEIGHT_LINES - weight):
        raise ValueError(f"weight lines are not a thermometer: {''.join(map(str, lines))}")

    gray = q0 | (q1 << 1)
    quadrant = gray ^ (gray >> 1)
    step = weight if quadrant % 2 == 0 else WEIGHT_LINES - weight
    return quadrant * STEPS + step


def slot_currents(code):
    """Relative I and Q slot currents in unit cells, signed by the quadrant's inversions."""
    q0, q1, lines = code_to_lines(code)
    weight = sum(lines)
    i_slot = (WEIGHT_LINES - weight + 0.5) * (-1 if q0 else 1)
    q_slot = (weight + 0.5) * (-1 if q1 else 1)
    return i_slot, q_slot
