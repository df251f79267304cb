import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from figrix.model.frontend import (JITTER_STREAM, NOISE_STREAM, FrontEndError, Sampler, Transmitter, ctle_output,
                                   gaussian, load, sample_numbers, thermometer)

CASE = Path(__file__).resolve().parent / "cases" / "logic" / "frontend_tt.json"
UI = 500e-12


def two_tap(**changes):
    """h is 300 mV from 0.9 to 1.1 ns after the launch and 100 mV from 1.4 to 1.6 ns, zero elsewhere."""
    tau = np.arange(0, 16e-9, 1e-12)
    h = np.where((tau >= 0.9e-9) & (tau <= 1.1e-9), 0.3, 0.0)
    h = np.where((tau >= 1.4e-9) & (tau <= 1.6e-9), 0.1, h)
    data = {
        "generated_by": "test", "corner": "tt", "ui_s": UI,
        "pulse": {"t0_s": 0.0, "dt_s": 1e-12, "h_v": h.tolist()},
        "v_offset_v": 0.0,
        "thresholds_v": [[0.1 * (j - 3) for j in range(7)] for _ in range(4)],
        "noise_rms_v": 0.0, "pedestal_v": 0.0, "kickback_v": 0.0,
        "phase": {"codes": [0, 32, 64, 96], "ck0_edge_s": [0.2e-9, 0.7e-9, 1.2e-9, 1.7e-9]},
        "skew_s": [0.0, 0.0, 0.0, 0.0], "rj_rms_s": 0.0,
        "wakeup_ns": 25.0, "cm_wait_ns": 0.0, "offset_ppm": 100.0,
    }
    data.update(changes)
    return data


def fixed_bits(symbols):
    transmitter = Transmitter(UI, len(symbols))
    transmitter.symbols[:] = symbols
    return transmitter


# CTLE OUTPUT

def test_two_tap_pulse_gives_hand_computed_samples():
    frontend = load(two_tap())
    transmitter = fixed_bits([1, -1, 1, 1, -1])
    times = 2e-9 + UI * np.arange(5) + 1.0e-9
    # 0.3 b_n + 0.1 b_(n-1)
    expected = [0.3, -0.3 + 0.1, 0.3 - 0.1, 0.3 + 0.1, -0.3 + 0.1]
    assert ctle_output(frontend, transmitter, times) == pytest.approx(expected, abs=1e-12)


def test_offset_is_added_and_nothing_arrives_before_the_first_launch():
    frontend = load(two_tap(v_offset_v=0.013))
    transmitter = fixed_bits([1, 1, 1])
    assert ctle_output(frontend, transmitter, [2.5e-9]) == pytest.approx([0.013])
    assert ctle_output(frontend, transmitter, [3.0e-9]) == pytest.approx([0.313])


def test_quiet_symbols_add_nothing():
    frontend = load(two_tap())
    transmitter = Transmitter(UI, 20, segments=((0, "prbs7"), (4, "quiet")))
    assert np.all(transmitter.symbols[4:] == 0)
    assert ctle_output(frontend, transmitter, [2e-9 + 10 * UI + 1e-9]) == pytest.approx([0.0])


def test_far_end_offset_stretches_the_transmitter_ui():
    frontend = load(two_tap())
    symbols = np.full(2010, -1)
    symbols[2000] = 1
    slow = Transmitter(UI, symbols.size, offset_ppm=1000.0)
    slow.symbols[:] = symbols
    nominal = fixed_bits(symbols)

    # Bit 2000 launches 2000 x 0.5 ps = 1 ns late at +1000 ppm
    assert slow.launch(2000) - nominal.launch(2000) == pytest.approx(1e-9, rel=1e-9)
    at_slow = slow.launch(2000) + 1.0e-9
    assert ctle_output(frontend, slow, [at_slow]) == pytest.approx([0.3 - 0.1])
    assert ctle_output(frontend, nominal, [at_slow]) == pytest.approx([-0.4])


def test_prbs7_segment_picks_the_sequence_up_where_it_would_be():
    straight = Transmitter(UI, 400)
    broken = Transmitter(UI, 400, segments=((0, "prbs7"), (100, "random"), (250, "prbs7")))
    assert np.array_equal(broken.symbols[250:], straight.symbols[250:])
    assert not np.array_equal(broken.symbols[100:250], straight.symbols[100:250])
    assert set(np.unique(broken.symbols[100:250])) == {-1, 1}


