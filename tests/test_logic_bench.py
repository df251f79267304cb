"""The logic bench's own measurements: the loop's delay in words and the stale detector words."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from figrix.model.training import Record, TrainingError

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("logic_bench", "benches/logic.py")
scenarios = load("logic_scenarios", "benches/logic/logic_scenarios.py")
MeasureError = bench.MeasureError


# LOOP DELAY

def walk(words, seed=5, span=3, start=0):
    """An applied code that steps one code up or down every word, at random, within span of start."""
    random = np.random.default_rng(seed)
    codes = [start]
    for _ in range(words - 1):
        step = 1 if random.random() < 0.5 else -1
        if abs(codes[-1] + step - start) > span:
            step = -step
        codes.append(codes[-1] + step)
    return np.array(codes)


def responding(codes, weights, gain=-2.5, noise=3.0, seed=7):
    """Whole-number detector errors: gain times the code `lag` words back, for each lag: weight pair."""
    codes = np.asarray(codes, dtype=float)
    level = np.zeros(codes.size)
    for lag, weight in weights.items():
        level += weight * np.concatenate((np.full(lag, codes[0]), codes[:codes.size - lag]))
    random = np.random.default_rng(seed)
    return np.round(gain * level + noise * random.standard_normal(codes.size)).astype(int)


@pytest.mark.parametrize("delay", [0, 1, 3, 4, 5, 7])
def test_delay_of_a_known_response(delay):
    codes = walk(400)
    assert bench.loop_delay(codes, responding(codes, {delay: 1.0})).words == delay


@pytest.mark.parametrize("gain", [-2.5, 2.5])
def test_delay_does_not_depend_on_the_detector_sign(gain):
    codes = walk(400)
    assert bench.loop_delay(codes, responding(codes, {4: 1.0}, gain=gain)).words == 4


def test_response_is_the_mean_change_per_step():
    codes = walk(400)
    found = bench.loop_delay(codes, responding(codes, {4: 1.0}, noise=0.0))
    assert found.lags.tolist() == list(range(-bench.STEP_LEAD, bench.STEP_LAGS + 1))
    assert np.allclose(found.response, np.where(found.lags >= 4, -2.5, 0.0), atol=0.1)


@pytest.mark.parametrize("early, delay", [(0.3, 4), (0.7, 3)])
def test_a_word_that_responds_in_part_counts_from_half_the_step(early, delay):
    # A word that holds samples of both codes responds in part, one word ahead of the full response
    codes = walk(400)
    errors = responding(codes, {3: early, 4: 1.0 - early}, noise=1.0)
    assert bench.loop_delay(codes, errors).words == delay


def test_an_error_that_leads_the_code_fails():
    codes = walk(400)
    errors = responding(codes, {0: 1.0})
    with pytest.raises(MeasureError, match="before the code steps"):
        bench.loop_delay(codes[:-2], errors[2:])


def test_swapped_codes_and_errors_fail():
    codes = walk(400)
    with pytest.raises(MeasureError, match="more than one step|not one"):
        bench.loop_delay(responding(codes, {4: 1.0}), codes)


def test_a_response_beyond_the_lags_fails():
    codes = walk(400)
    with pytest.raises(MeasureError, match="no response within|not follow"):
        bench.loop_delay(codes, responding(codes, {bench.STEP_LAGS + 2: 1.0}))


def test_noise_alone_fails():
    codes = walk(400)
    with pytest.raises(MeasureError, match="does not follow"):
        bench.loop_delay(codes, responding(codes, {4: 1.0}, gain=0.0))


def test_too_few_words_for_the_noise_fail():
    codes = walk(60)
    with pytest.raises(MeasureError):
        bench.loop_delay(codes, responding(codes, {4: 1.0}, noise=8.0))


@pytest.mark.parametrize("garble", ["nan", "length", "empty", "shape", "jump", "still", "fraction", "text"])
def test_garbled_series_fail(garble):
    codes = walk(400).astype(float)
    errors = responding(codes, {4: 1.0}).astype(float)
    if garble == "nan":
        errors[100] = np.nan
    elif garble == "length":
        errors = errors[:-1]
    elif garble == "empty":
        codes, errors = codes[:0], errors[:0]
    elif garble == "shape":
        codes, errors = codes.reshape(20, 20), errors.reshape(20, 20)
    elif garble == "jump":
        codes[200:] += 5
    elif garble == "still":
        codes[:] = codes[0]
    elif garble == "fraction":
        errors[10] += 0.5
    elif garble == "text":
        codes = codes.astype(str)
    with pytest.raises(MeasureError):
        bench.loop_delay(codes, errors)


def record_of(columns, events=None):
    """A Record of the harness's columns, zero where not given, one row a word."""
    words = len(next(iter(columns.values())))
    rows = np.zeros((words, len(scenarios.COLUMNS)), dtype=np.int64)
    rows[:, scenarios.COLUMNS.index("period")] = 100 + 8 * np.arange(words)
    rows[:, scenarios.COLUMNS.index("time_ps")] = 1000 + 16000 * np.arange(words)
    for name, values in columns.items():
        rows[:, scenarios.COLUMNS.index(name)] = values
    return Record(rows, scenarios.COLUMNS, [], events or {"reset": 0})


