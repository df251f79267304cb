import shutil
from pathlib import Path

import numpy as np
import pytest

from figrix.model import eye, lmsmap

CASES = Path(__file__).parent / "cases" / "lmsmap"
LOCK = 1e-9


@pytest.fixture(scope="module")
def run():
    return lmsmap.read_run(CASES)


@pytest.fixture(scope="module")
def windows(run):
    # cursors 250 and 100 mV on ideal thresholds, so x = 5 a[n] + 2 a[n - 1] exactly
    return lmsmap.phase_windows(run["measured"]["grid"], run["measured"]["h"], LOCK, run["thresholds"],
                                run["sigma"], 0.0)


# CORRELATIONS

@pytest.mark.parametrize("algorithm", lmsmap.ALGORITHMS)
@pytest.mark.parametrize("reference", [True, False])
def test_a_tap_too_large_steps_down_and_too_small_steps_up(windows, algorithm, reference):
    rho = lmsmap.correlations(windows, [[0, 30, 0, 0], [0, 8, 0, 0], [0, 16, 4, 0], [0, 16, -14, 0]],
                              algorithm, reference)
    assert rho[0, 1] > 0.9 and rho[1, 1] < -0.9
    assert rho[2, 2] > 0.9 and rho[3, 2] < -0.9
    steps = lmsmap.expected_steps(-rho)
    assert steps[0, 1] == -1 and steps[1, 1] == 1


def test_sign_sign_correlation_is_the_share_of_agreeing_signs(windows):
    # main 30 gives |y| = 150 or 90 against the target 80: every error takes the symbol's sign
    rho = lmsmap.correlations(windows, [[0, 30, 0, 0]], "sign-sign")[0]
    assert rho[1] == pytest.approx(1.0)
    assert abs(rho[0]) < 0.05 and abs(rho[2]) < 0.05


@pytest.mark.parametrize("algorithm", lmsmap.ALGORITHMS)
def test_training_settles_at_the_zero_forcing_taps(windows, algorithm):
    # 5 w1 = 80 gives main 16; zero forcing gives post1 -2/5 main = -6.4 and post2 -2/5 post1 = 2.56
    cycle = lmsmap.good_fixed_point(windows, algorithm, dead_zone=0)
    centre = lmsmap.centre_of(cycle)
    assert centre[1] == pytest.approx(16, abs=1)
    assert centre[2] == pytest.approx(-6.4, abs=1)
    assert centre[3] == pytest.approx(2.56, abs=1.5)
    assert abs(centre[0]) <= 1


def test_word_sums_add_up_to_the_sample_correlation(windows):
    taps = [[0, 16, -6, 2], [0, 20, 0, 0]]
    sums = lmsmap.word_correlations(windows, taps)
    rho = lmsmap.correlations(windows, taps)
    assert sums.shape == (2, 127, 4)
    assert np.allclose(sums.mean(axis=1), lmsmap.COUNTED * rho)


def test_dead_zone_stops_a_tap_that_the_mean_would_step(windows):
    taps = [[0, 17, -6, 2]]
    sums = lmsmap.word_correlations(windows, taps)
    assert lmsmap.drift(sums, 0)[0, 1] < 0
    assert lmsmap.drift(sums, 31)[0, 1] == 0


def test_phase_measures_give_the_bench_error_probability(run):
    measured = run["measured"]
    history = [((0, 16, -6, 2), 3), ((0, 15, -6, 2), 1)]
    tables = lmsmap.centring_tables(history)
    phase = LOCK + 180e-12
    measures = lmsmap.phase_measures(measured["grid"], measured["h"], phase, tables, run["thresholds"], 0.02)
    expected = eye.error_probability(measured["grid"], measured["h"], phase, eye.held_decisions(history),
                                     run["thresholds"], 0.02)
    assert measures["ber"] == pytest.approx(expected, rel=1e-9)
    assert 0 < measures["ber"] < 0.5


# FIXED POINTS

def test_held_taps_within_one_lsb_are_at_the_fixed_point():
    cycle = ((0, 20, -4, 0), (0, 21, -5, 1))
    assert not lmsmap.ended_away([((0, 21, -4, 0), 10)], cycle)[0]
    away, distance = lmsmap.ended_away([((0, 23, -2, 0), 10)], cycle)
    assert away and distance == 3


