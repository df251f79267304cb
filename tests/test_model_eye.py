import math

import numpy as np
import pytest

from figrix.model import budget, eye

UI = eye.UI
STEP = 1e-12


def triangle(peak=1e-9, width=UI, height=1.0, span=20 * UI):
    """Pulse rising over one width to its peak and falling over the next."""
    grid = STEP * np.arange(int(round(span / STEP)) + 1)
    h = height * np.clip(1 - np.abs(grid - peak) / width, 0, None)
    return grid, h


def cursor_pulse(values, phase=1e-9, span=20 * UI):
    """Pulse whose samples at phase + k UI are values[k], k from -1; straight lines between."""
    grid = STEP * np.arange(int(round(span / STEP)) + 1)
    times = phase + UI * np.arange(-2, len(values))
    h = np.interp(grid, times, np.concatenate(([0.0], values, [0.0])), left=0.0, right=0.0)
    return grid, h


# LOCK PHASE

def test_lock_of_a_symmetric_pulse_is_its_peak():
    grid, h = triangle(width=1.6 * UI)
    assert eye.mm_lock_phase(grid, h) == pytest.approx(1e-9, abs=1e-12)


def test_lock_moves_towards_the_longer_tail():
    # rising over 0.8 UI, falling over 1.6 UI: h(+1) = 1 - (UI + d) / 1.6 UI and h(-1) = 1 - (UI - d) / 0.8 UI
    grid = STEP * np.arange(20001)
    rise, fall = 0.8 * UI, 1.6 * UI
    h = np.where(grid < 1e-9, np.clip(1 - (1e-9 - grid) / rise, 0, None), np.clip(1 - (grid - 1e-9) / fall, 0, None))
    lock = eye.mm_lock_phase(grid, h)
    d = lock - 1e-9
    assert 0 < d < UI / 2
    assert 1 - (UI + d) / fall == pytest.approx(max(0.0, 1 - (UI - d) / rise), abs=2e-3)


def test_lock_needs_a_zero_of_the_detector():
    # a flat top three UI long: h(+1) - h(-1) falls to zero but never below it
    grid = STEP * np.arange(20001)
    h = np.where((grid >= 4e-9) & (grid <= 4e-9 + 3 * UI), 1.0, 0.0)
    with pytest.raises(eye.EyeError):
        eye.mm_lock_phase(grid, h)


# PEAK DISTORTION

def test_pda_eye_of_known_cursors():
    grid, h = cursor_pulse([0.1, 1.0, 0.2, -0.05])
    assert eye.pda_eye(grid, h, 1e-9) == pytest.approx(2 * (1.0 - 0.35), abs=1e-9)


def test_pda_eye_counts_a_negative_cursor_against_the_eye():
    grid, h = cursor_pulse([0.0, 1.0, -0.3])
    assert eye.pda_eye(grid, h, 1e-9) == pytest.approx(1.4, abs=1e-9)


def test_pda_best_phase_is_the_clean_one():
    grid, h = cursor_pulse([0.1, 1.0, 0.1])
    height, phase = eye.pda_eye_height(grid, h)
    assert phase == pytest.approx(1e-9, abs=2e-12)
    assert height == pytest.approx(1.6, abs=1e-3)


def test_pulse_with_nan_fails():
    grid, h = triangle()
    h[5] = np.nan
    with pytest.raises(eye.EyeError):
        eye.pda_eye_height(grid, h)


def test_pulse_of_unequal_lengths_fails():
    grid, h = triangle()
    with pytest.raises(eye.EyeError):
        eye.mm_lock_phase(grid, h[:-1])


# SUPERPOSITION

def test_superposition_eye_by_hand():
    # v_n = b_n + 0.25 b_(n-1), b = 2 bit - 1, bit n launched at 2 ns + n UI, sampled 1 ns later
    grid, h = cursor_pulse([0.0, 1.0, 0.25])
    bits = [1, 0, 1, 1, 0, 0]
    times = 2e-9 + 1e-9 + UI * np.arange(1, 6)
    height, samples = eye.superposition_eye(grid, h, bits, times, first_bit=1)
    assert samples == pytest.approx([-0.75, 0.75, 1.25, -0.75, -1.25], abs=1e-9)
    assert height == pytest.approx(0.75 - (-0.75), abs=1e-9)


def test_superposition_eye_adds_the_offset_to_both_sides():
    grid, h = cursor_pulse([0.0, 1.0, 0.25])
    bits = [1, 0, 1, 1, 0, 0]
    times = 3e-9 + UI * np.arange(1, 6)
    _, samples = eye.superposition_eye(grid, h, bits, times, first_bit=1, offset=0.1)
    assert samples[0] == pytest.approx(-0.65, abs=1e-9)


def test_superposition_eye_outside_the_bits_fails():
    grid, h = cursor_pulse([0.0, 1.0])
    with pytest.raises(eye.EyeError):
        eye.superposition_eye(grid, h, [1, 0, 1], 3e-9 + UI * np.arange(3), first_bit=1)


def test_superposition_rejects_garbled_bits():
    grid, h = cursor_pulse([0.0, 1.0])
    with pytest.raises(eye.EyeError):
        eye.superposition(grid, h, [1, 2, 0], [3e-9])


# STATISTICAL EYE

