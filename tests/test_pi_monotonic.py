import importlib.util
from pathlib import Path

import pytest

from figrix.clockmeas import ClockMeasError

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 2e-9
STEP = 15.625e-12

spec = importlib.util.spec_from_file_location("pi_phase_post", ROOT / "benches" / "pi_phase_post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def walk(codes, step=STEP, offset=1.9e-9):
    """Delays of a walk whose every code sits one step later, wrapped to the period."""
    return [(code, (offset + code * step) % PERIOD) for code in codes]


WALK = [125, 126, 127, 0, 1, 2, 29, 30, 31, 32, 33, 34, 61, 62, 63, 64, 65, 66, 93, 94, 95, 96, 97, 98]


# KNOWN ANSWERS

def test_steps_across_the_wrap_of_the_period():
    steps = post.window_steps(walk(WALK), PERIOD)
    assert len(steps) == 20
    assert (2, 29) not in steps
    assert steps[(127, 0)] == pytest.approx(STEP)
    assert all(step == pytest.approx(STEP) for step in steps.values())


def test_a_backward_step_is_negative():
    delays = walk(WALK)
    index = WALK.index(64)
    delays[index] = (64, delays[index][1] - 3 * STEP)
    steps = post.window_steps(delays, PERIOD)
    assert steps[(63, 64)] == pytest.approx(-2 * STEP)
    assert steps[(64, 65)] == pytest.approx(4 * STEP)


def test_a_missing_boundary_fails():
    codes = [code for code in WALK if code != 96]
    with pytest.raises(ClockMeasError, match=r"\(95, 96\)"):
        post.window_steps(walk(codes), PERIOD)


def test_a_walk_down_crosses_no_boundary():
    with pytest.raises(ClockMeasError, match="no step measured"):
        post.window_steps(walk(WALK[::-1]), PERIOD)


def test_window_delays_take_the_last_settled_edge():
    reference = [k * PERIOD for k in range(8)]
    windows = [(5, 0.1e-9, 4.0e-9), (6, 4.0e-9, 8.0e-9)]
    clock = [0.3e-9, 2.3e-9, 4.3e-9, 6.4e-9]
    delays = post.window_delays(reference, clock, windows, PERIOD, 0.5e-9)
    assert [code for code, _ in delays] == [5, 6]
    assert delays[0][1] == pytest.approx(0.3e-9)
    assert delays[1][1] == pytest.approx(0.4e-9)


# BAD INPUT

def test_a_long_window_without_an_edge_fails():
    with pytest.raises(ClockMeasError, match="code 7: no clock edge"):
        post.window_delays([0.0, 2e-9], [0.2e-9], [(7, 0.5e-9, 3e-9)], PERIOD, 0.5e-9)


def test_no_waveforms_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(ClockMeasError, match="exactly one"):
        post.main()


def test_both_waveforms_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    (tmp_path / "pi_phase_clocks.txt").write_text("0 0 0 0 0 0\n")
    (tmp_path / "pi_monotonic_clocks.txt").write_text("0 0 0 0 0 0\n")
    with pytest.raises(ClockMeasError, match="exactly one"):
        post.main()


def test_garbled_boundary_waveforms_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    (tmp_path / "pi_monotonic_clocks.txt").write_text("0 0 0 x 0 0\n1e-9 0 1e-9 1 1e-9 0\n")
    with pytest.raises(ClockMeasError, match="not a numeric table"):
        post.main()