def test_delay_from_a_record_counts_from_the_word_of_the_new_code():
    # The applied code wraps from 127 to 0 on its way, and words outside the
    # steps (the code still, the error fixed) are left out.
    codes = walk(460, start=126) % 128
    errors = responding(walk(460, start=126), {4: 1.0})
    errors[:30] = 99
    errors[-30:] = -99
    record = record_of({"line_code": codes, "detector_error": errors},
                       {"steps_start": 1000 + 16000 * 30, "steps_end": 1000 + 16000 * 430})
    assert bench.recorded_loop_delay(record).words == 4


def test_a_record_without_its_steps_fails():
    codes = walk(400)
    record = record_of({"line_code": codes, "detector_error": responding(codes, {4: 1.0})})
    with pytest.raises(TrainingError, match="never reached"):
        bench.recorded_loop_delay(record)


def test_a_record_without_detector_errors_fails():
    codes = walk(400)
    record = record_of({"line_code": codes % 128})
    record.columns.pop("detector_error")
    record.events.update(steps_start=0, steps_end=10 ** 9)
    with pytest.raises(KeyError):
        bench.recorded_loop_delay(record)


# DETECTOR WORDS

def packed(codes):
    """The three 32-bit columns of a word of 32 codes, sample 0 in the low bits."""
    value = sum(int(code) << (3 * n) for n, code in enumerate(codes))
    return [(value >> (32 * part)) & 0xFFFFFFFF for part in range(3)]


def rtl_sum(codes):
    """The detector's sum as rx_mm_detector forms it: 2 S - 448, S adding flipped codes."""
    codes = [int(code) for code in codes]
    total = 0
    for n in range(1, 33):
        previous_negative, this_positive = codes[n - 1] < 4, codes[n] >= 4
        total += (codes[n] ^ (7 if previous_negative else 0)) + (codes[n - 1] ^ (7 if this_positive else 0))
    return 2 * total - 448


def test_mm_error_of_known_words():
    # From code 3 (x = -1) up to 7 (x = 7): 7 d(-1) - (-1) d(+1) = -6, every later pair cancels
    assert bench.mm_errors([[3] + [7] * 32], 5).tolist() == [-11]
    # A word without data gives minus the offset, whatever its codes
    quiet = np.random.default_rng(1).choice([3, 4], 33)
    assert bench.mm_errors([quiet, [6] * 33], 5).tolist() == [-5, -5]
    assert bench.mm_errors([[3] * 33], -600).tolist() == [511]


def test_mm_error_matches_the_detector_s_own_sum():
    words = np.random.default_rng(2).integers(0, 8, (200, 33))
    assert bench.mm_errors(words, 0).tolist() == [rtl_sum(word) for word in words]


def test_word_codes_unpack_every_sample():
    words = np.random.default_rng(3).integers(0, 8, (5, 32))
    record = record_of({f"codes{part}": [packed(word)[part] for word in words] for part in range(3)})
    assert np.array_equal(bench.word_codes(record, np.arange(5)), words)


def test_without_data_on_quiet_held_and_data_words():
    assert bench.without_data([[3, 4] * 16 + [3], [0] * 33, [7] * 33, [3] * 32 + [2], [1] * 32 + [2]]).tolist() \
        == [True, True, True, False, False]


