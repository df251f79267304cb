from pathlib import Path

import numpy as np
import pytest

from figrix.clockmeas import (ClockMeasError, boundary_crossings, code_steps, code_windows, crossings,
                              curve_figures, decode_codes, delays_by_code, duty_cycles, pulse_widths, read_wrdata, shortest_pulse,
                              transition_times)
from figrix.picode import code_to_lines

CASES = Path(__file__).parent / "cases" / "clocks"
PERIOD = 2e-9
LSB = PERIOD / 128


def square(high_times, low_times, start=0.1e-9, edge=20e-12, step=1e-12, vdd=1.8):
    """Trapezoid wave alternating high and low for the given durations, measured at vdd/2."""
    points = [(0.0, 0.0), (start - edge / 2, 0.0)]
    t = start
    for high, low in zip(high_times, low_times):
        points += [(t + edge / 2, vdd), (t + high - edge / 2, vdd), (t + high + edge / 2, 0.0),
                   (t + high + low - edge / 2, 0.0)]
        t += high + low
    times, values = zip(*points)
    grid = np.arange(0.0, times[-1], step)
    return grid, np.interp(grid, times, values)


# FILES

def test_read_wrdata_two_vectors():
    time, vectors = read_wrdata(CASES / "two_vectors.txt", ["a", "b"])
    assert time[1] == pytest.approx(1e-10)
    assert vectors["a"][2] == pytest.approx(1.8)
    assert vectors["b"][2] == pytest.approx(0.0)


@pytest.mark.parametrize("name, names, message", [
    ("missing.txt", ["a", "b"], "no such file"),
    ("garbled.txt", ["a", "b"], "not a numeric table"),
    ("short_row.txt", ["a", "b"], "not a numeric table"),
    ("two_vectors.txt", ["a", "b", "c"], "expected 6"),
])
def test_read_wrdata_bad_input_fails(name, names, message):
    with pytest.raises(ClockMeasError, match=message):
        read_wrdata(CASES / name, names)


# EDGES

def test_crossings_rise_and_fall():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert crossings(time, value, 0.25, "rise") == pytest.approx([0.25])
    assert crossings(time, value, 0.25, "fall") == pytest.approx([2.75])
    with pytest.raises(ClockMeasError):
        crossings(time, value, 0.25, "up")


def test_transition_times_keep_rise_and_fall_apart():
    # 100 ps rising ramp and 200 ps falling ramp, so 20-80 % is 60 ps and 120 ps
    points = ([0, 100e-12, 200e-12, 1000e-12, 1200e-12, 2000e-12], [0, 0, 1.8, 1.8, 0, 0])
    time = np.arange(0, 2000e-12, 1e-12)
    value = np.interp(time, *points)
    rises = transition_times(time, value, 0.36, 1.44, "rise")
    falls = transition_times(time, value, 0.36, 1.44, "fall")
    assert rises == pytest.approx([60e-12], abs=0.5e-12)
    assert falls == pytest.approx([120e-12], abs=0.5e-12)


def test_duty_cycle_and_its_inverse():
    time, value = square([0.6e-9] * 4, [1.4e-9] * 4)
    assert duty_cycles(time, value, 0.9) == pytest.approx([0.3] * 3, abs=1e-3)
    assert duty_cycles(time, 1.8 - value, 0.9) == pytest.approx([0.7] * 3, abs=1e-3)
    assert duty_cycles(time, value, 0.9, start=4e-9).size == 1


def test_duty_cycle_sees_a_runt():
    time, value = square([1e-9, 0.3e-9, 0.5e-9, 1e-9], [1e-9, 0.2e-9, 1e-9, 1e-9])
    assert duty_cycles(time, value, 0.9) == pytest.approx([0.5, 0.6, 1 / 3], abs=1e-3)


# CODE SWEEP

