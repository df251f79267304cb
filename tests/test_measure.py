import math
from pathlib import Path

import numpy as np
import pytest

from figrix import measure
from figrix.measure import (
    RETURN_LOSS_CAP_DB,
    align_bits,
    count_bit_errors,
    delivered_current,
    energy_pj_per_bit,
    eye_height,
    eye_height_error_pct,
    return_loss_db,
    rising_edges,
    sample_at_edges,
)
from figrix.spicedata import read_wrdata

CASES = Path(__file__).parent / "cases" / "measure"

TAU = 1e-9  # 1 kohm, 1 pF
T_STEP = 1e-9
T_RAMP = 10e-12


# RETURN LOSS

def test_return_loss_of_50_ohm_against_100():
    assert return_loss_db([1e8, 1e9], [50, 50]) == pytest.approx(9.5424, abs=1e-3)


def test_return_loss_of_a_match_is_capped():
    assert return_loss_db([1e8, 1e9], [100, 100]) == RETURN_LOSS_CAP_DB


def test_return_loss_uses_z0():
    assert return_loss_db([1e8, 1e9], [50, 50], z0_ohm=50) == RETURN_LOSS_CAP_DB
    assert return_loss_db([1e8, 1e9], [150, 150], z0_ohm=50) == pytest.approx(6.0206, abs=1e-3)