def detector_record(words, lag, quiet_lag=None, offset=5):
    """Words of codes, each word's detector error `lag` words later, and the loop updating whenever
    the quiet flag (the detector's word `quiet_lag` words back) is low."""
    quiet_lag = lag if quiet_lag is None else quiet_lag
    count = len(words)
    errors = np.zeros(count, dtype=np.int64)
    errors[1 + lag:] = bench.mm_errors(bench.with_previous(np.asarray(words)), offset)[:count - 1 - lag]
    quiet = np.ones(count, dtype=np.int64)
    flags = [bool(np.all(np.isin(word, (3, 4)))) for word in words]
    quiet[quiet_lag:] = flags[:count - quiet_lag]
    columns = {"detector_error": errors, "detector_offset": [offset] * count, "quiet": quiet, "loop_update": 1 - quiet}
    columns.update({f"codes{part}": [packed(word)[part] for word in words] for part in range(3)})
    return record_of(columns)


def quiet_stretch(count=60, first=20, last=29, seed=4):
    """Data words, with words first to last quiet (codes 3 and 4 only). The far end falls quiet at the
    end of the word before them, as it does in the middle of a word, and data words end on code 7."""
    random = np.random.default_rng(seed)
    words = random.choice([0, 1, 2, 5, 6, 7], (count, 32))
    words[:, -1] = 7
    words[first - 1, -4:] = 3
    words[first:last + 1] = random.choice([3, 4], (last + 1 - first, 32))
    return words


@pytest.mark.parametrize("lag", [2, 3])
def test_detector_lag_is_found_from_the_codes(lag):
    record = detector_record(quiet_stretch(), lag)
    assert bench.detector_lag(record, np.arange(60)) == lag


def test_stale_words_are_the_errors_of_the_quiet_words():
    record = detector_record(quiet_stretch(), 2)
    assert bench.stale_words(record, np.arange(60), 2).tolist() == list(range(22, 32))
    assert np.all(record["detector_error"][22:32] == -5)


def test_a_quiet_word_after_a_data_code_is_not_stale():
    # Word 20 follows code 7, so its error is not the stale value
    words = quiet_stretch()
    words[19, -1] = 7
    record = detector_record(words, 2)
    assert bench.stale_words(record, np.arange(60), 2).tolist() == list(range(23, 32))
    assert record["detector_error"][22] != -5


def test_quiet_with_the_detector_lets_no_stale_word_through():
    lag, stale, taken = bench.stale_updates(detector_record(quiet_stretch(), 2), np.arange(60))
    assert (lag, stale.size, taken.size) == (2, 10, 0)


@pytest.mark.parametrize("quiet_lag, row", [(1, 31), (3, 22)])
def test_quiet_a_word_off_the_detector_lets_one_stale_word_through(quiet_lag, row):
    # Quiet a word early releases the loop on the last stale word of the
    # stretch, when data is back; a word late, on the first one.
    record = detector_record(quiet_stretch(), 2, quiet_lag=quiet_lag)
    assert bench.stale_updates(record, np.arange(60))[2].tolist() == [row]


def test_a_garbled_detector_error_fails():
    record = detector_record(quiet_stretch(), 2)
    record.words[40, record.columns["detector_error"]] += 2
    with pytest.raises(MeasureError, match="not at one lag"):
        bench.detector_lag(record, np.arange(60))


def test_words_all_alike_give_no_single_lag():
    record = detector_record(np.full((40, 32), 6), 2)
    with pytest.raises(MeasureError, match="not at one lag"):
        bench.detector_lag(record, np.arange(40))


def test_words_that_are_not_consecutive_fail():
    record = detector_record(quiet_stretch(), 2)
    with pytest.raises(MeasureError, match="not consecutive"):
        bench.detector_lag(record, np.r_[0:30, 31:60])


def test_a_changing_detector_offset_fails():
    record = detector_record(quiet_stretch(), 2)
    record.words[30:, record.columns["detector_offset"]] = 6
    with pytest.raises(MeasureError, match="lock offset"):
        bench.detector_lag(record, np.arange(60))


# HARNESS

def test_loop_view_unpacks_signed_fields():
    value = (1 << 26) | (2 << 23) | (4 << 20) | (1 << 19) | (0 << 18) | ((-5 & 0xFF) << 10) | (-300 & 0x3FF)
    assert scenarios.unpack_loop(value) == {"detector_error": -300, "detector_offset": -5, "quiet": 0, "loop_update": 1,
                                            "rate_span": 4, "small_count": 2, "loop_locked": 1}
    assert scenarios.unpack_loop((7 << 23) | (1 << 20) | (1 << 18) | (5 << 10) | 511) == {
        "detector_error": 511, "detector_offset": 5, "quiet": 1, "loop_update": 0, "rate_span": 1, "small_count": 7,
        "loop_locked": 0}