def test_decode_codes_and_windows():
    rows = []
    for code in (0, 31, 32, 127):
        q0, q1, lines = code_to_lines(code)
        rows.append([1.8 * bit for bit in [q0, q1, *lines]])
    codes = decode_codes(np.array(rows), 0.9)
    assert list(codes) == [0, 31, 32, 127]
    windows = code_windows(np.array([0.0, 1.0, 2.0, 3.0, 4.0]), np.array([5, 5, 6, 6, 6]))
    assert windows == [(5, 0.0, 1.0), (6, 2.0, 4.0)]


def test_decode_codes_bad_lines_fail():
    bad = np.zeros((1, 33))
    bad[0, 5] = 1.8                      # w3 high with w0..w2 low
    with pytest.raises(ClockMeasError, match="thermometer"):
        decode_codes(bad, 0.9)
    with pytest.raises(ClockMeasError, match="33 code lines"):
        decode_codes(np.zeros((2, 32)), 0.9)


def synthetic_sweep(delay_of_code, settle=4e-9, window=6e-9):
    reference = np.arange(1e-9, 128 * window + 2e-9, PERIOD)
    windows, rises = [], []
    for code in range(128):
        start = code * window
        windows.append((code, start, start + window))
        for edge in reference:
            t = edge + delay_of_code(code)
            if start <= t <= start + window:
                rises.append(t)
    return reference, np.array(rises), windows


def test_delays_by_code_recovers_curve_across_the_wrap():
    # delays wrap past one period near code 100
    reference, rises, windows = synthetic_sweep(lambda code: (450e-12 + code * LSB) % PERIOD)
    delays = delays_by_code(reference, rises, windows, PERIOD, 4e-9)
    assert delays[0] == pytest.approx(450e-12)
    assert delays[127] == pytest.approx((450e-12 + 127 * LSB) % PERIOD)
    figures = curve_figures(delays, PERIOD)
    assert figures["max_step"] == pytest.approx(LSB)
    assert figures["min_step"] == pytest.approx(LSB)
    assert figures["inl"] == pytest.approx(0, abs=1e-15)
    assert figures["monotonic"] == 1


def test_delays_by_code_missing_code_fails():
    reference, rises, windows = synthetic_sweep(lambda code: 300e-12 + code * LSB)
    with pytest.raises(ClockMeasError, match="no delay for codes"):
        delays_by_code(reference, rises, windows[:-1], PERIOD, 4e-9)
    with pytest.raises(ClockMeasError, match="no clock edge"):
        delays_by_code(reference, rises[rises > 100e-9], windows, PERIOD, 4e-9)

def test_delays_by_code_uses_the_last_window_of_a_code():
    reference, rises, windows = synthetic_sweep(lambda code: 300e-12 + code * LSB)
    start = windows[-1][2]
    windows.append((0, start, start + 6e-9))
    reference = np.arange(1e-9, start + 8e-9, PERIOD)
    rises = np.append(rises, [edge + 303e-12 for edge in reference if start <= edge + 303e-12 <= start + 6e-9])
    assert delays_by_code(reference, rises, windows, PERIOD, 4e-9)[0] == pytest.approx(303e-12)
    rises[-1] += 40e-12
    with pytest.raises(ClockMeasError, match="seen twice"):
        delays_by_code(reference, rises, windows, PERIOD, 4e-9)



def ideal(offset=300e-12):
    return (offset + LSB * np.arange(128)) % PERIOD


def test_curve_planted_bump_gives_dnl_and_inl():
    delays = ideal()
    delays[50] += 5e-12
    figures = curve_figures(delays, PERIOD)
    assert figures["max_step"] == pytest.approx(LSB + 5e-12)
    assert figures["min_step"] == pytest.approx(LSB - 5e-12)
    assert figures["dnl_max_lsb"] == pytest.approx(5e-12 / LSB)
    assert figures["inl"] == pytest.approx(2.5e-12)
    assert figures["monotonic"] == 1


@pytest.mark.parametrize("big, small", [(20, 90), (90, 20)])
def test_curve_worst_steps_in_both_orders(big, small):
    delays = ideal()
    delays[big:] += 8e-12                # step into code big is LSB + 8 ps
    delays[small:] -= 12e-12             # step into code small is LSB - 12 ps
    figures = curve_figures(delays, PERIOD)
    # the wrap step takes back the 4 ps that the two planted steps leave over
    assert figures["max_step"] == pytest.approx(LSB + 8e-12)
    assert figures["min_step"] == pytest.approx(LSB - 12e-12)
    assert figures["dnl_max_lsb"] == pytest.approx(12e-12 / LSB)


