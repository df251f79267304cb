from types import SimpleNamespace

import numpy as np
import pytest

from figrix import lane, measure, prbs
from figrix.model.training import Record, exit_enables
from test_lane import GROUPS, supply_data

COLUMNS = ("time_ps", "period", "state", "rx_valid", "en_afe", "en_clk", "timeout", "phase_code",
           "line_code", "q_ok", "tap_pre", "tap_main", "tap_post1", "tap_post2", "rx_data", "reg_rdata",
           "unknown")


# FIRST CLEAN RUN

def received_with_errors(length, errors):
    sent = np.array(prbs.prbs7(length))
    received = sent.copy()
    received[list(errors)] ^= 1
    return received, sent


def test_first_clean_run_known_answer():
    received, sent = received_with_errors(160, [0, 5, 20])
    assert measure.first_clean_run(received, sent, 127) == 21
    assert measure.first_clean_run(sent, sent, 127) == 0


def test_an_error_inside_the_window_moves_the_answer():
    received, sent = received_with_errors(400, [20, 300])
    assert measure.first_clean_run(received, sent, 127) == 21
    received, sent = received_with_errors(400, [20, 100, 300])
    assert measure.first_clean_run(received, sent, 127) == 101


def test_a_run_one_short_fails():
    received, sent = received_with_errors(200, [10, 137])
    with pytest.raises(ValueError, match="no 127 consecutive"):
        measure.first_clean_run(received, sent, 127)
    received, sent = received_with_errors(100, [])
    with pytest.raises(ValueError, match="no 127 consecutive"):
        measure.first_clean_run(received, sent, 127)


@pytest.mark.parametrize("received", [[], [0, 1, 2], [0, 1, np.nan], None, "0110"])
def test_a_garbled_or_empty_record_fails(received):
    with pytest.raises(ValueError):
        measure.first_clean_run(received, [0, 1, 1], 2)


def test_records_of_unequal_length_fail():
    with pytest.raises(ValueError, match="points"):
        measure.first_clean_run([0, 1, 1, 0], [0, 1, 1], 2)


# MEAN AND IDLE CURRENT

def test_mean_of_a_pulse_train():
    t = np.linspace(0, 8e-9, 8001)
    pulses = np.where((t % 2e-9) < 0.5e-9, 4e-3, 0.0)
    assert measure.mean_over(t, pulses, 4e-9, 8e-9) == pytest.approx(1e-3, rel=2e-3)
    assert measure.mean_over(t, 2 * t, 0, 8e-9) == pytest.approx(8e-9)


def test_mean_outside_the_data_or_garbled_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="outside"):
        measure.mean_over(t, t, 0, 2e-9)
    with pytest.raises(ValueError, match="after"):
        measure.mean_over(t, t, 0.5e-9, 0.5e-9)
    with pytest.raises(ValueError):
        measure.mean_over(t, np.full(11, np.nan), 0, 1e-9)
    with pytest.raises(ValueError):
        measure.mean_over(t, t[:5], 0, 1e-9)


def test_idle_currents_known_answer():
    data = supply_data(GROUPS, ripple=0.5)
    means = lane.idle_currents(data, 1.8)
    assert means["ctle"] == pytest.approx(4.6e-3, rel=1e-3)
    assert means["clock_buffers"] == pytest.approx(0.9e-3, rel=1e-3)
    assert means["refp"] == pytest.approx(0.4e-3, rel=1e-6)
    assert means["vdd"] == pytest.approx(sum(GROUPS) + 20e-6, rel=1e-3)
    assert means["power"] == pytest.approx(1.8 * means["vdd"] + 0.4 * 0.4e-3, rel=1e-3)


def test_idle_current_still_moving_fails():
    data = supply_data(GROUPS, drift=0.5)
    with pytest.raises(lane.LaneError, match="still moves"):
        lane.idle_currents(data, 1.8)


# SOURCES AND PLACEMENT

def test_enables_hold_or_rise():
    assert lane.enable_source(True) == "{vdd}"
    assert lane.enable_source(False) == "0"
    assert lane.enable_source(84e-9) == "pwl(0 0 8.40000e-08 0 8.41000e-08 {vdd})"
    with pytest.raises(ValueError):
        lane.enable_source("soon")


def test_far_end_shift_known_answer_and_sign():
    start = lane.frontend.FIRST_LAUNCH_S
    assert lane.far_end_shift(100, start + 1.5e-6) == pytest.approx(150e-12, abs=0.1e-12)
    assert lane.far_end_shift(-100, start + 1.5e-6) == pytest.approx(350e-12, abs=0.1e-12)
    assert lane.far_end_shift(100, start + 6.5e-6) == pytest.approx(150e-12, abs=0.2e-12)
    assert lane.far_end_shift(0, start + 1.5e-6) == 0