def test_expected_bits_follow_the_peak_delay_and_mark_silence():
    transmitter = Transmitter(UI, 10, segments=((0, "prbs7"), (6, "quiet")))
    transmitter.symbols[:6] = [1, -1, -1, 1, 1, -1]
    times = 2e-9 + UI * np.arange(-1, 8) + 1.0e-9 + 0.2 * UI
    assert transmitter.expected(times, 1.0e-9).tolist() == [-1, 1, 0, 0, 1, 1, 0, -1, -1]

    # A sample half a UI late belongs to the next bit
    assert transmitter.expected([2e-9 + 1.0e-9 + 0.6 * UI], 1.0e-9).tolist() == [0]


def test_segments_must_ascend():
    transmitter = Transmitter(UI, 100)
    transmitter.switch(50, "quiet")
    with pytest.raises(FrontEndError):
        transmitter.switch(40, "prbs7")
    with pytest.raises(FrontEndError):
        transmitter.switch(60, "noise")


# INTERPOLATOR PHASE

def test_measured_codes_give_their_own_edges():
    frontend = load(two_tap())
    for code, edge in zip([0, 32, 64, 96], [0.2e-9, 0.7e-9, 1.2e-9, 1.7e-9]):
        assert frontend.edge(code) == pytest.approx(edge, abs=1e-15)


def test_code_between_measured_codes_interpolates():
    frontend = load(two_tap(phase={"codes": [0, 32, 64, 96], "ck0_edge_s": [0.2e-9, 0.6e-9, 1.2e-9, 1.7e-9]}))
    assert frontend.edge(16) == pytest.approx(0.4e-9, abs=1e-15)
    assert frontend.edge(40) == pytest.approx(0.6e-9 + 0.25 * 0.6e-9, abs=1e-15)


def test_interpolation_runs_through_the_end_of_the_period():
    frontend = load(two_tap())
    # From 1.7 ns at code 96 to 2.2 ns at code 128, folded into [0, 2 ns)
    assert frontend.edge(112) == pytest.approx(1.95e-9, abs=1e-15)
    assert frontend.edge(120) == pytest.approx(0.075e-9, abs=1e-15)


def test_edges_that_wrap_are_unwrapped_before_interpolation():
    frontend = load(two_tap(phase={"codes": [0, 32, 64, 96], "ck0_edge_s": [1.5e-9, 0.0, 0.5e-9, 1.0e-9]}))
    assert frontend.edge(16) == pytest.approx(1.75e-9, abs=1e-15)
    assert frontend.edge(48) == pytest.approx(0.25e-9, abs=1e-15)


def test_a_code_counted_through_a_turn_moves_one_period_on():
    frontend = load(two_tap())
    assert frontend.edge_unwrapped(128 + 16) - frontend.edge_unwrapped(16) == pytest.approx(2e-9)
    assert frontend.edge_unwrapped(-1) < frontend.edge_unwrapped(0) < frontend.edge_unwrapped(1)


def test_code_outside_the_range_is_refused():
    frontend = load(two_tap())
    for code in (-1, 128, 3.5):
        with pytest.raises(FrontEndError):
            frontend.edge(code)


# SLICES

def test_thermometer_counts_thresholds_below_the_value():
    levels = [0.1 * (j - 3) for j in range(7)]
    assert thermometer(0.05, levels) == 0b0001111
    assert thermometer(-0.05, levels) == 0b0000111
    assert thermometer(0.45, levels) == 0b1111111
    assert thermometer(-0.45, levels) == 0


def test_thermometer_uses_its_own_slice_thresholds():
    data = two_tap(v_offset_v=0.03)
    data["thresholds_v"][2] = [0.1 * (j - 3) + 0.06 for j in range(7)]
    sampler = Sampler(load(data), fixed_bits([0] * 40))
    _, values, codes = sampler.sample(10, 0)
    assert values == pytest.approx([0.03] * 4)
    assert codes == [0b0001111, 0b0001111, 0b0000111, 0b0001111]


def test_slices_sample_one_ui_apart_at_the_code_edge_with_their_skew():
    data = two_tap(skew_s=[0.0, 0.0, 7e-12, 0.0])
    sampler = Sampler(load(data), fixed_bits([1] * 10))
    times = sampler.sample_times(3, 32)
    assert times == pytest.approx(6e-9 + 0.7e-9 + UI * np.arange(4) + np.array([0, 0, 7e-12, 0]), abs=1e-16)