def test_return_loss_complex_impedance():
    # 100 - 100j against 100 ohm: |gamma| = 1 / sqrt(5)
    assert return_loss_db([1e8, 1e9], [100, 100 - 100j]) == pytest.approx(6.9897, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_return_loss_picks_worst_first_or_last(order):
    impedance = [50, 90, 100, 110][::order]
    assert return_loss_db([1e6, 1e7, 1e8, 1e9], impedance) == pytest.approx(9.5424, abs=1e-3)


def test_return_loss_ignores_points_above_fmax():
    freq = [1e8, 5e8, 1e9, 2e9]
    impedance = [100, 90, 110, 10]
    expected = -20 * math.log10(10 / 190)
    assert return_loss_db(freq, impedance) == pytest.approx(expected, abs=1e-6)
    assert return_loss_db(freq, impedance, fmax_hz=2e9) < 2


def test_return_loss_from_ngspice_ac():
    data = read_wrdata(CASES / "rc_ac.txt")
    omega_rc = 2 * math.pi * 1e9 * 100 * 1e-12
    expected = -20 * math.log10(omega_rc / math.sqrt(4 + omega_rc**2))
    assert return_loss_db(data["frequency"], data["v(port)"]) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize(
    "freq, impedance, keywords, message",
    [
        ([1e8, 1e9], None, {}, "zin_ohm is missing"),
        ([], [], {}, "freq_hz is empty"),
        ([1e8, 1e9], [50, float("nan")], {}, "NaN"),
        ([1e8, 1e9], [50], {}, "points"),
        ([1e8, 1e9], ["fifty", 50], {}, "numbers"),
        ([1e9, 1e8], [50, 50], {}, "increasing"),
        ([1e9, 2e9], [50, 50], {}, "fewer than two"),
        ([1e8, 1e9], [50, 50], {"z0_ohm": 0}, "positive"),
        ([1e8, 1e9], [50, 50], {"fmax_hz": None}, "fmax_hz"),
    ],
)
def test_return_loss_bad_input(freq, impedance, keywords, message):
    with pytest.raises(ValueError, match=message):
        return_loss_db(freq, impedance, **keywords)


# SUPPLY ENERGY

def test_energy_of_constant_supply():
    time = np.linspace(0, 100e-9, 1001)
    sources = {"vdd": (np.full_like(time, 1.8), np.full_like(time, 10e-3))}
    assert energy_pj_per_bit(time, sources, 0, 100e-9, 200) == pytest.approx(9.0, rel=1e-9)


def test_energy_window_between_samples_and_sum_of_sources():
    time = np.array([0, 10e-9, 20e-9, 30e-9])
    ones = np.ones_like(time)
    sources = {
        "vdd": (1.8 * ones, 10e-3 * ones),
        "vref": (1.0 * ones, 2e-3 * ones),
    }
    expected = (1.8 * 10e-3 + 1.0 * 2e-3) * 15e-9 / 3 * 1e12
    assert energy_pj_per_bit(time, sources, 5e-9, 20e-9, 3) == pytest.approx(expected, rel=1e-9)


def test_energy_of_a_current_ramp_from_mid_sample():
    time = np.array([0, 10e-9, 20e-9])
    sources = {"vdd": (np.full_like(time, 2.0), time / 10e-9 * 1e-3)}
    # 2 V times the integral of t / 10 ns mA from 5 ns to 20 ns
    assert energy_pj_per_bit(time, sources, 5e-9, 20e-9, 1) == pytest.approx(37.5, rel=1e-9)


def test_delivered_current_flips_ngspice_sign():
    assert np.array_equal(delivered_current([-1e-3, 2e-3]), [1e-3, -2e-3])


def test_energy_from_ngspice_rc_charge():
    data = read_wrdata(CASES / "rc_tran.txt")
    sources = {"vin": (data["v(in)"], delivered_current(data["i(vin)"]))}
    ramp_rate = 1 / T_RAMP
    # during the ramp the source current is C * a * (1 - exp(-t / tau))
    ramp_energy = ramp_rate**2 * 1e-12 * (
        T_RAMP**2 / 2 - TAU**2 + math.exp(-T_RAMP / TAU) * (TAU**2 + TAU * T_RAMP)
    )
    scale = (TAU / T_RAMP) * math.expm1(T_RAMP / TAU)
    after = 1 - scale * math.exp(-(5.9e-9 - T_STEP) / TAU)
    at_ramp_end = ramp_rate * (T_RAMP - TAU * (1 - math.exp(-T_RAMP / TAU)))
    expected = (ramp_energy + 1e-12 * (after - at_ramp_end)) * 1e12
    measured = energy_pj_per_bit(data["time"], sources, 0, 5.9e-9, 2)
    assert measured == pytest.approx(expected / 2, rel=2e-3)


def test_energy_refuses_branch_current_sign():
    data = read_wrdata(CASES / "rc_tran.txt")
    sources = {"vin": (data["v(in)"], data["i(vin)"])}
    with pytest.raises(ValueError, match="delivered_current"):
        energy_pj_per_bit(data["time"], sources, 0, 5.9e-9, 1)


@pytest.mark.parametrize(
    "sources, t0, t1, bits, message",
    [
        ({}, 0, 1e-9, 1, "sources must map"),
        ([([1.8] * 3, [1e-3] * 3)], 0, 1e-9, 1, "sources must map"),
        ({"vdd": ([1.8, 1.8, 1.8], [1e-3, 1e-3])}, 0, 1e-9, 1, "points"),
        ({"vdd": ([1.8, 1.8, 1.8],)}, 0, 1e-9, 1, "pair"),
        ({"vdd": ([1.8, float("nan"), 1.8], [1e-3] * 3)}, 0, 1e-9, 1, "NaN"),
        ({"vdd": ([1.8] * 3, [1e-3] * 3)}, 0, 3e-9, 1, "outside"),
        ({"vdd": ([1.8] * 3, [1e-3] * 3)}, 1e-9, 1e-9, 1, "after"),
        ({"vdd": ([1.8] * 3, [1e-3] * 3)}, 0, 1e-9, 0, "bits"),
        ({"vdd": ([1.8] * 3, [1e-3] * 3)}, 0, 1e-9, 2.5, "bits"),
    ],
)
def test_energy_bad_input(sources, t0, t1, bits, message):
    with pytest.raises(ValueError, match=message):
        energy_pj_per_bit([0, 1e-9, 2e-9], sources, t0, t1, bits)


# EYE

@pytest.mark.parametrize("order", [1, -1])
def test_eye_height_takes_inner_samples(order):
    samples = np.array([0.30, 0.25, 0.40, -0.20, -0.10, -0.35])[::order]
    bits = np.array([1, 1, 1, 0, 0, 0])[::order]
    assert eye_height(samples, bits) == pytest.approx(0.25 - (-0.10))


def test_eye_height_of_a_closed_eye_is_negative():
    assert eye_height([0.05, 0.20, -0.30, 0.10], [1, 1, 0, 0]) == pytest.approx(-0.05)


def test_eye_height_is_not_symmetric_in_bits():
    assert eye_height([0.5, -0.5], [1, 0]) == pytest.approx(1.0)
    assert eye_height([0.5, -0.5], [0, 1]) == pytest.approx(-1.0)


@pytest.mark.parametrize(
    "samples, bits, message",
    [
        ([0.1, -0.1], [1, 1], "both 0 and 1"),
        ([0.1, -0.1], [1, 2], "only 0 and 1"),
        ([0.1, -0.1, 0.2], [1, 0], "points"),
        ([], [], "empty"),
        ([0.1, float("nan")], [1, 0], "NaN"),
        (None, [1, 0], "missing"),
    ],
)
def test_eye_height_bad_input(samples, bits, message):
    with pytest.raises(ValueError, match=message):
        eye_height(samples, bits)


def test_eye_height_error():
    assert eye_height_error_pct(0.12, 0.10) == pytest.approx(20.0)
    assert eye_height_error_pct(0.10, 0.12) == pytest.approx(100 / 6)
    assert eye_height_error_pct(-0.05, -0.04) == pytest.approx(25.0)


@pytest.mark.parametrize(
    "model, transistors, message",
    [(0.1, 0.0, "zero"), (float("nan"), 0.1, "model"), (0.1, None, "transistors")],
)
def test_eye_height_error_bad_input(model, transistors, message):
    with pytest.raises(ValueError, match=message):
        eye_height_error_pct(model, transistors)


# BIT ALIGNMENT

def prbs7(count, seed=0x7F):
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits)


