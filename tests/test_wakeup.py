import math

import numpy as np
import pytest

from figrix.wakeup import (WakeupError, captured_codes, latest_valid, peak_excursion,
                           period_mean, settling_time, valid_from)

# SETTLING


def exponential(tau=20e-9, start=10e-9, initial=1.8, final=1.2, stop=300e-9, step=0.1e-9):
    time = np.arange(0, stop + step / 2, step)
    value = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, value


def test_settling_of_an_exponential_is_tau_times_log_ratio():
    time, value = exponential()
    expected = 20e-9 * math.log(0.6 / 0.03)
    assert settling_time(time, value, 1.2, 0.03, 10e-9) == pytest.approx(expected, rel=1e-3)


def test_settling_from_below_is_the_same():
    time, value = exponential(initial=0.6, final=1.2)
    expected = 20e-9 * math.log(0.6 / 0.03)
    assert settling_time(time, value, 1.2, 0.03, 10e-9) == pytest.approx(expected, rel=1e-3)


def test_settling_counts_the_last_excursion_not_the_first_entry():
    time = np.arange(0, 100e-9, 1e-9)
    value = np.full(time.size, 1.2)
    value[10:20] = 1.5
    value[60:65] = 1.3
    assert settling_time(time, value, 1.2, 0.03, 5e-9) == pytest.approx(65e-9 - 5e-9, abs=1e-9)


def test_settling_is_measured_from_start():
    time, value = exponential()
    early = settling_time(time, value, 1.2, 0.03, 0.0)
    late = settling_time(time, value, 1.2, 0.03, 10e-9)
    assert early - late == pytest.approx(10e-9, rel=1e-6)


def test_settling_fails_when_the_signal_never_moves():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(WakeupError, match="never leaves"):
        settling_time(time, np.full(101, 1.1), 1.1, 0.05, 0.1e-6)


def test_settling_fails_when_the_run_ends_outside_the_band():
    time, value = exponential(stop=40e-9)
    with pytest.raises(WakeupError, match="end of the run"):
        settling_time(time, value, 1.2, 0.03, 10e-9)


def test_settling_rejects_garbled_input():
    time, value = exponential()
    with pytest.raises(WakeupError, match="one length"):
        settling_time(time, value[:-1], 1.2, 0.03, 10e-9)
    with pytest.raises(WakeupError, match="missing"):
        settling_time(None, value, 1.2, 0.03, 10e-9)
    bad = value.copy()
    bad[5] = np.nan
    with pytest.raises(WakeupError, match="not finite"):
        settling_time(time, bad, 1.2, 0.03, 10e-9)
    with pytest.raises(WakeupError, match="outside the run"):
        settling_time(time, value, 1.2, 0.03, 1.0)
    with pytest.raises(WakeupError, match="tolerance"):
        settling_time(time, value, 1.2, 0.0, 10e-9)


# PERIOD MEAN

def test_period_mean_removes_clock_ripple():
    time = np.arange(0, 40e-9, 5e-12)
    value = 1.2 + 0.03 * np.sin(2 * np.pi * time / 2e-9) + 0.01 * np.sign(np.sin(2 * np.pi * time / 1e-9))
    centre, mean = period_mean(time, value, 2e-9)
    assert centre[0] == pytest.approx(1e-9, abs=5e-12)
    assert centre[-1] == pytest.approx(time[-1] - 1e-9, abs=5e-12)
    assert np.max(np.abs(mean - 1.2)) < 2e-4


def test_period_mean_of_a_step_is_a_centred_ramp():
    time = np.arange(0, 20e-9, 5e-12)
    value = np.where(time < 10e-9, 1.8, 1.2)
    centre, mean = period_mean(time, value, 2e-9)
    assert np.interp(10e-9, centre, mean) == pytest.approx(1.5, abs=2e-3)
    assert np.interp(9e-9, centre, mean) == pytest.approx(1.8, abs=2e-3)
    assert np.interp(11e-9, centre, mean) == pytest.approx(1.2, abs=2e-3)


def test_period_mean_rejects_bad_periods():
    time = np.arange(0, 4e-9, 5e-12)
    with pytest.raises(WakeupError, match="positive"):
        period_mean(time, np.ones(time.size), 0.0)
    with pytest.raises(WakeupError, match="longer than one period"):
        period_mean(time, np.ones(time.size), 5e-9)


# EXCURSION

@pytest.mark.parametrize("bump, dip, expected", [(0.014, -0.073, -0.073), (0.073, -0.014, 0.073)])
def test_excursion_picks_the_larger_side_in_both_orders(bump, dip, expected):
    time = np.arange(0, 10e-6, 0.1e-6)
    value = np.full(time.size, 1.2)
    value[20] += bump
    value[40] += dip
    assert peak_excursion(time, value, 1.2, 1e-6) == pytest.approx(expected)


