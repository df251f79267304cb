import importlib.util
from pathlib import Path

import numpy as np
import pytest

from figrix.model.training import Record, TrainingError

ROOT = Path(__file__).resolve().parents[1]
COLUMNS = ("time_ps", "period", "state", "rx_valid", "en_afe", "en_clk", "timeout", "phase_code",
           "line_code", "q_ok", "tap_pre", "tap_main", "tap_post1", "tap_post2", "rx_data", "reg_rdata",
           "unknown")

spec = importlib.util.spec_from_file_location("plot_training", ROOT / "scripts" / "plot_training.py")
plot_training = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_training)


def record_with(latency, words=12, flips=(), unsent=(), first_period=100, seed=5):
    """Words whose decisions are the sent bits `latency` samples earlier, with chosen decisions flipped.

    unsent lists sample numbers, counted from the first decision, whose sent bit is unknown.
    """
    random = np.random.default_rng(seed)
    expected = random.integers(0, 2, 4 * (first_period + 8 * words + 8)).astype(np.int8)
    first_sample = 4 * first_period - latency
    for sample in unsent:
        expected[first_sample + sample] = -2
    rows = []
    for word in range(words):
        period = first_period + 8 * word
        bits = expected[4 * period + np.arange(32) - latency].astype(np.int64).clip(0, 1)
        for flip in flips:
            if word * 32 <= flip < (word + 1) * 32:
                bits[flip - word * 32] ^= 1
        row = dict.fromkeys(COLUMNS, 0)
        row.update(time_ps=1000 + 2000 * period, period=period, state=2 + min(word // 4, 3), en_afe=1,
                   en_clk=1, rx_valid=int(word >= 8), rx_data=int(np.sum(bits << np.arange(32))),
                   line_code=(120 + word) % 128, tap_main=16 + word)
        rows.append([row[name] for name in COLUMNS])
    return Record(rows, COLUMNS, expected, {"request": 0})


# ERRORS PER WORD

def test_errors_per_word_counts_each_word_flips():
    record = record_with(84, flips=(33, 40, 100, 383))
    errors = plot_training.errors_per_word(record, np.arange(12), 84)
    assert errors.tolist() == [0, 2, 0, 1, 0, 0, 0, 0, 0, 0, 0, 1]


def test_errors_per_word_of_a_row_subset():
    record = record_with(84, flips=(100,))
    assert plot_training.errors_per_word(record, [3, 1], 84).tolist() == [1, 0]


def test_a_latency_one_off_gives_errors():
    record = record_with(84)
    for latency in (83, 85):
        assert np.sum(plot_training.errors_per_word(record, np.arange(12), latency)) > 100


def test_decisions_without_a_sent_bit_are_not_errors():
    # Word 0 has no sent bit at all, word 1 only half of them
    record = record_with(20, flips=(5, 40, 60), unsent=list(range(32)) + list(range(48, 64)))
    errors = plot_training.errors_per_word(record, np.arange(3), 20)
    assert np.isnan(errors[0])
    assert errors[1:].tolist() == [1, 0]


def test_errors_need_a_latency():
    with pytest.raises(TrainingError, match="latency"):
        plot_training.errors_per_word(record_with(20), np.arange(4), None)


# TRACES

def test_traces_count_time_from_the_zero_and_unwrap_the_code():
    record = record_with(20)
    trace = plot_training.traces(record, record["time_ps"][2], 20)
    assert trace["time_us"][0] == 0 and trace["time_us"][1] == pytest.approx(0.016)
    assert trace["code"].tolist() == list(range(122, 132))
    assert trace["taps"][0].tolist() == [0, 18, 0, 0]
    assert np.all(trace["errors"] == 0)


def test_traces_refuse_unknown_monitor_bits():
    record = record_with(20)
    record.words[5, record.columns["unknown"]] = 1
    with pytest.raises(TrainingError, match="unknown"):
        plot_training.traces(record, 0, 20)


def test_traces_refuse_an_empty_window():
    record = record_with(20)
    with pytest.raises(TrainingError, match="no words"):
        plot_training.traces(record, record["time_ps"][-1] + 1, 20)


# BROKEN AXIS

def test_a_long_wait_breaks_the_axis():
    assert plot_training.axis_segments(-0.1, 0.5, 580.8, 583.3) == [(-0.1, 0.5), (580.8, 583.3)]


def test_a_short_wait_keeps_one_axis():
    assert plot_training.axis_segments(-0.1, 0.5, 2.0, 3.0) == [(-0.1, 3.0)]


@pytest.mark.parametrize("times", [(0.5, -0.1, 580.8, 583.3), (-0.1, 580.8, 0.5, 583.3), (-0.1, 0.5, 583.3, 580.8)])
def test_segments_out_of_order_fail(times):
    with pytest.raises(ValueError):
        plot_training.axis_segments(*times)


# DRAWING

def test_a_broken_axis_plot_is_drawn_small(tmp_path):
    record = record_with(20, flips=(70,))
    trace = plot_training.traces(record, 0, 20)
    path = tmp_path / "plot.png"
    times = trace["time_us"]
    plot_training.draw(path, trace, [(times[0], times[3]), (times[6], times[-1])], "title", "caption",
                       [(times[8], "error-free", "tab:green")])
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert path.stat().st_size < 100_000
