import numpy as np
import pytest

from figrix.prbs import PERIOD, prbs7, prbs7_next_state

# The standard PRBS7 stream that follows seven ones, and by hand the stream after state 0000001.
AFTER_ALL_ONES = "0000001000001100001010001111"
AFTER_ONE = "00000110000101"


def as_text(bits):
    return "".join(str(int(bit)) for bit in bits)


# SEQUENCE
def test_known_start_from_all_ones():
    assert as_text(prbs7(len(AFTER_ALL_ONES))) == AFTER_ALL_ONES


def test_bit_order_from_lowest_state():
    assert as_text(prbs7(len(AFTER_ONE), state=0x01)) == AFTER_ONE
    assert prbs7_next_state(0x7F) == (0x7E, 0)
    assert prbs7_next_state(0x01) == (0x02, 0)
    assert prbs7_next_state(0x40) == (0x01, 1)
    assert prbs7_next_state(0x20) == (0x41, 1)
    assert prbs7_next_state(0x1F) == (0x3E, 0)


def test_recurrence_is_x7_x6_1():
    bits = prbs7(300, state=0x35)
    assert np.array_equal(bits[7:], bits[:-7] ^ bits[1:-6])


def test_period_is_127_and_maximal():
    bits = prbs7(3 * PERIOD, state=0x2A)
    assert PERIOD == 127
    assert np.array_equal(bits[:PERIOD], bits[PERIOD:2 * PERIOD])
    assert int(bits[:PERIOD].sum()) == 64
    windows = {as_text(np.roll(bits[:PERIOD], -start)[:7]) for start in range(PERIOD)}
    assert len(windows) == 127 and "0000000" not in windows


def test_empty_count():
    assert prbs7(0).size == 0


# BAD INPUT
@pytest.mark.parametrize("state", [0, 0x80, -1])
def test_bad_seed_fails(state):
    with pytest.raises(ValueError, match="nonzero 7-bit"):
        prbs7(10, state=state)


@pytest.mark.parametrize("state", ["7F", 1.0, None, True])
def test_garbled_seed_fails(state):
    with pytest.raises(TypeError, match="state must be an integer"):
        prbs7(10, state=state)


def test_bad_count_fails():
    with pytest.raises(ValueError, match="must not be negative"):
        prbs7(-1)
    with pytest.raises(TypeError, match="count must be an integer"):
        prbs7(2.5)
    with pytest.raises(TypeError, match="count must be an integer"):
        prbs7("127")
