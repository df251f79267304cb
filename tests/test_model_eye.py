import math

import numpy as np
import pytest

from figrix.model import budget, eye, frontend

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


# LOCK PHASE OF THE LOOP

def linear_front_end(first_edge=230e-12, skew=(0.0, 0.0, 0.0, 0.0), peak=2.75e-9):
    """Triangle pulse peaking at `peak`, and an interpolator of exactly UI / 32 a step."""
    grid, h = triangle(peak=peak, width=1.6 * UI, span=16e-9)
    codes = [0, 32, 64, 96]
    return frontend.check({
        "generated_by": "test", "corner": "tt", "ui_s": UI,
        "pulse": {"t0_s": 0.0, "dt_s": STEP, "h_v": h.tolist()},
        "v_offset_v": 0.0, "thresholds_v": [[0.1 * (j - 3) for j in range(7)]] * 4,
        "noise_rms_v": 0.0, "pedestal_v": 0.0, "kickback_v": 0.0,
        "phase": {"codes": codes, "ck0_edge_s": [first_edge + code * UI / 32 for code in codes]},
        "skew_s": list(skew), "rj_rms_s": 0.0, "wakeup_ns": 0.0, "cm_wait_ns": 0.0, "offset_ppm": 0.0,
    })


def test_code_maps_to_its_phase_in_the_pulse():
    # code 8 samples at 230 + 8 x 15.625 = 355 ps, which is 2.855 ns after the launch of bit -3
    front = linear_front_end()
    assert eye.code_phase(front, 8) == pytest.approx(2.855e-9, abs=0.1e-12)
    assert eye.code_phase(front, 8, slice_index=2) == pytest.approx(2.855e-9, abs=0.1e-12)


def test_a_code_one_ui_on_gives_the_same_phase():
    front = linear_front_end()
    for code in (3, 20, 90):
        assert eye.code_phase(front, code + 32) == pytest.approx(eye.code_phase(front, code), abs=0.1e-12)
    assert eye.code_phase(front, 9) - eye.code_phase(front, 8) == pytest.approx(UI / 32, abs=0.1e-12)


def test_phase_stays_within_half_a_ui_of_the_peak():
    front = linear_front_end()
    phases = [eye.code_phase(front, code) for code in range(128)]
    assert min(phases) >= 2.75e-9 - UI / 2 - 1e-15 and max(phases) < 2.75e-9 + UI / 2


def test_skew_moves_only_its_own_slice():
    front = linear_front_end(skew=(0.0, 3e-12, -2e-12, 0.0))
    assert eye.code_phase(front, 8, slice_index=1) - eye.code_phase(front, 8) == pytest.approx(3e-12, abs=0.1e-12)
    assert eye.code_phase(front, 8, slice_index=2) - eye.code_phase(front, 8) == pytest.approx(-2e-12, abs=0.1e-12)


def test_loop_lock_phase_weights_codes_by_their_words():
    front = linear_front_end(skew=(0.0, 4e-12, 0.0, 0.0))
    lock = eye.loop_lock_phase(front, [8, 8, 8, 9])
    assert lock == pytest.approx(2.855e-9 + 1e-12 + UI / 32 / 4, abs=0.1e-12)
    assert eye.loop_lock_phase(front, [9, 8, 8, 8]) == pytest.approx(lock, abs=1e-18)


@pytest.mark.parametrize("codes", [[], [8.5, 9.0], [[8, 9]]])
def test_loop_lock_phase_of_garbled_codes_fails(codes):
    with pytest.raises(eye.EyeError):
        eye.loop_lock_phase(linear_front_end(), codes)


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
    ber = eye.error_probability(grid, h, 1e-9, eye.ones_table([0, 1, 0, 0]), thresholds, sigma)
    assert ber == pytest.approx(0.5 * math.erfc(2 / math.sqrt(2)), rel=1e-6)


def test_error_probability_of_an_open_eye_without_noise_is_zero():
    grid, h = cursor_pulse([0.02, 0.25, 0.05])
    thresholds = [(j - 3) * 0.1 for j in range(7)]
    assert eye.error_probability(grid, h, 1e-9, eye.ones_table([0, 1, 0, 0]), thresholds, 0.0) == 0.0


def test_a_wrong_tap_sign_gives_every_decision_wrong():
    grid, h = cursor_pulse([0.0, 0.25, 0.0])
    thresholds = [(j - 3) * 0.1 for j in range(7)]
    assert eye.error_probability(grid, h, 1e-9, eye.ones_table([0, -1, 0, 0]), thresholds, 0.0) == 1.0


# TAPS THE LOGIC HOLDS