# ENABLES IN THE LOGIC'S RUN

def enable_record(afe_word, clock_word, words=20):
    rows = []
    for word in range(words):
        row = [0] * len(COLUMNS)
        row[0] = 1000 + 16000 * word
        row[COLUMNS.index("en_afe")] = int(word >= afe_word)
        row[COLUMNS.index("en_clk")] = int(clock_word is not None and word >= clock_word)
        rows.append(row)
    return Record(rows, COLUMNS, [], {"exit": 1000 + 16000 * 2 + 500})


def test_exit_enables_known_answer():
    assert exit_enables(enable_record(4, 9), 1000 + 16000 * 2 + 500) == (31.5, 80.0)
    assert exit_enables(enable_record(4, 6), 0) == (65.0, 32.0)


def test_exit_enables_missing_edges():
    assert exit_enables(enable_record(4, None), 0) == (65.0, None)
    assert exit_enables(enable_record(30, None), 0) == (None, None)


# IDLE EXIT ON A SYNTHETIC RECORD

def exit_record(monkeypatch, flip=(), invert_all=False, awake=190, count=360, lag=1):
    """Decisions that follow the sent bits `lag` bits behind the nominal timing from sample `awake` on."""
    far_end = prbs.prbs7(600)
    bits = far_end[:400]
    t_start, offset = 2.1e-9, 2.8e-9
    sample_times = 0.3e-9 + lane.UI * np.arange(count)
    nominal = np.rint((sample_times - t_start - offset) / lane.UI).astype(int)
    decisions = {}
    for index in range(count):
        bit = far_end[max(nominal[index] + lag, 0)]
        wrong = index < awake or index in flip or invert_all
        decisions[index] = bit ^ int(wrong)
    monkeypatch.setattr(lane, "read_samples", lambda data, vdd: ([], sample_times))
    monkeypatch.setattr(lane, "replay", lambda setup, rows, taps: decisions)
    t = np.linspace(0, 200e-9, 20001)
    data = {"time": t, "v(en_afe)": np.interp(t, [0, 4.0e-9, 4.1e-9, 200e-9], [0, 0, 1.8, 1.8])}
    setup = lane.Setup(None, None, None, "tt", 1.8)
    return lane.evaluate_idle_exit(setup, data, bits, [0, 16, 0, 0], t_start, offset)


def test_idle_exit_time_known_answer(monkeypatch):
    figures, afe_rise, clean = exit_record(monkeypatch)
    assert afe_rise == pytest.approx(4.05e-9, abs=1e-12)
    assert clean == pytest.approx(0.3e-9 + 190 * lane.UI)
    assert figures["idle_exit_transistor_ns"] == pytest.approx(1e9 * (clean - afe_rise), abs=0.06)
    assert figures["idle_exit_bit_errors"] == 0
    assert figures["idle_exit_bits_compared"] == 359 - 190
    assert figures["idle_exit_bits_simulated"] == 400


def test_idle_exit_stops_three_bits_short_of_the_last_sent_bit(monkeypatch):
    figures, _, _ = exit_record(monkeypatch, count=420)
    assert figures["idle_exit_bits_compared"] == 400 - 3 + 9 - 190
    assert figures["idle_exit_bit_errors"] == 0


def test_idle_exit_error_in_the_window_moves_the_time(monkeypatch):
    figures, _, clean = exit_record(monkeypatch, flip=(220,))
    assert clean == pytest.approx(0.3e-9 + 221 * lane.UI)
    assert figures["idle_exit_bits_compared"] == 359 - 221


def test_idle_exit_alignment_follows_either_lag(monkeypatch):
    early, _, _ = exit_record(monkeypatch, lag=-2)
    late, _, _ = exit_record(monkeypatch, lag=2)
    assert early["idle_exit_transistor_ns"] == late["idle_exit_transistor_ns"]


def test_idle_exit_with_a_swapped_sign_or_too_few_clean_bits_fails(monkeypatch):
    with pytest.raises(lane.LaneError, match="inverted"):
        exit_record(monkeypatch, invert_all=True)
    with pytest.raises(ValueError, match="no 127 consecutive"):
        exit_record(monkeypatch, awake=250)


# MODEL RUNS HANDED BACK