def test_code_probabilities_of_a_noiseless_sample():
    thresholds = [(j - 3) * 0.1 for j in range(7)]
    assert np.argmax(eye.code_probabilities(0.15, thresholds, 0.0)) == 5
    assert np.argmax(eye.code_probabilities(-0.35, thresholds, 0.0)) == 0


def test_error_probability_is_the_gaussian_tail():
    grid, h = cursor_pulse([0.0, 0.02, 0.0])
    thresholds = [-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3]
    sigma = 0.01
    ber = eye.error_probability(grid, h, 1e-9, [0, 1, 0, 0], thresholds, sigma)
    assert ber == pytest.approx(0.5 * math.erfc(2 / math.sqrt(2)), rel=1e-6)


def test_error_probability_of_an_open_eye_without_noise_is_zero():
    grid, h = cursor_pulse([0.02, 0.25, 0.05])
    thresholds = [(j - 3) * 0.1 for j in range(7)]
    assert eye.error_probability(grid, h, 1e-9, [0, 1, 0, 0], thresholds, 0.0) == 0.0


def test_a_wrong_tap_sign_gives_every_decision_wrong():
    grid, h = cursor_pulse([0.0, 0.25, 0.0])
    thresholds = [(j - 3) * 0.1 for j in range(7)]
    assert eye.error_probability(grid, h, 1e-9, [0, -1, 0, 0], thresholds, 0.0) == 1.0


def test_ffe_taps_cancel_a_post_cursor():
    grid, h = cursor_pulse([0.0, 1.0, 0.5])
    taps = eye.ffe_taps(grid, h, 1e-9)
    assert taps[1] == 24
    assert taps[2] < 0


# BATHTUB AND MARGIN

def bathtub_with_edges(left, right, step=UI / 100):
    offsets = np.arange(-UI, UI + step / 2, step)
    ber = np.where((offsets > left) & (offsets < right), 1e-20, 1e-3)
    return offsets, ber


def test_margin_of_a_centred_eye_is_its_width():
    offsets, ber = bathtub_with_edges(-0.3 * UI, 0.3 * UI)
    assert eye.timing_margin_ui(offsets, ber) == pytest.approx(0.6, abs=0.02)


def test_off_centre_eye_fails_where_its_total_width_would_pass():
    offsets, ber = bathtub_with_edges(-0.05 * UI, 0.55 * UI)
    width = (0.55 + 0.05)
    assert width >= 0.25
    assert eye.timing_margin_ui(offsets, ber) == pytest.approx(0.1, abs=0.02)
    assert eye.timing_margin_ui(offsets, ber) < 0.25


def test_margin_is_the_same_with_the_eye_mirrored():
    offsets, ber = bathtub_with_edges(-0.55 * UI, 0.05 * UI)
    assert eye.timing_margin_ui(offsets, ber) == pytest.approx(0.1, abs=0.02)


def test_margin_is_zero_when_the_lock_phase_is_closed():
    offsets, ber = bathtub_with_edges(0.1 * UI, 0.5 * UI)
    assert eye.timing_margin_ui(offsets, ber) == 0.0


def test_bathtub_that_never_rises_fails():
    offsets = np.linspace(-UI, UI, 101)
    with pytest.raises(eye.EyeError):
        eye.timing_margin_ui(offsets, np.full(101, 1e-20))


def test_garbled_bathtub_fails():
    offsets, ber = bathtub_with_edges(-0.3 * UI, 0.3 * UI)
    ber[10] = np.nan
    with pytest.raises(eye.EyeError):
        eye.timing_margin_ui(offsets, ber)


def test_bounded_jitter_closes_each_side_by_half():
    offsets, ber = bathtub_with_edges(-0.3 * UI, 0.3 * UI)
    jittered = eye.with_jitter(offsets, ber, 0.0, 0.2 * UI)
    assert eye.timing_margin_ui(offsets, jittered) == pytest.approx(0.4, abs=0.03)


def test_random_jitter_keeps_a_flat_bathtub_flat():
    offsets = np.linspace(-UI, UI, 201)
    flat = np.full(201, 1e-5)
    assert eye.with_jitter(offsets, flat, 2e-12, 0.0) == pytest.approx(flat)


# BUDGET

def test_kt_over_c_at_room_temperature():
    assert budget.kt_over_c(26.85, 210e-15) == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300 / 210e-15))
    assert budget.kt_over_c(26.85, 210e-15) == pytest.approx(198.6e-6, rel=1e-3)


def test_noise_sum_takes_only_terms_in_the_eye():
    terms = [budget.Term("a", 3e-3, "V rms", "measured", ""), budget.Term("b", 4e-3, "V rms", "assumed", ""),
             budget.Term("c", 10e-3, "V rms", "assumed", "", in_eye=False), budget.Term("d", 5e-3, "V", "measured", "")]
    assert budget.noise_rms(terms) == pytest.approx(5e-3)


def test_bounded_jitter_sums_peak_to_peak_terms():
    terms = budget.timing_terms(4, ("assumed", "test"), [0.0, 1e-12, -1e-12, 0.5e-12], 0.5, [0.0, 2e-12])
    expected = budget.PI_STEP + 4 * budget.PI_STEP + budget.PI_NONLINEARITY + 2e-12
    assert budget.bounded_jitter(terms) == pytest.approx(expected)