def test_held_decisions_weigh_each_tap_set_by_its_words():
    # Codes 3 and 4 sit either side of zero. With taps [0, 1, 0, 0] the sample (this = code 4,
    # level +1) decides 1; with [0, -1, 0, 0] it decides 0. Held 3 words and 1 word, the share
    # that decides 1 is 3/4 there and 1/4 for this = code 3, whatever the neighbours.
    table = eye.held_decisions([([0, 1, 0, 0], 3), ([0, -1, 0, 0], 1)])
    assert table[5, 4, 2, 7] == pytest.approx(0.75)
    assert table[0, 3, 6, 1] == pytest.approx(0.25)
    # The order of the history does not matter.
    assert np.array_equal(table, eye.held_decisions([([0, -1, 0, 0], 1), ([0, 1, 0, 0], 3)]))


def test_error_probability_of_a_history_is_the_weighted_average():
    # Worked by hand: a clean pulse of 0.25 V with no noise decides every bit right with the
    # main tap +1 and every bit wrong with -1. Held 3 words against 1, the BER is 1/4.
    grid, h = cursor_pulse([0.0, 0.25, 0.0])
    thresholds = [(j - 3) * 0.1 for j in range(7)]
    table = eye.held_decisions([([0, 1, 0, 0], 3), ([0, -1, 0, 0], 1)])
    assert eye.error_probability(grid, h, 1e-9, table, thresholds, 0.0) == pytest.approx(0.25)
    swapped = eye.held_decisions([([0, 1, 0, 0], 1), ([0, -1, 0, 0], 3)])
    assert eye.error_probability(grid, h, 1e-9, swapped, thresholds, 0.0) == pytest.approx(0.75)


@pytest.mark.parametrize("history", [
    [],
    [([0, 1, 0], 3)],
    [([0, 1, 0, 0], 0)],
    [([0, 1, 0, 0], 2.5)],
    [([0, 40, 0, 0], 1)],
    [([0, 1, 0, 0],)],
])
def test_garbled_tap_history_fails(history):
    with pytest.raises(eye.EyeError):
        eye.held_decisions(history)


# PARTS

def test_a_slice_offset_reaches_only_its_own_samples():
    # One slice of four has its middle threshold 0.2 V high: a one of 0.15 V that it samples
    # reads as a zero. It takes a quarter of the samples, and over a PRBS7 period 64 of 127
    # bits are ones, so the BER is 64 / 127 / 4.
    grid, h = cursor_pulse([0.0, 0.15, 0.0])
    nominal = np.array([(j - 3) * 0.1 for j in range(7)])
    shifted = nominal.copy()
    shifted[3] += 0.2
    shifted[4] += 0.2
    shifted[5] += 0.2
    part = np.stack([nominal, nominal, shifted, nominal])
    ber = eye.error_probability(grid, h, 1e-9, eye.ones_table([0, 1, 0, 0]), part, 0.0)
    assert ber == pytest.approx(64 / 127 / 4)


def test_parts_are_the_measured_thresholds_plus_repeatable_offsets():
    nominal = [(j - 3) * 0.1 for j in range(7)]
    parts = eye.part_thresholds(nominal, 200, 0.0126, seed=1)
    assert parts.shape == (200, 4, 7)
    spread = parts - np.array(nominal)
    assert np.std(spread) == pytest.approx(0.0126, rel=0.05)
    assert abs(np.mean(spread)) < 0.002
    assert np.array_equal(parts, eye.part_thresholds(nominal, 200, 0.0126, seed=1))
    assert not np.array_equal(parts, eye.part_thresholds(nominal, 200, 0.0126, seed=2))


@pytest.mark.parametrize("thresholds", [[0.0] * 6, [[0.0] * 7] * 2, [0.0] * 6 + [float("nan")]])
def test_parts_need_one_set_of_seven_finite_thresholds(thresholds):
    with pytest.raises(eye.EyeError):
        eye.part_thresholds(thresholds, 3, 0.01, seed=1)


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


@pytest.mark.parametrize("lock", [None, float("nan")])
def test_model_figures_need_the_loops_lock_phase(lock):
    from figrix.model import bench
    grid, h = triangle(width=1.6 * UI)
    measured = {"grid": grid, "h": h, "slice": {"thresholds": np.array([0.1 * (j - 3) for j in range(7)])},
                "offset": 0.0}
    with pytest.raises(eye.EyeError):
        bench.model_figures(measured, [], lock)


def test_a_loop_that_never_locked_has_no_margin():
    from figrix.model import bench
    grid, h = triangle(width=1.6 * UI)
    measured = {"grid": grid, "h": h, "slice": {"thresholds": np.array([0.1 * (j - 3) for j in range(7)])},
                "offset": 0.0}
    figures = bench.model_figures(measured, [], None, unlocked=True)
    assert figures["timing_margin_nominal_ui"] == 0.0
    assert figures["pda_eye_height_mv"] > 0


def test_model_figures_need_the_logics_taps():
    from figrix.model import bench
    grid, h = triangle(width=1.6 * UI)
    measured = {"grid": grid, "h": h, "slice": {"thresholds": np.array([0.1 * (j - 3) for j in range(7)])},
                "offset": 0.0}
    with pytest.raises(eye.EyeError):
        bench.model_figures(measured, [], float(eye.main_peak(grid, h)), tap_history=[])
