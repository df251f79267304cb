import numbers

import numpy as np

PERIOD = 127

# Bit order: the output is bit 6 xor bit 5, shifted in at bit 0, so bit 6 holds the oldest of the last seven bits


def check_state(state):
    if isinstance(state, bool) or not isinstance(state, numbers.Integral):
        raise TypeError(f"PRBS7 state must be an integer, got {state!r}")
    if not 0 < state <= 0x7F:
        raise ValueError(f"PRBS7 state must be a nonzero 7-bit value, got {state:#x}")
    return int(state)


def prbs7_next_state(state):
    """Return (next_state, output_bit)."""
    state = check_state(state)
    bit = ((state >> 6) ^ (state >> 5)) & 1
    return ((state << 1) | bit) & 0x7F, bit


def prbs7(count, state=0x7F):
    """Return count PRBS7 bits (0/1, uint8) starting from a nonzero 7-bit state."""
    if isinstance(count, bool) or not isinstance(count, numbers.Integral):
        raise TypeError(f"bit count must be an integer, got {count!r}")
    if count < 0:
        raise ValueError(f"bit count must not be negative, got {count}")
    state = check_state(state)

    bits = np.empty(int(count), dtype=np.uint8)
    for index in range(int(count)):
        state, bits[index] = prbs7_next_state(state)
    return bits