def test_clusters_keep_apart_cycles_two_lsb_apart():
    basins = {((0, 20, -4, 0),): [1, 2], ((0, 21, -4, 0),): [3], ((0, 24, -4, 0),): [4, 5, 6]}
    regions = lmsmap.clusters(basins)
    assert [region["starts"] for region in regions] == [3, 3]
    assert regions[0]["low"] == [0, 20, -4, 0] or regions[1]["low"] == [0, 20, -4, 0]


# CENTRING

@pytest.mark.parametrize("order", [1, -1])
def test_widest_open_span_is_taken_in_either_order(order):
    offsets = np.arange(-50, 51) * 1e-12
    ber = np.full(offsets.size, 1e-3)
    ber[10:20] = 1e-20   # 9 ps wide
    ber[40:90] = 1e-20   # 49 ps wide
    ber = ber[::order]
    left, right = lmsmap.open_span(offsets, ber)
    expected = (-10.5e-12, 39.5e-12) if order == 1 else (-39.5e-12, 10.5e-12)
    assert (left, right) == pytest.approx(expected, abs=0.6e-12)


def test_scan_centre_of_a_lopsided_share():
    offsets = np.arange(-100, 101) * 1e-12
    share = np.where(offsets < 0, 10 ** (-6 - offsets / 10e-12), 10 ** (-6 + offsets / 30e-12))
    # rises through 1e-2 at -40 ps and +120 ps (beyond the sweep, so its end, 100 ps)
    assert lmsmap.scan_centre(offsets, share, 1e-3) == pytest.approx(0.5 * (-30e-12 + 90e-12), abs=1e-12)


# MARGINAL RULE

EARLY = LOCK - 175e-12


@pytest.fixture(scope="module")
def closed(run):
    # 175 ps early the case's pulse has cursors of 162.5, 152.5 and 35 mV, so the code's sign gives
    # the wrong bit exactly where a[n] != a[n - 1] = a[n - 2], 32 samples of the 127
    return lmsmap.phase_windows(run["measured"]["grid"], run["measured"]["h"], EARLY, run["thresholds"],
                                run["sigma"], 0.0)


def raw_errors(run, taps):
    decide = eye.held_decisions([(np.array(taps), 1)])
    return eye.error_probability(run["measured"]["grid"], run["measured"]["h"], EARLY, decide, run["thresholds"],
                                 run["sigma"])


def test_marginal_rule_steps_post1_down_where_it_closes_the_raw_eye(run, closed):
    assert raw_errors(run, lmsmap.MARGINAL_START) == pytest.approx(32 / 127, abs=1e-6)
    assert lmsmap.wrong_share(closed, lmsmap.MARGINAL_START) == pytest.approx(32 / 127, abs=1e-6)

    # Each wrongly decided sample has e = -a[n] and x[n - 1] of the sign of a[n - 1] = -a[n]
    rho = lmsmap.correlations(closed, [lmsmap.MARGINAL_START], lmsmap.MARGINAL, reference=True)[0]
    assert rho[2] == pytest.approx(32 / 127, abs=1e-6)
    rates = lmsmap.MarginalDynamics(closed).rates([lmsmap.MARGINAL_START])[0]
    assert rates[2] == pytest.approx(lmsmap.COUNTED * 32 / 127, abs=1e-4) and rates[1] == 0

    cycle = lmsmap.good_fixed_point(closed, lmsmap.MARGINAL)
    assert all(taps[1] == lmsmap.INITIAL_TAP for taps in cycle)
    assert max(taps[2] for taps in cycle) <= -6
    assert max(raw_errors(run, taps) for taps in cycle) < 1e-12
    assert lmsmap.trained_end(closed, lmsmap.MARGINAL) == cycle


def test_marginal_rule_counts_only_outputs_within_the_main_tap_when_decision_directed(closed):
    # Decisions stand in for the bits, so the wrongly decided samples of the cold start are not seen
    rho = lmsmap.correlations(closed, [lmsmap.MARGINAL_START, [0, 24, -6, 0]], lmsmap.MARGINAL, reference=False)
    assert np.all(rho[0] == 0)
    assert rho[1, 2] == pytest.approx(16 / 127, abs=1e-6)