def test_sampled_slices_read_the_bits_in_order():
    # ck[0] at 1 ns for code 0, and bit n peaks 1 ns after its launch at 2 ns + n UI
    data = two_tap(phase={"codes": [0, 64], "ck0_edge_s": [1.0e-9, 0.0]})
    sampler = Sampler(load(data), fixed_bits([1, -1, -1, 1, -1, -1, -1, -1]))
    times, values, codes = sampler.sample(1, 0)
    assert times == pytest.approx([3.0e-9, 3.5e-9, 4.0e-9, 4.5e-9], abs=1e-16)
    assert values == pytest.approx([0.3, -0.2, -0.4, 0.2])
    assert codes[1:3] == [0b0000011, 0b0000000]


def test_pedestal_and_kickback_follow_the_sign_of_the_sample():
    data = two_tap(pedestal_v=0.01, kickback_v=0.005, phase={"codes": [0, 64], "ck0_edge_s": [1.0e-9, 0.0]})
    sampler = Sampler(load(data), fixed_bits([1, -1, -1, 1, -1, -1, -1, -1]))
    _, values, _ = sampler.sample(1, 0)
    assert values == pytest.approx([0.315, -0.215, -0.415, 0.215])


def test_noise_and_jitter_have_their_stated_size_and_repeat_with_the_seed():
    data = two_tap(noise_rms_v=0.004, rj_rms_s=2e-12, phase={"codes": [0, 64], "ck0_edge_s": [1.0e-9, 0.0]})
    frontend = load(data)
    transmitter = fixed_bits([1] * 1200)
    sampler = Sampler(frontend, transmitter, seed=5)

    # Every sample sits on the flat 0.4 V top, so jitter adds nothing to its value
    values = np.array(sampler.sample(np.arange(20, 270), 0)[1])
    assert np.std(values) == pytest.approx(0.004, rel=0.1)
    assert np.mean(values) == pytest.approx(0.4, abs=0.001)

    periods = np.arange(250)
    spread = sampler.sample_times(periods, 0) - (1.0e-9 + periods[:, None] * 2e-9 + UI * np.arange(4))
    assert np.std(spread) == pytest.approx(2e-12, rel=0.1)

    first = Sampler(frontend, transmitter, seed=5).sample(20, 0)[1]
    again = Sampler(frontend, transmitter, seed=5).sample(20, 0)[1]
    other = Sampler(frontend, transmitter, seed=6).sample(20, 0)[1]
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_a_samples_noise_does_not_depend_on_how_the_periods_are_grouped():
    data = two_tap(noise_rms_v=0.004, rj_rms_s=2e-12, phase={"codes": [0, 64], "ck0_edge_s": [1.0e-9, 0.0]})
    frontend = load(data)
    transmitter = fixed_bits([1] * 400)
    whole = Sampler(frontend, transmitter, seed=5).sample(np.arange(10, 26), 0)

    # In words of eight periods, period by period, and with periods sampled ahead and skipped
    sampler = Sampler(frontend, transmitter, seed=5)
    words = [sampler.sample(np.arange(start, start + 8), 0) for start in (10, 18)]
    single = Sampler(frontend, transmitter, seed=5)
    singles = [single.sample(period, 0) for period in range(10, 26)]
    skipping = Sampler(frontend, transmitter, seed=5)
    skipping.sample(np.arange(0, 10), 0)
    late = skipping.sample(np.arange(18, 26), 0)
    for part in (0, 1):
        assert np.array_equal(np.concatenate([word[part] for word in words]), whole[part])
        assert np.array_equal(np.array([one[part] for one in singles]), whole[part])
        assert np.array_equal(late[part], whole[part][8:])
    assert np.concatenate([word[2] for word in words]).tolist() == whole[2]


def test_counter_draws_are_standard_normal_and_tied_to_seed_stream_and_number():
    numbers = np.arange(200_000)
    draws = gaussian(7, NOISE_STREAM, numbers)
    assert abs(np.mean(draws)) < 0.01
    assert np.std(draws) == pytest.approx(1.0, abs=0.01)
    assert np.mean(np.abs(draws) > 2) == pytest.approx(0.0455, abs=0.002)
    assert abs(np.corrcoef(draws[:-1], draws[1:])[0, 1]) < 0.01

    # The same number gives the same draw alone or in any array
    assert gaussian(7, NOISE_STREAM, 12345) == draws[12345]
    assert np.array_equal(gaussian(7, NOISE_STREAM, numbers[::-1][:1000]), draws[::-1][:1000])

    # Another seed or stream gives other draws, not the same ones shifted
    for other in (gaussian(8, NOISE_STREAM, numbers[:1000]), gaussian(7, JITTER_STREAM, numbers[:1000])):
        assert abs(np.corrcoef(other, draws[:1000])[0, 1]) < 0.1
        assert not np.any(np.isin(other, draws[:2000]))