def test_align_finds_offset_and_errors():
    sent = prbs7(100)
    received = np.concatenate(([0, 1, 1, 0, 1], sent))
    received[5 + 7] ^= 1
    received[5 + 30] ^= 1
    assert align_bits(received, sent, 60) == (5, 2, False)


def test_align_reports_inversion():
    sent = prbs7(100)
    received = 1 - np.concatenate(([1, 1, 0], sent))
    received[3 + 10] ^= 1
    assert align_bits(received, sent, 60) == (3, 1, True)


def test_align_at_zero_offset():
    sent = prbs7(80)
    assert align_bits(sent, sent, 40) == (0, 0, False)


def test_align_rejects_periodic_ambiguity():
    sent = np.tile([0, 1, 1, 0], 10)
    with pytest.raises(ValueError, match="ambiguous"):
        align_bits(sent, sent, 8)


def test_align_rejects_tie_between_polarities():
    with pytest.raises(ValueError, match="ambiguous"):
        align_bits([0, 1], [0, 0], 2)


@pytest.mark.parametrize(
    "received, sent, window, message",
    [
        ([0, 1, 0], [0, 1, 0], 0, "window"),
        ([0, 1, 0], [0, 1, 0], 4, "longer than sent"),
        ([0, 1], [0, 1, 0], 3, "longer than received"),
        ([0, 1, 2], [0, 1, 0], 2, "only 0 and 1"),
        ([], [0, 1, 0], 1, "empty"),
        ([0, 1, 0], None, 1, "missing"),
    ],
)
def test_align_bad_input(received, sent, window, message):
    with pytest.raises(ValueError, match=message):
        align_bits(received, sent, window)


def test_count_bit_errors():
    assert count_bit_errors([0, 1, 1, 0, 1], [0, 1, 0, 0, 0]) == 2
    assert count_bit_errors([1, 0, 0], [0, 1, 1]) == 3
    assert count_bit_errors([True, False], [1, 0]) == 0


@pytest.mark.parametrize(
    "received, sent, message",
    [([0, 1], [0, 1, 1], "points"), ([0, 0.5], [0, 1], "only 0 and 1"), ([], [], "empty")],
)
def test_count_bit_errors_bad_input(received, sent, message):
    with pytest.raises(ValueError, match=message):
        count_bit_errors(received, sent)


# EDGES AND LEVELS

def test_rising_edges_skip_falling_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0, 0.0, 0.5, 2.0])
    assert np.allclose(rising_edges(time, signal, 0.25), [0.25, 4.5])
    assert np.allclose(rising_edges(time, signal, 0.75), [0.75, 5.0 + 0.25 / 1.5])


def test_rising_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 0.8, 0.0, 0.2, 1.0])
    assert np.allclose(rising_edges(time, signal, 0.6), [0.75, 3.5])


def test_rising_edge_from_ngspice_rc():
    data = read_wrdata(CASES / "rc_tran.txt")
    scale = (TAU / T_RAMP) * math.expm1(T_RAMP / TAU)
    expected = T_STEP + TAU * math.log(2 * scale)
    edges = rising_edges(data["time"], data["v(out)"], 0.5)
    assert edges.shape == (1,)
    assert edges[0] == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize(
    "time, signal, message",
    [
        ([0, 1, 2], [1.0, 0.5, 0.0], "never rises"),
        ([0, 1, 2], [0.0, 1.0], "points"),
        ([0, 2, 1], [0.0, 1.0, 0.0], "non-decreasing"),
        ([0], [0.0], "two points"),
        ([0, 1, 2], [0.0, float("nan"), 1.0], "NaN"),
    ],
)
def test_rising_edges_bad_input(time, signal, message):
    with pytest.raises(ValueError, match=message):
        rising_edges(time, signal, 0.5)