def test_bench_and_harness_agree_on_the_inner_columns():
    assert bench.INNER_COLUMNS == scenarios.INNER_COLUMNS
    assert bench.NOT_RECORDED == scenarios.NOT_RECORDED


def test_a_run_without_inner_signals_fails():
    record = detector_record(quiet_stretch(), 2)
    record.words[:, record.columns["codes1"]] = bench.NOT_RECORDED
    with pytest.raises(MeasureError, match="inner_signals"):
        bench.stale_updates(record, np.arange(60))
    codes = walk(400)
    record = record_of({"line_code": codes % 128, "detector_error": responding(codes, {4: 1.0})},
                       {"steps_start": 0, "steps_end": 10 ** 9})
    record.words[:, record.columns["codes0"]] = bench.NOT_RECORDED
    with pytest.raises(MeasureError, match="inner_signals"):
        bench.recorded_loop_delay(record)


def test_bench_register_values_follow_the_register_map():
    from test_rtl_logic import register_table

    resets, fields = {}, {}
    for address, high, low, reset, access in register_table():
        resets[address] = resets.get(address, 0) | reset << low
        fields[(address, low)] = (high, reset, access)
    assert bench.DEFAULT_LOCK_OFFSET == resets[bench.LOCK_OFFSET]
    assert fields[(bench.CENTRE, 0)] == (0, 1, "RW") and bench.CENTRE_ENABLE == 1 << 0
    assert fields[(bench.CENTRE, 1)] == (1, 0, "W") and bench.CENTRE_RESTART == 1 << 1
    assert fields[(bench.CENTRE, bench.CENTRE_STEP_SHIFT)][0] == bench.CENTRE_STEP_SHIFT + 3
    assert scenarios.CENTRE_REGISTER == bench.CENTRE and scenarios.CENTRE_OFFSET == bench.CENTRE_OFFSET
    assert scenarios.CENTRE_RESTART == bench.CENTRE_RESTART and scenarios.CENTRE == bench.CENTRE_STATE


# CENTRE AND THE FILTERED GEAR

@pytest.mark.parametrize("states, start, expected", [
    ([4] * 3 + [7] * 5 + [5] * 4, 0, list(range(3, 8))),
    ([4] * 3 + [5] * 4, 0, []),                                 # the centring off, or the idle-exit path
    ([7] * 2 + [5] * 2 + [6] + [7] * 3 + [5] * 2, 4, [5, 6, 7]),  # a later cold start: the CENTRE after the start
    ([5] * 3 + [7] * 4 + [5] * 2, 1, [3, 4, 5, 6]),               # a restart in ACTIVE
])
def test_centring_rows_lead_into_active(states, start, expected):
    record = record_of({"state": states})
    assert bench.centring_rows(record, 1000 + 16000 * start).tolist() == expected


@pytest.mark.parametrize("states", [[7] * 2 + [4] + [7] * 2 + [5], [4] * 3 + [7] * 5])
def test_centring_rows_broken_or_without_active_fail(states):
    with pytest.raises(MeasureError):
        bench.centring_rows(record_of({"state": states}), 0)


def test_hold_words_of_a_known_file_and_of_the_logic():
    assert bench.hold_words(ROOT / "tests" / "cases" / "logic" / "hold_words_7.sv") == 7
    assert bench.hold_words() >= 1


@pytest.mark.parametrize("name", ["hold_words_missing.sv", "hold_words_twice.sv", "hold_words_garbled.sv"])
def test_hold_words_missing_twice_or_garbled_fail(name):
    with pytest.raises(MeasureError, match="HOLD_WORDS"):
        bench.hold_words(ROOT / "tests" / "cases" / "logic" / name)


def test_last_read_gives_the_latest_value_or_none():
    record = Record(np.zeros((1, 2)), ("time_ps", "state"), [], {}, reads=[(1, 0x18, 7), (2, 0x1A, 3), (3, 0x18, 9)])
    assert record.last_read(0x18) == 9 and record.last_read(0x1A) == 3
    assert record.last_read(0x1C) is None


@pytest.mark.parametrize("values, expected", [([-10.4, 2.0, 3.5], -10.4), ([3.5, 2.0, -10.4], -10.4),
                                              ([0, 1, -2], -2), ([-2, 1, 3], 3), ([0], 0)])
def test_largest_keeps_the_sign_of_the_largest_magnitude(values, expected):
    assert bench.largest(values) == expected


def test_largest_of_nothing_fails():
    with pytest.raises(ValueError):
        bench.largest([])