def test_curve_backward_step_is_not_monotonic():
    delays = ideal()
    delays[70:] -= 20e-12
    delays[71:] += 20e-12
    figures = curve_figures(delays, PERIOD)
    assert figures["monotonic"] == 0
    assert figures["min_step"] == pytest.approx(LSB - 20e-12)


def test_curve_running_backwards_fails():
    with pytest.raises(ClockMeasError, match="turns by -1"):
        curve_figures(ideal()[::-1], PERIOD)
    with pytest.raises(ClockMeasError, match="not finite"):
        curve_figures(np.array([1e-12, np.nan, 3e-12]), PERIOD)


def test_code_steps_and_boundary_crossings():
    windows = [(code, float(index), float(index) + 0.5) for index, code in enumerate([30, 31, 32, 31, 32, 33])]
    steps = code_steps(windows)
    assert [(before, after) for _, before, after in steps] == [(30, 31), (31, 32), (32, 31), (31, 32), (32, 33)]
    assert steps[1][0] == 2.0
    counts = boundary_crossings(steps)
    assert counts[(31, 32)] == (2, 1)
    assert counts[(127, 0)] == (0, 0)
    wrap = code_steps([(127, 0.0, 0.5), (0, 1.0, 1.5), (127, 2.0, 2.5)])
    assert boundary_crossings(wrap)[(127, 0)] == (1, 1)


def test_code_jump_fails():
    with pytest.raises(ClockMeasError, match="from 63 to 65"):
        code_steps([(63, 0.0, 0.5), (65, 1.0, 1.5)])


# PULSES

def test_square_wave_pulses():
    time, value = square([1e-9] * 5, [1e-9] * 5)
    highs, lows = pulse_widths(time, value, 0.9)
    assert highs == pytest.approx([1e-9] * 5, abs=1e-12)
    assert lows == pytest.approx([1e-9] * 4, abs=1e-12)
    worst = shortest_pulse({"ck0": (time, value)}, 0.9, PERIOD)
    assert worst[0] == pytest.approx(0.5, abs=1e-3)


def test_runt_is_found_with_its_polarity():
    # a 200 ps low runt splits the third high pulse
    time, value = square([1e-9, 1e-9, 0.3e-9, 0.5e-9, 1e-9], [1e-9, 1e-9, 0.2e-9, 1e-9, 1e-9])
    fraction, name, polarity = shortest_pulse({"ck0": (time, value)}, 0.9, PERIOD)
    assert (fraction, name, polarity) == (pytest.approx(0.1, abs=1e-3), "ck0", "low")
    fraction, name, polarity = shortest_pulse({"ck0": (time, 1.8 - value)}, 0.9, PERIOD)
    assert (fraction, name, polarity) == (pytest.approx(0.1, abs=1e-3), "ck0", "high")


@pytest.mark.parametrize("first, second", [("ck0", "ck180"), ("ck180", "ck0")])
def test_shortest_pulse_picks_worst_trace_in_both_orders(first, second):
    clean = square([1e-9] * 5, [1e-9] * 5)
    runt = square([1e-9, 0.7e-9, 1e-9, 1e-9], [1e-9, 1e-9, 1e-9, 1e-9])
    traces = {first: clean, second: runt}
    fraction, name, polarity = shortest_pulse(traces, 0.9, PERIOD)
    assert (fraction, name, polarity) == (pytest.approx(0.35, abs=1e-3), second, "high")


def test_missing_or_stuck_clock_fails():
    with pytest.raises(ClockMeasError, match="no trace"):
        shortest_pulse({}, 0.9, PERIOD)
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(ClockMeasError, match="fewer than 2"):
        shortest_pulse({"ck0": (time, np.full(time.size, 1.8))}, 0.9, PERIOD)