def test_sample_at_edges_reads_levels():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.8, 1.8, 0.0])
    levels = sample_at_edges(time, signal, [0.25, 0.75, 2.0, 2.75], 0.9)
    assert levels.tolist() == [0, 1, 1, 0]


def test_sample_at_edges_on_ngspice_rc():
    data = read_wrdata(CASES / "rc_tran.txt")
    levels = sample_at_edges(data["time"], data["v(out)"], [0.5e-9, 3e-9, 6.5e-9, 7.5e-9], 0.5)
    assert levels.tolist() == [0, 1, 1, 0]


@pytest.mark.parametrize(
    "edges, message",
    [([4.0], "outside"), ([-0.5], "outside"), ([1.5], "exactly at the threshold"), ([], "empty")],
)
def test_sample_at_edges_bad_input(edges, message):
    time = [0.0, 1.0, 2.0, 3.0]
    signal = [0.0, 0.0, 1.8, 1.8]
    with pytest.raises(ValueError, match=message):
        sample_at_edges(time, signal, edges, 0.9)


# RUN AGAINST RUN

def test_edge_shift_known_answer():
    reference = [1.0e-9, 3.0e-9, 5.0e-9]
    candidate = [1.0e-9 + 1e-12, 3.0e-9 - 2.5e-12, 5.0e-9]
    assert measure.largest_edge_shift(reference, candidate, 50e-12) == pytest.approx(2.5e-12, rel=1e-6)


def test_edge_shift_worst_in_either_order():
    early = [1e-9, 3e-9 + 4e-12]
    late = [1e-9 + 4e-12, 3e-9]
    assert measure.largest_edge_shift([1e-9, 3e-9], early, 50e-12) == pytest.approx(4e-12, rel=1e-6)
    assert measure.largest_edge_shift([1e-9, 3e-9], late, 50e-12) == pytest.approx(4e-12, rel=1e-6)


def test_edge_shift_fails_on_lost_or_far_edge():
    with pytest.raises(ValueError):
        measure.largest_edge_shift([1e-9, 3e-9], [1e-9], 50e-12)
    with pytest.raises(ValueError):
        measure.largest_edge_shift([1e-9, 3e-9], [1e-9, 3.2e-9], 50e-12)
    with pytest.raises(ValueError):
        measure.largest_edge_shift([], [], 50e-12)


# LATCH TIMING

def _latch(time, changes, high=1.8):
    level = np.zeros_like(time)
    for change in changes:
        level = np.where(time >= change, high - level, level)
    return level


def test_latch_window_known_answer():
    time = np.arange(0, 10e-9, 1e-12)
    edges = [1e-9, 3e-9, 5e-9, 7e-9]
    first = _latch(time, [1.6e-9, 5.7e-9])
    second = _latch(time, [3.45e-9])
    earliest, latest = measure.latch_change_window(time, [first, second], edges, 0.9, 2e-9)
    assert earliest == pytest.approx(0.45e-9, abs=2e-12)
    assert latest == pytest.approx(0.7e-9, abs=2e-12)


def test_latch_window_in_either_order_of_outputs():
    time = np.arange(0, 10e-9, 1e-12)
    edges = [1e-9, 3e-9]
    early = _latch(time, [1.3e-9])
    late = _latch(time, [3.9e-9])
    one = measure.latch_change_window(time, [early, late], edges, 0.9, 2e-9)
    other = measure.latch_change_window(time, [late, early], edges, 0.9, 2e-9)
    assert one == other
    assert one[0] == pytest.approx(0.3e-9, abs=2e-12)
    assert one[1] == pytest.approx(0.9e-9, abs=2e-12)


def test_latch_window_fails_without_changes_or_edges():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(ValueError):
        measure.latch_change_window(time, [np.zeros_like(time)], [1e-9], 0.9, 2e-9)
    with pytest.raises(ValueError):
        measure.latch_change_window(time, [_latch(time, [2e-9])], [], 0.9, 2e-9)
