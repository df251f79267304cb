import pytest

from figrix.picode import CODES, code_to_lines, lines_to_code, slot_currents


def flat(code):
    q0, q1, lines = code_to_lines(code)
    return [q0, q1, *lines]


def test_known_codes():
    assert code_to_lines(0) == (0, 0, [0] * 31)
    assert code_to_lines(5) == (0, 0, [1] * 5 + [0] * 26)
    assert code_to_lines(31) == (0, 0, [1] * 31)
    assert code_to_lines(32) == (1, 0, [1] * 31)
    assert code_to_lines(40) == (1, 0, [1] * 23 + [0] * 8)
    assert code_to_lines(64) == (1, 1, [0] * 31)
    assert code_to_lines(96) == (0, 1, [1] * 31)
    assert code_to_lines(127) == (0, 1, [0] * 31)


def test_one_line_per_step_including_wrap():
    for code in range(CODES):
        now, after = flat(code), flat((code + 1) % CODES)
        changed = sum(a != b for a, b in zip(now, after))
        assert changed == 1, f"{code} -> {(code + 1) % CODES} changes {changed} lines"


def test_codes_distinct_and_inverse():
    patterns = {tuple(flat(code)) for code in range(CODES)}
    assert len(patterns) == CODES
    for code in range(CODES):
        assert lines_to_code(*code_to_lines(code)) == code


def test_phase_advances_through_quadrants():
    # the slot currents turn by one step per code, counter-clockwise from I towards Q
    assert slot_currents(0) == (31.5, 0.5)
    assert slot_currents(31) == (0.5, 31.5)
    assert slot_currents(32) == (-0.5, 31.5)
    assert slot_currents(64) == (-31.5, -0.5)
    assert slot_currents(127) == (31.5, -0.5)


@pytest.mark.parametrize("code", [-1, 128, 3.0, "7", True])
def test_bad_code_fails(code):
    with pytest.raises((ValueError, TypeError)):
        code_to_lines(code)


def test_bad_lines_fail():
    with pytest.raises(ValueError, match="thermometer"):
        lines_to_code(0, 0, [1, 0, 1] + [0] * 28)
    with pytest.raises(ValueError, match="31 weight lines"):
        lines_to_code(0, 0, [0] * 30)
    with pytest.raises(ValueError, match="not 0 or 1"):
        lines_to_code(2, 0, [0] * 31)