@pytest.mark.parametrize("reference", [True, False])
def test_marginal_rule_takes_no_step_on_an_open_eye_from_the_cold_start(windows, reference):
    rho = lmsmap.correlations(windows, [lmsmap.MARGINAL_START], lmsmap.MARGINAL, reference)
    assert np.all(rho == 0)
    sums = lmsmap.word_correlations(windows, [lmsmap.MARGINAL_START], lmsmap.MARGINAL, reference)
    assert np.all(sums == 0)
    assert lmsmap.tap_map(windows, lmsmap.MARGINAL, reference, ranges={"pre": [0], "post1": [0], "post2": [0]}) == {
        (lmsmap.MARGINAL_START,): [lmsmap.MARGINAL_START]}


def test_marginal_rule_holds_the_main_tap_and_ends_on_the_open_eye(windows):
    # x = 5 a[n] + 2 a[n - 1]; post1 at -22 leaves |y| = 24 * 7 - 22 * 7 = 14 where three bits in a
    # row agree (31 samples of the 127), each with e = -a[n] against x[n - 1] of the sign of a[n]
    rho = lmsmap.correlations(windows, [[0, 24, -22, 0]], lmsmap.MARGINAL, reference=False)[0]
    assert rho[2] == pytest.approx(-31 / 127, abs=1e-6)
    taps, _, _, visited = lmsmap.marginal_walk(lmsmap.MarginalDynamics(windows, False), (0, 24, -22, 0))
    assert visited and all(step[1] == 24 for step in visited)
    assert taps[2] > -22
    assert lmsmap.correlations(windows, [taps], lmsmap.MARGINAL, reference=False)[0].tolist() == [0, 0, 0, 0]
    assert lmsmap.trained_end(windows, lmsmap.MARGINAL) == (lmsmap.MARGINAL_START,)


def test_held_taps_against_the_marginal_fixed_point(windows):
    cycle = lmsmap.good_fixed_point(windows, lmsmap.MARGINAL)
    assert cycle == (lmsmap.MARGINAL_START,)
    assert not lmsmap.ended_away([((0, 24, 0, 0), 400), ((0, 24, -1, 0), 112)], cycle)[0]
    assert lmsmap.ended_away([((0, 24, -2, 0), 512)], cycle) == (True, 2.0)


def test_garbled_input_to_the_marginal_rule_fails(windows):
    with pytest.raises(lmsmap.MapError):
        lmsmap.correlations(windows, [[24, 0, 0]], lmsmap.MARGINAL)
    with pytest.raises(lmsmap.MapError):
        lmsmap.Dynamics(windows, lmsmap.MARGINAL)
    with pytest.raises(lmsmap.MapError):
        lmsmap.ended_away([((0, 24, 0, 0), 10)], [(0, 24, 0)])
    codes = np.full((4, 8), 0.125)
    codes[2, 3] = np.nan
    with pytest.raises(lmsmap.MapError):
        lmsmap.windows(np.ones(4), codes)


# INPUTS

def test_garbled_inputs_fail(windows, tmp_path):
    with pytest.raises(lmsmap.MapError):
        lmsmap.correlations(windows, [[0, 16, 0, 0]], "sign-data")
    with pytest.raises(lmsmap.MapError):
        lmsmap.correlations(windows, [[16, 0, 0]])
    with pytest.raises(lmsmap.MapError):
        lmsmap.windows(np.ones(4), np.full((4, 8), 0.2))
    for name in ("margin_inputs_nan.json", "margin_inputs_short_taps.json"):
        shutil.copy(CASES / "frontend.json", tmp_path / "frontend.json")
        shutil.copy(CASES / name, tmp_path / "margin_inputs.json")
        with pytest.raises(lmsmap.MapError):
            lmsmap.read_run(tmp_path)
    (tmp_path / "margin_inputs.json").unlink()
    with pytest.raises(lmsmap.MapError):
        lmsmap.read_run(tmp_path)