def test_excursion_ignores_what_comes_before_start():
    time = np.arange(0, 10e-6, 0.1e-6)
    value = np.full(time.size, 1.2)
    value[5] = 2.0
    value[50] = 1.25
    assert peak_excursion(time, value, 1.2, 1e-6) == pytest.approx(0.05)


# SLICE CODES

def test_valid_from_finds_the_first_capture_of_the_final_run():
    times = np.arange(10) * 2e-9
    codes = [(0,) * 7] * 3 + [(1, 1, 1, 1, 1, 0, 0), (1, 1, 0, 0, 0, 0, 0)] + [(1, 1, 1, 1, 1, 0, 0)] * 5
    time, final = valid_from(times, codes, earliest=0.0)
    assert time == pytest.approx(10e-9)
    assert final == (1, 1, 1, 1, 1, 0, 0)


def test_valid_from_waits_for_earliest():
    times = np.arange(10) * 2e-9
    codes = [(1, 1, 1, 1, 1, 0, 0)] * 10
    time, _ = valid_from(times, codes, earliest=7e-9)
    assert time == pytest.approx(8e-9)


def test_valid_from_fails_without_a_steady_code():
    times = np.arange(8) * 2e-9
    codes = [(1, 1, 1, 1, 1, 0, 0), (1, 1, 1, 1, 0, 0, 0)] * 4
    with pytest.raises(WakeupError, match="no steady code"):
        valid_from(times, codes, earliest=0.0)


def test_valid_from_rejects_mismatched_input():
    with pytest.raises(WakeupError, match="length"):
        valid_from(np.arange(5) * 2e-9, [(0,) * 7] * 4, earliest=0.0)
    with pytest.raises(WakeupError, match="fewer than"):
        valid_from(np.arange(2) * 2e-9, [(0,) * 7] * 2, earliest=0.0)
    with pytest.raises(WakeupError, match="no capture"):
        valid_from(np.arange(5) * 2e-9, [(0,) * 7] * 5, earliest=1.0)


@pytest.mark.parametrize("late", ["0", "1"])
def test_latest_valid_picks_the_slowest_slice_in_both_orders(late):
    times = np.arange(12) * 2e-9
    good = (1, 1, 1, 1, 1, 0, 0)
    fast = [(0,) * 7] * 2 + [good] * 10
    slow = [(0,) * 7] * 7 + [good] * 5
    slices = {"0": (times, slow if late == "0" else fast), "1": (times, slow if late == "1" else fast)}
    time, name, finals = latest_valid(slices, earliest=0.0)
    assert time == pytest.approx(14e-9)
    assert name == late
    assert finals == {"0": good, "1": good}


def test_latest_valid_names_the_failing_slice():
    times = np.arange(8) * 2e-9
    good = [(1, 1, 1, 1, 1, 0, 0)] * 8
    toggling = [(1, 1, 1, 1, 1, 0, 0), (1, 1, 1, 1, 0, 0, 0)] * 4
    with pytest.raises(WakeupError, match="slice 3"):
        latest_valid({"0": (times, good), "3": (times, toggling)}, earliest=0.0)
    with pytest.raises(WakeupError, match="no slices"):
        latest_valid({}, earliest=0.0)


def test_captured_codes_sample_at_rising_edges_of_the_capture_clock():
    step = 10e-12
    time = np.arange(0, 10e-9, step)
    clock = np.where((time % 2e-9) >= 1e-9, 1.8, 0.0)
    high = np.full(time.size, 1.8)
    low = np.zeros(time.size)
    late = np.where(time > 5.5e-9, 1.8, 0.0)
    edges, codes = captured_codes(time, [high, high, late, low, low, low, low], clock, 0.9)
    assert edges == pytest.approx([1e-9, 3e-9, 5e-9, 7e-9, 9e-9], abs=step)
    assert codes[:3] == [(1, 1, 0, 0, 0, 0, 0)] * 3
    assert codes[3:] == [(1, 1, 1, 0, 0, 0, 0)] * 2


def test_captured_codes_fail_on_a_dead_clock():
    time = np.arange(0, 10e-9, 10e-12)
    with pytest.raises(WakeupError, match="capture clock"):
        captured_codes(time, [np.zeros(time.size)] * 7, np.zeros(time.size), 0.9)
    with pytest.raises(WakeupError, match="no latch"):
        captured_codes(time, [], np.zeros(time.size), 0.9)