def test_counter_draws_need_whole_sample_numbers():
    with pytest.raises(FrontEndError):
        gaussian(1, NOISE_STREAM, [1.5])


def test_sample_numbers_count_four_a_period():
    assert sample_numbers(3).tolist() == [12, 13, 14, 15]
    assert sample_numbers(np.array([0, 8])).tolist() == [[0, 1, 2, 3], [32, 33, 34, 35]]


# THE FILE

def test_committed_case_loads_and_names_its_script():
    first = CASE.read_text().splitlines()[0]
    assert "scripts/make_logic_case.py" in first
    frontend = load(CASE)
    assert frontend.ui == pytest.approx(UI)
    assert 0.05 < frontend.pulse.max() < 0.4


@pytest.mark.parametrize("key", ["pulse", "thresholds_v", "phase", "skew_s", "wakeup_ns", "offset_ppm"])
def test_missing_key_is_refused(key):
    data = two_tap()
    del data[key]
    with pytest.raises(FrontEndError, match=key):
        load(data)


def test_pulse_of_exactly_thirty_ui_is_taken_and_one_step_short_is_not():
    data = two_tap()
    data["pulse"]["h_v"] = data["pulse"]["h_v"][:15001]
    assert load(data).pulse.size == 15001
    data["pulse"]["h_v"] = data["pulse"]["h_v"][:15000]
    with pytest.raises(FrontEndError, match="short of 30 UI"):
        load(data)


def test_missing_pulse_field_is_refused():
    data = two_tap()
    del data["pulse"]["dt_s"]
    with pytest.raises(FrontEndError, match="dt_s"):
        load(data)


@pytest.mark.parametrize("change", [
    lambda d: d["thresholds_v"].pop(),
    lambda d: d["thresholds_v"][1].pop(),
    lambda d: d["skew_s"].append(0.0),
    lambda d: d["phase"]["ck0_edge_s"].pop(),
    lambda d: d["pulse"].update(h_v=d["pulse"]["h_v"][:5000]),
])
def test_wrong_length_is_refused(change):
    data = copy.deepcopy(two_tap())
    change(data)
    with pytest.raises(FrontEndError):
        load(data)


@pytest.mark.parametrize("change", [
    lambda d: d.update(noise_rms_v=math.nan),
    lambda d: d.update(ui_s=math.inf),
    lambda d: d["pulse"]["h_v"].__setitem__(100, math.nan),
    lambda d: d["thresholds_v"][0].__setitem__(3, -math.inf),
    lambda d: d.update(rj_rms_s="1.5e-12"),
    lambda d: d.update(wakeup_ns=True),
])
def test_non_finite_or_non_numeric_values_are_refused(change):
    data = copy.deepcopy(two_tap())
    change(data)
    with pytest.raises(FrontEndError):
        load(data)


@pytest.mark.parametrize("change", [
    lambda d: d["thresholds_v"][2].reverse(),
    lambda d: d["phase"].update(codes=[0, 64, 32, 96]),
    lambda d: d["phase"].update(codes=[0, 32, 64, 128]),
    lambda d: d["phase"].update(ck0_edge_s=[0.2e-9, 0.7e-9, 2.2e-9, 1.7e-9]),
    lambda d: d["phase"].update(ck0_edge_s=[0.2e-9, 1.7e-9, 1.2e-9, 0.7e-9]),
    lambda d: d.update(noise_rms_v=-0.001),
])
def test_inconsistent_values_are_refused(change):
    data = copy.deepcopy(two_tap())
    change(data)
    with pytest.raises(FrontEndError):
        load(data)


def test_garbled_json_file_fails(tmp_path):
    text = json.dumps(two_tap())
    cases = {
        "truncated.json": text[: len(text) // 2],
        "nan.json": text.replace('"noise_rms_v": 0.0', '"noise_rms_v": NaN'),
        "infinity.json": text.replace('"v_offset_v": 0.0', '"v_offset_v": Infinity'),
        "list.json": "[1, 2, 3]",
        "empty.json": "",
    }
    for name, body in cases.items():
        path = tmp_path / name
        path.write_text(body)
        with pytest.raises(FrontEndError):
            load(path)
    with pytest.raises(FrontEndError, match="no front-end file"):
        load(tmp_path / "absent.json")