def test_training_hands_back_every_run(monkeypatch, tmp_path):
    from figrix.model import bench, frontend, training

    monkeypatch.setattr(frontend, "load", lambda path: SimpleNamespace(offset_ppm=100.0))
    monkeypatch.setattr(training, "idle_exit", idle_exit_stub)
    monkeypatch.setattr(training, "cold_start", lambda model, folder: {
        "cold_start_training_ns": 900, "phase_code": 7, "taps": [0, 16, 0, 0], "timeout": False,
        "errors_after": 0, "cpu_s": 1.0})
    monkeypatch.setattr(training, "train_part", part_stub)
    outcomes = {}
    figures, _, failures = bench.run_training(tmp_path / "frontend.json", tmp_path, lambda line: None, outcomes,
                                              drawn=[[[0.0] * 7] * 4] * 2)
    assert not failures
    assert set(outcomes) == {"idle exit", "idle exit short", "idle exit short reverse", "idle fallback", "cold start",
                             "nominal part", "parts", "parts_training_time"}
    assert outcomes["nominal part"]["seed"] == 1
    assert [part["seed"] for part in outcomes["parts"]] == [1, 2]
    assert figures["tap_history"] == [([0, 16, 0, 0], 512)]
    assert figures["taps_distinct_active"] == 1
    assert figures["lock_offset"] == 9 and figures["lock_centred"] == 1 and figures["centring_words"] == 2200
    assert outcomes["idle exit"]["idle_exit_training_ns"] == figures["idle_exit_training_ns"] == 560
    assert figures["idle_exit_phase_error_steps"] == -0.5 and figures["idle_exit_slip_bits"] == 0
    assert figures["idle_exit_short_training_ns"] == 384 and figures["idle_exit_short_slip_bits"] == 1
    assert figures["idle_exit_fallback_ns"] == 1600
    assert figures["idle_exit_short_reverse_slip_bits"] == -1 and figures["idle_exit_short_reverse_training_ns"] == 672


def part_stub(model, folder, thresholds=None, seed=1, name=None, runs_dir=None):
    return {"reached_active": True, "left_active": False, "centred": True, "centred_after_words": 2200,
            "dither_pp_codes": 2, "lock_phase_s": 2.8e-9, "tap_history": [([0, 16, 0, 0], 512)],
            "taps_distinct_active": 1, "tap_ranges_active": [[0, 0], [16, 16], [0, 0], [0, 0]], "lock_offset": 9,
            "words": 512, "active_words": 2712, "sides": [], "seed": seed, "cpu_s": 1.0}


def idle_exit_stub(model, folder, active_words=None, absent=False, offset_ppm=None, name=None):
    """A run of each kind with figures that tell them apart, the fallback only where one was forced."""
    from figrix.model import training

    active_words = training.LONG_ACTIVE_WORDS if active_words is None else active_words
    short = active_words == training.SHORT_ACTIVE_WORDS
    reverse = offset_ppm is not None and offset_ppm < 0
    return {"idle_exit_training_ns": 1600 if absent else 672 if reverse else 384 if short else 560,
            "fallback": absent, "timeout": False, "errors_after": 0, "cpu_s": 1.0,
            "phase_error_steps": 3.0 if short else -0.5, "slip_bits": -1 if reverse else 1 if short else 0,
            "held_rate": 105, "rate_span_words": 256 if short else 1024, "active_words": active_words,
            "offset_ppm": -100.0 if reverse else 100.0, "exit_states": [("IDLE", 2), ("BIAS_SETTLE", 3)]}


def test_a_forced_fallback_that_did_not_fall_back_gives_no_figure(monkeypatch, tmp_path):
    from figrix.model import bench, frontend, training

    monkeypatch.setattr(frontend, "load", lambda path: SimpleNamespace(offset_ppm=100.0))
    monkeypatch.setattr(training, "idle_exit", lambda model, folder, absent=False, **options: {
        **idle_exit_stub(model, folder, **options), "fallback": False})
    lines = []
    figures, _, failures = bench.run_training(tmp_path / "frontend.json", tmp_path, lines.append,
                                              runs=("idle exit", "idle fallback"))
    assert not failures
    assert "idle_exit_fallback_ns" not in figures and figures["idle_exit_training_ns"] == 560
    assert any("did not fall back" in line for line in lines)


def test_training_runs_only_what_it_is_asked(monkeypatch, tmp_path):
    from figrix.model import bench, frontend, training

    ran = []
    monkeypatch.setattr(frontend, "load", lambda path: SimpleNamespace(offset_ppm=100.0))
    monkeypatch.setattr(training, "idle_exit", lambda model, folder: ran.append("idle exit") or {
        "idle_exit_training_ns": 560, "fallback": False, "timeout": False, "errors_after": 0, "cpu_s": 1.0})
    monkeypatch.setattr(training, "cold_start", lambda model, folder: ran.append("cold start") or {})
    monkeypatch.setattr(training, "train_part", lambda *args, **options: ran.append("nominal part") or {})
    figures, _, failures = bench.run_training(tmp_path / "frontend.json", tmp_path, lambda line: None,
                                              runs=("idle exit",))
    assert ran == ["idle exit"] and not failures
    assert "tap_history" not in figures
