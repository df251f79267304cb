import dataclasses
import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from figrix import picode
from figrix.model import eye, training
from figrix.model.frontend import load, stretched
from figrix.model.training import Record, TrainingError, peak_to_peak

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "logic" / "frontend_tt.json"
COLUMNS = ("time_ps", "period", "state", "rx_valid", "en_afe", "en_clk", "timeout", "phase_code",
           "line_code", "q_ok", "tap_pre", "tap_main", "tap_post1", "tap_post2", "rx_data", "reg_rdata",
           "unknown")


def scenarios_module():
    spec = importlib.util.spec_from_file_location("logic_scenarios", ROOT / "benches" / "logic" / "logic_scenarios.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def synthetic_record(latency, words=40, first_period=100, flips=(), valid_from=0, seed=3, gap_after=None):
    """Words whose decisions are the expected bits `latency` samples earlier, with chosen decisions flipped."""
    random = np.random.default_rng(seed)
    expected = random.integers(0, 2, 4 * (first_period + 8 * words + 80)).astype(np.int8)
    rows = []
    for word in range(words):
        period = first_period + 8 * word + (40 if gap_after is not None and word > gap_after else 0)
        samples = 4 * period + np.arange(32) - latency
        bits = expected[samples].astype(np.int64)
        for flip in flips:
            if word * 32 <= flip < (word + 1) * 32:
                bits[flip - word * 32] ^= 1
        data = int(np.sum(bits << np.arange(32)))
        row = dict.fromkeys(COLUMNS, 0)
        row.update(time_ps=1000 + 2000 * period, period=period, state=5, rx_valid=int(word >= valid_from),
                   rx_data=data, line_code=40, phase_code=40, q_ok=1)
        rows.append([row[name] for name in COLUMNS])
    return Record(rows, COLUMNS, expected, {"request": 0})


# ALIGNMENT

@pytest.mark.parametrize("latency", [3, 84, 300])
def test_alignment_finds_the_latency(latency):
    record = synthetic_record(latency)
    assert record.align(np.arange(8, 40)) == latency


def test_alignment_picks_the_best_match_not_the_first_good_one():
    record = synthetic_record(84, flips=range(0, 1280, 9))
    assert record.align(np.arange(40)) == 84


def test_correct_flags_exactly_the_flipped_decisions():
    record = synthetic_record(50, flips=(5, 70))
    flags = record.correct(np.arange(4), 50)
    assert np.flatnonzero(~flags).tolist() == [5, 70]


# ERROR-FREE RUN

def test_error_free_run_starts_at_the_first_valid_word():
    record = synthetic_record(20, valid_from=3)
    time_ps, errors = record.error_free(0, 20)
    assert time_ps == 1000 + 2000 * (100 + 8 * 3)
    assert errors == 0


def test_an_error_moves_the_run_past_it():
    # An error in word 6 leaves words 0 to 5 (192 bits) clean, so the run starts at word 0
    early = synthetic_record(20, flips=(6 * 32 + 4,))
    assert early.error_free(0, 20) == (1000 + 2000 * 100, 1)

    # Errors every 100 bits up to bit 1000 leave no 127 clean bits before it
    spread = synthetic_record(20, flips=range(50, 1001, 100))
    time_ps, errors = spread.error_free(0, 20)
    assert time_ps == 1000 + 2000 * (100 + 8 * (951 // 32))
    assert errors == 0


def test_errors_after_the_run_are_counted_up_to_the_stop():
    record = synthetic_record(20, flips=(900, 1100))
    assert record.error_free(0, 20) == (1000 + 2000 * 100, 2)
    stop = 1000 + 2000 * (100 + 8 * (1000 // 32))
    assert record.error_free(0, 20, stop_ps=stop) == (1000 + 2000 * 100, 1)


def test_words_that_are_not_consecutive_make_no_run():
    # Three clean words (96 bits) on each side of a gap
    record = synthetic_record(20, words=6, gap_after=2)
    assert record.error_free(0, 20) == (None, 0)
    assert record.error_free(0, 20, run=96)[0] == record["time_ps"][0]


def test_no_valid_word_gives_no_time():
    record = synthetic_record(20, valid_from=99)
    assert record.error_free(0, 20) == (None, 0)


def test_wrong_latency_gives_no_run():
    record = synthetic_record(20)
    assert record.error_free(0, 21)[0] is None


# CODES

def test_codes_unwrap_through_both_ends():
    record = synthetic_record(20, words=4)
    record.words[:, record.columns["line_code"]] = [126, 127, 0, 1]
    assert record.unwrapped_codes(np.arange(4)).tolist() == [126, 127, 128, 129]
    record.words[:, record.columns["line_code"]] = [1, 0, 127, 126]
    assert record.unwrapped_codes(np.arange(4)).tolist() == [1, 0, -1, -2]


def test_undecodable_lines_fail():
    record = synthetic_record(20, words=4)
    record.words[2, record.columns["line_code"]] = -1
    with pytest.raises(TrainingError, match="no code"):
        record.unwrapped_codes(np.arange(4))


@pytest.mark.parametrize("values", [[3, 7, 4, 5], [7, 3, 5, 4], [4, 5, 3, 7]])
def test_peak_to_peak_in_any_order(values):
    assert peak_to_peak(values) == 4


def test_peak_to_peak_of_nothing_fails():
    with pytest.raises(TrainingError):
        peak_to_peak([])


# HARNESS PIECES

def test_monitor_fields_unpack_from_their_places():
    module = scenarios_module()
    value = ((0xBEEF << 136) | (0x12345678 << 104) | (1 << 103) | (0 << 102) | (1 << 101) | (1 << 100)
             | (5 << 97) | (77 << 90) | (0b111101 << 84) | (18 << 78) | (0b111100 << 72) | (1 << 66)
             | (2 << 64) | (0x7 << 33) | (3 << 31) | 0x1F)
    fields = module.unpack(value)
    assert fields["reg_rdata"] == 0xBEEF and fields["rx_data"] == 0x12345678
    assert (fields["timeout"], fields["en_clk"], fields["en_afe"], fields["rx_valid"]) == (1, 0, 1, 1)
    assert fields["state"] == 5 and fields["phase_code"] == 77
    assert module.signed6(fields["tap_pre"]) == -3 and fields["tap_main"] == 18
    assert module.signed6(fields["tap_post1"]) == -4 and fields["tap_post2"] == 1
    assert (fields["quad_q"], fields["weight_q"], fields["quad_i"], fields["weight_i"]) == (2, 7, 3, 0x1F)


@pytest.mark.parametrize("code", [0, 5, 31, 32, 63, 64, 100, 127])
def test_line_decoder_inverts_the_code_map(code):
    module = scenarios_module()
    q0, q1, lines = picode.code_to_lines(code)
    weight = sum(bit << k for k, bit in enumerate(lines))
    assert module.LineDecoder()(q0 | (q1 << 1), weight) == code


def test_line_decoder_flags_a_broken_thermometer():
    module = scenarios_module()
    assert module.LineDecoder()(0, 0b101) == -1


def test_record_without_its_files_fails(tmp_path):
    with pytest.raises(TrainingError, match="no record"):
        Record.read(tmp_path)


def test_missing_event_fails():
    with pytest.raises(TrainingError, match="never reached"):
        synthetic_record(20).event("exit")


def test_front_end_passes_to_the_harness_unchanged():
    frontend = load(CASE)
    again = load(json.loads(json.dumps(frontend.as_dict())))
    assert np.array_equal(again.pulse, frontend.pulse)
    assert again.edge(17) == pytest.approx(frontend.edge(17))
    assert again.offset_ppm == frontend.offset_ppm


def test_logic_that_does_not_compile_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module rx_logic(; endmodule\n")
    monkeypatch.setattr(training, "sources", lambda: [broken, training.BENCH / "logic_tb.sv"])
    with pytest.raises(TrainingError, match="did not compile"):
        training.build(tmp_path / "build")


# THE LOGIC AROUND THE MODEL

def test_cold_start_on_the_committed_case(tmp_path):
    # With the common mode settled, so the test skips the long BIAS_SETTLE wait. The
    # time includes CENTRE, up to about 3,000 words from the default lock offset.
    frontend = dataclasses.replace(load(CASE), cm_wait_ns=0.0)
    result = training.cold_start(frontend, tmp_path, offset_ppm=0.0)
    assert not result["timeout"]
    # ACTIVE comes after CENTRE, which rx_sequencer ends after 8192 words at the latest
    assert 100 < result["cold_start_training_ns"] < 5000 + 8192 * training.WORD_NS
    assert result["errors_after"] == 0
    assert result["taps"][1] > 0
    assert 0 <= result["phase_code"] < 128


def test_a_part_trains_on_its_own_thresholds_and_locks_earlier_than_the_mm_zero(tmp_path):
    # The default lock offset moves the loop off h(-1) = h(+1), which sits
    # late in this eye, towards the best peak-distortion phase.
    frontend = load(CASE)
    thresholds = frontend.thresholds + 0.004 * np.arange(4)[:, None]
    result = training.train_part(frontend, tmp_path / "build", thresholds=thresholds, seed=3, name="part",
                                 runs_dir=tmp_path)
    ran = load(tmp_path / "part" / "frontend.json")
    assert np.allclose(ran.thresholds, thresholds, atol=1e-12) and ran.cm_wait_ns == 0
    assert json.loads((tmp_path / "part" / "setup.json").read_text())["seed"] == 3

    grid = frontend.pulse_t0 + frontend.pulse_dt * np.arange(frontend.pulse.size)
    mm_zero = eye.mm_lock_phase(grid, frontend.pulse)
    _, best = eye.pda_eye_height(grid, frontend.pulse)
    assert result["reached_active"] and not result["left_active"] and result["centred"]
    assert result["words"] == training.PART_WORDS
    assert mm_zero - result["lock_phase_s"] > 15e-12
    assert abs(result["lock_phase_s"] - best) < 0.15 * frontend.ui
    assert result["dither_pp_codes"] <= 4

    # The centring ends in CENTRE, so ACTIVE meets none of its sides
    assert result["sides"] == [] and result["centred_after_words"] == 0
    sides = result["centre_sides"]
    assert len(sides) >= 8
    assert min(side["lock_phase_s"] for side in sides) < result["lock_phase_s"]
    assert max(side["lock_phase_s"] for side in sides) > result["lock_phase_s"]


# CHANNEL BEYOND REACH

def bench_module():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def with_cursors(cursors, ui=500e-12):
    """A pulse that is exactly `cursors` (volts) at 1 ns + n UI, and linear between."""
    frontend = load(CASE)
    t = np.arange(0, 20e-9, 1e-12)
    points = 1e-9 + ui * np.arange(len(cursors))
    data = frontend.as_dict()
    data["pulse"] = {"t0_s": 0.0, "dt_s": 1e-12,
                     "h_v": np.interp(t, np.concatenate(([0.0, 0.5e-9], points, [points[-1] + ui])),
                                      np.concatenate(([0.0, 0.0], cursors, [0.0]))).tolist()}
    return load(data)


def test_a_clean_pulse_gives_a_full_eye():
    assert bench_module().best_ffe_eye(with_cursors([0.3])) == pytest.approx(1.0, abs=0.02)


def test_a_pulse_the_ffe_can_cancel_opens_and_a_long_tail_does_not():
    bench = bench_module()
    assert bench.best_ffe_eye(with_cursors([0.3, 0.1])) > 0.8
    spread = [0.1, 0.2, 0.3, 0.3, 0.3, 0.2, 0.1]
    assert bench.best_ffe_eye(with_cursors(spread)) < 0


@pytest.mark.parametrize("factor", [4, 1.5])
def test_stretching_spreads_the_pulse_and_lowers_it(factor):
    frontend = load(CASE)
    far = stretched(frontend, factor)
    peak = frontend.pulse_dt * np.argmax(frontend.pulse)
    assert far.pulse_dt * np.argmax(far.pulse) == pytest.approx(factor * peak, abs=4e-12)
    assert far.pulse.max() == pytest.approx(frontend.pulse.max() / np.sqrt(factor), rel=2e-3)


# TAPS HELD IN ACTIVE

def tap_record(taps):
    rows = []
    for word, held in enumerate(taps):
        row = dict.fromkeys(COLUMNS, 0)
        row.update(time_ps=1000 + 16000 * word, period=100 + 8 * word, state=5, rx_valid=1,
                   tap_pre=held[0], tap_main=held[1], tap_post1=held[2], tap_post2=held[3])
        rows.append([row[name] for name in COLUMNS])
    return Record(rows, COLUMNS, [], {"request": 0})


def test_tap_history_counts_the_words_of_each_set_most_held_first():
    record = tap_record([[0, 20, -4, 0]] * 2 + [[-1, 21, -3, 0]] * 5 + [[0, 20, -4, 0]])
    assert training.tap_history(record, np.arange(8)) == [([-1, 21, -3, 0], 5), ([0, 20, -4, 0], 3)]
    assert training.tap_history(record, np.arange(2)) == [([0, 20, -4, 0], 2)]


def test_tap_history_of_no_words_fails():
    with pytest.raises(TrainingError):
        training.tap_history(tap_record([[0, 20, -4, 0]]), np.arange(0))


def test_centring_read_back_signs_the_centre_and_needs_both_registers():
    reads = [(1, training.CENTRE, 0x4325), (2, training.CENTRE_OFFSET, 0xFB)]
    record = Record(np.zeros((1, 2)), ("time_ps", "state"), [], {}, reads=reads)
    assert training.centring(record) == (-5, True)
    record = Record(np.zeros((1, 2)), ("time_ps", "state"), [], {}, reads=[(1, training.CENTRE, 0x4325)])
    assert training.centring(record) == (None, False)
    record = Record(np.zeros((1, 2)), ("time_ps", "state"), [], {},
                    reads=[(1, training.CENTRE, 0x4321), (2, training.CENTRE_OFFSET, 0x0C)])
    assert training.centring(record) == (12, False)


# PHASE AT THE IDLE EXIT

def idle_record(ppm, error_steps, slip_bits, before=100, idle=200, warm=10, after=80):
    """ACTIVE at one lock, IDLE and the warm path, ACTIVE again: the applied code follows the far end at
    ppm exactly except for error_steps at the exit and 32 slip_bits steps after it."""
    frontend = load(CASE)
    drift = ppm * 1e-6 * training.WORD_NS * 1e3 / (frontend.ui * 1e12 / 32)  # steps a word
    words = before + idle + warm + after
    rows = np.zeros((words, len(COLUMNS)), dtype=np.int64)
    columns = {name: index for index, name in enumerate(COLUMNS)}
    exit_row = before + idle
    for row in range(words):
        follow = 40 + drift * row
        if row >= exit_row:
            follow += error_steps if row < exit_row + warm else 32 * slip_bits
        state = 5 if row < before or row >= exit_row + warm else 6 if row < exit_row else 2
        rows[row, columns["time_ps"]] = 16000 * row
        rows[row, columns["state"]] = state
        rows[row, columns["rx_valid"]] = int(state == 5)
        rows[row, columns["line_code"]] = int(round(follow)) % 128
    record = Record(rows, COLUMNS, [], {"exit": 16000 * exit_row})
    return record, frontend


@pytest.mark.parametrize("ppm, error, slip", [(100, 5, 0), (100, -5, 0), (-100, 9, 1), (-100, -3, -1), (0, 0, 0)])
def test_exit_phase_against_the_far_end(ppm, error, slip):
    record, frontend = idle_record(ppm, error, slip)
    measured, slipped = training.exit_phase(record, frontend, ppm)
    assert measured == pytest.approx(error, abs=0.7)
    assert slipped == slip


def test_exit_phase_with_the_wrong_offset_sign_is_far_off():
    record, frontend = idle_record(100, 0, 0)
    measured, _ = training.exit_phase(record, frontend, -100)
    assert abs(measured) > 30


def test_exit_phase_needs_idle_and_enough_active():
    record, frontend = idle_record(100, 0, 0)
    record.words[:, record.columns["state"]] = 5
    with pytest.raises(TrainingError, match="never reached IDLE"):
        training.exit_phase(record, frontend, 100)
    record, frontend = idle_record(100, 0, 0, before=20)
    with pytest.raises(TrainingError, match="short of 64"):
        training.exit_phase(record, frontend, 100)


def test_exit_phase_without_active_after_the_exit_gives_no_slip():
    record, frontend = idle_record(100, 2, 0, after=10)
    measured, slipped = training.exit_phase(record, frontend, 100)
    assert measured == pytest.approx(2, abs=0.7) and slipped is None


def test_exit_states_count_the_words_of_each_state_to_active():
    record, _ = idle_record(100, 0, 0)
    assert training.exit_states(record, record.event("exit")) == [("CDR_LOCK", 10)]


# A PART'S OWN TRAINING

CDR_LOCK = training.STATE_NAMES.index("CDR_LOCK")


def part_record(offsets, centred_at=None, before=6, after=(), codes=None, taps=None, reads=True,
                columns=None, centre=(), centre_centred_at=None, centre_codes=None, centre_taps=None):
    """Words of a part's run: `before` words of TRAIN, CENTRE with the detector offsets of `centre`,
    ACTIVE with the given detector offset each word, then the states in `after`. The centring's end
    is flagged from word centre_centred_at of CENTRE or from word centred_at of ACTIVE. codes and
    taps give the applied code and the tap set of each ACTIVE word, centre_codes and centre_taps of
    each CENTRE word."""
    columns = columns or scenarios_module().COLUMNS
    active = len(offsets)
    states = ([training.TRAIN] * before + [training.CENTRE_STATE] * len(centre) + [training.ACTIVE] * active
              + list(after))
    codes = [40] * max(active, 1) if codes is None else codes
    taps = [[0, 20, -4, 0]] * max(active, 1) if taps is None else taps
    centre_codes = [40] * len(centre) if centre_codes is None else centre_codes
    centre_taps = [[0, 24, 0, 0]] * len(centre) if centre_taps is None else centre_taps
    offsets = offsets or [0]
    start = before + len(centre)
    rows = []
    for word, state in enumerate(states):
        row = dict.fromkeys(columns, 0)
        inside = start <= word < start + active
        index = min(max(word - start, 0), len(offsets) - 1)
        row.update(time_ps=1000 + 16000 * word, period=100 + 8 * word, state=state, rx_valid=int(inside),
                   line_code=codes[index], detector_offset=offsets[index],
                   centred=int(inside and centred_at is not None and word - start >= centred_at))
        row.update(zip(training.TAP_NAMES, taps[index]))
        if before <= word < start:
            place = word - before
            row.update(line_code=centre_codes[place], detector_offset=centre[place],
                       centred=int(centre_centred_at is not None and place >= centre_centred_at))
            row.update(zip(training.TAP_NAMES, centre_taps[place]))
        if inside and centre_centred_at is not None:
            row["centred"] = 1
        rows.append([row[name] for name in columns])
    reads_back = [(1, training.CENTRE, 0x4325), (2, training.CENTRE_OFFSET, 9)] if reads else []
    return Record(rows, columns, [], {"request": 0}, reads=reads_back)


def test_part_is_judged_from_the_centrings_end():
    frontend = load(CASE)
    codes = [30] * 600 + [40, 42] * 300
    taps = [[0, 18, -2, 0]] * 600 + [[0, 20, -4, 0]] * 500 + [[0, 21, -4, 0]] * 100
    result = training.part_result(part_record([9] * 1200, centred_at=600, codes=codes, taps=taps), frontend)
    assert result["centred"] and result["centred_after_words"] == 600 and not result["left_active"]
    assert result["active_words"] == 1200 and result["words"] == 512
    assert result["dither_pp_codes"] == 2
    assert result["lock_phase_s"] == pytest.approx(eye.loop_lock_phase(frontend, [40, 42]))
    assert result["tap_history"] == [([0, 20, -4, 0], 500), ([0, 21, -4, 0], 12)]
    assert result["taps"] == [0, 20, -4, 0] and result["lock_offset"] == 9


def test_part_that_never_centres_is_judged_on_its_last_words():
    frontend = load(CASE)
    codes = [30] * 700 + [44] * 512
    result = training.part_result(part_record([9] * 1212, codes=codes), frontend)
    assert not result["centred"] and result["centred_after_words"] is None
    assert result["lock_phase_s"] == pytest.approx(eye.loop_lock_phase(frontend, [44]))
    assert result["dither_pp_codes"] == 0


def test_centring_sides_are_runs_of_one_offset_judged_over_their_second_half():
    frontend = load(CASE)
    offsets, codes, taps = [5], [30], [[0, 20, -4, 0]]
    plan = [(7, 36, 0), (3, 44, 1), (8, 34, 2), (2, 46, 3)]
    for offset, code, main in plan:
        offsets += [offset] * 64
        codes += [code - 5] * 32 + [code] * 32
        taps += [[0, 10, 0, 0]] * 32 + [[0, 20 + main, -4, 0]] * 32
    offsets += [5] * 600
    codes += [40] * 600
    taps += [[0, 20, -4, 0]] * 600
    result = training.part_result(part_record(offsets, centred_at=257, codes=codes, taps=taps), frontend)
    sides = result["sides"]

    # The first word's offset is too short a run to be a side
    assert [side["offset"] for side in sides] == [7, 3, 8, 2]
    assert [side["first_word"] for side in sides] == [1, 65, 129, 193]
    assert [side["words"] for side in sides] == [64] * 4
    for side, (offset, code, main) in zip(sides, plan):
        assert side["lock_phase_s"] == pytest.approx(eye.loop_lock_phase(frontend, [code]))
        assert side["tap_history"] == [([0, 20 + main, -4, 0], 32)]


def test_sides_end_at_the_centrings_end():
    frontend = load(CASE)
    offsets = [7] * 64 + [3] * 64 + [5] * 600
    result = training.part_result(part_record(offsets, centred_at=100), frontend)
    assert [(side["offset"], side["words"]) for side in result["sides"]] == [(7, 64), (3, 36)]


def centre_plan():
    """CENTRE words that visit offsets 7, 3, 8 and 2, each run 64 words with its lock and taps
    settled over its second half, then the centre 5, whose end is flagged from word 300."""
    offsets, codes, taps = [5] * 4, [40] * 4, [[0, 24, 0, 0]] * 4
    plan = [(7, 30, 0), (3, 48, 1), (8, 28, 2), (2, 52, 3)]
    for offset, code, post1 in plan:
        offsets += [offset] * 64
        codes += [40] * 32 + [code] * 32
        taps += [[0, 24, 0, 0]] * 32 + [[0, 24, -post1, 0]] * 32
    offsets += [5] * 200
    codes += [40] * 200
    taps += [[0, 24, 0, 0]] * 200
    return plan, offsets, codes, taps


def test_centre_sides_are_the_centre_states_runs_before_its_end_and_active_then_has_none():
    frontend = load(CASE)
    plan, offsets, codes, taps = centre_plan()
    record = part_record([5] * 600, centre=offsets, centre_centred_at=300, centre_codes=codes, centre_taps=taps)
    result = training.part_result(record, frontend)
    assert result["centre_words"] == len(offsets) == 460
    assert result["centred"] and result["centred_after_words"] == 0 and result["sides"] == []
    sides = result["centre_sides"]
    assert [side["offset"] for side in sides] == [7, 3, 8, 2, 5]
    assert [side["first_word"] for side in sides] == [4, 68, 132, 196, 260]
    assert [side["words"] for side in sides] == [64, 64, 64, 64, 40]
    for side, (offset, code, post1) in zip(sides, plan):
        assert side["lock_phase_s"] == pytest.approx(eye.loop_lock_phase(frontend, [code]))
        assert side["tap_history"] == [([0, 24, -post1, 0], 32)]
    locks = [side["lock_phase_s"] for side in sides]
    assert min(locks) == pytest.approx(eye.loop_lock_phase(frontend, [28]))
    assert max(locks) == pytest.approx(eye.loop_lock_phase(frontend, [52]))


def test_a_run_without_centre_has_no_centre_sides():
    result = training.part_result(part_record([9] * 1200, centred_at=600), load(CASE))
    assert result["centre_sides"] == [] and result["centre_words"] == 0


@pytest.mark.parametrize("garble, message", [
    (lambda record: record.words.__setitem__((20, record.columns["unknown"]), 1), "unknown outputs in CENTRE"),
    (lambda record: record.words.__setitem__((30, record.columns["line_code"]), -1), "no code gives in CENTRE"),
    (lambda record: record.words.__setitem__((40, record.columns["detector_offset"]), 300), "offset was not"),
    (lambda record: record.words.__setitem__((50, record.columns["centred"]), 3), "centred flag"),
])
def test_garbled_centre_words_fail(garble, message):
    _, offsets, codes, taps = centre_plan()
    record = part_record([5] * 600, centre=offsets, centre_centred_at=300, centre_codes=codes, centre_taps=taps)
    garble(record)
    with pytest.raises(TrainingError, match=message):
        training.part_result(record, load(CASE))


def test_part_that_leaves_active_gives_the_reason():
    frontend = load(CASE)
    record = part_record([9] * 300, after=[CDR_LOCK] * 20 + [training.TRAIN] * 5)
    result = training.part_result(record, frontend)
    assert result["left_active"] and result["reached_active"] and result["active_words"] == 300
    assert result["reason"] == "left ACTIVE after 300 words (CDR_LOCK 20, TRAIN 5)"
    assert result["words"] == 300


def test_part_that_never_reaches_active_gives_its_states():
    frontend = load(CASE)
    record = part_record([], before=0, after=[0] * 3 + [CDR_LOCK] * 4 + [training.TRAIN] * 6 + [0] * 2)
    record.words[-1, record.columns["timeout"]] = 1
    result = training.part_result(record, frontend)
    assert not result["reached_active"] and result["lock_phase_s"] is None
    assert result["reason"] == "never reached ACTIVE (OFF 3, CDR_LOCK 4, TRAIN 6, OFF 2, time-out)"


@pytest.mark.parametrize("garble, message", [
    (lambda record: record.words.__setitem__((slice(10, 12), record.columns["centred"]), 2), "centred flag"),
    (lambda record: record.words.__setitem__((20, record.columns["unknown"]), 1), "unknown"),
    (lambda record: record.words.__setitem__((slice(30, None), record.columns["period"]),
                                             record.words[30:, record.columns["period"]] + 8), "consecutive"),
    (lambda record: record.words.__setitem__((40, record.columns["detector_offset"]), -(1 << 40)), "offset"),
    (lambda record: record.words.__setitem__((50, record.columns["line_code"]), -1), "no code"),
])
def test_garbled_part_records_fail(garble, message):
    record = part_record([9] * 1200, centred_at=600)
    garble(record)
    with pytest.raises(TrainingError, match=message):
        training.part_result(record, load(CASE))


def test_part_records_that_lack_a_column_are_cut_short_or_read_nothing_back_fail():
    columns = tuple(name for name in scenarios_module().COLUMNS if name != "centred")
    with pytest.raises(TrainingError, match="lacks centred"):
        training.part_result(part_record([9] * 1200, columns=columns), load(CASE))
    with pytest.raises(TrainingError, match="short of 512"):
        training.part_result(part_record([9] * 800, centred_at=600), load(CASE))
    with pytest.raises(TrainingError, match="read back"):
        training.part_result(part_record([9] * 1200, centred_at=600, reads=False), load(CASE))


def test_centre_view_unpacks_the_flag_and_the_signed_offset():
    module = scenarios_module()
    assert module.unpack_centre((1 << 8) | 0xF5) == {"detector_offset": -11, "centred": 1}
    assert module.unpack_centre(0x0C) == {"detector_offset": 12, "centred": 0}
