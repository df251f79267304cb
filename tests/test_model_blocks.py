from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from figrix.model import blocks

CASES = Path(__file__).resolve().parent / "cases" / "model"
UI = blocks.UI
VDD = 1.8
STEP = 5e-12


def square(time, rises, high=1e-9, ramp=20e-12):
    """0 to VDD clock with linear edges, rising (50 %) at each of rises and high for high seconds."""
    value = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / ramp + 0.5, 0, 1)
        down = np.clip((time - rise - high) / ramp + 0.5, 0, 1)
        value += VDD * (up - down)
    return value


# PULSE

def test_pulse_is_half_the_difference_of_the_runs():
    time = np.linspace(0, 20e-9, 20001)
    h = np.exp(-((time - 8e-9) / 0.3e-9) ** 2)
    rest = 0.3 * np.sin(time / 1e-9)
    grid, pulse = blocks.pulse_from_runs(time, rest + h, time, rest - h, 6e-9, 10e-9)
    assert grid[-1] == pytest.approx(10e-9)
    assert pulse[2000] == pytest.approx(1.0, abs=1e-6)
    assert pulse.max() == pytest.approx(1.0, abs=1e-3)


def test_pulse_sign_follows_the_run_with_the_one():
    time = np.linspace(0, 20e-9, 2001)
    h = np.exp(-((time - 8e-9) / 0.3e-9) ** 2)
    _, pulse = blocks.pulse_from_runs(time, -h, time, h, 6e-9, 10e-9)
    assert pulse.min() == pytest.approx(-1.0, abs=1e-3)


def test_pulse_from_a_short_run_fails():
    time = np.linspace(0, 12e-9, 1201)
    with pytest.raises(blocks.BlockError):
        blocks.pulse_from_runs(time, time, time, time, 6e-9, 10e-9)


def test_pulse_from_a_run_with_nan_fails():
    time = np.linspace(0, 20e-9, 2001)
    bad = np.zeros_like(time)
    bad[7] = np.nan
    with pytest.raises(blocks.BlockError):
        blocks.pulse_from_runs(time, bad, time, np.zeros_like(time), 6e-9, 10e-9)


def test_clocked_correction_holds_each_cursor_over_its_ui():
    grid = 1e-12 * np.arange(10001)
    smooth = np.exp(-((grid - 3e-9) / 0.4e-9) ** 2)
    clocked = smooth.copy()
    kick = (grid > 4.55e-9) & (grid < 4.9e-9)
    clocked[kick] += 0.2
    clocked[(grid > 4.45e-9) & (grid < 4.55e-9)] += 0.05  # at the cursor 3 UI after the main
    h, steps = blocks.clocked_correction(grid, smooth, clocked, 3e-9)
    assert h[4500] == pytest.approx(smooth[4500] + 0.05)
    assert h[4700] == pytest.approx(smooth[4700] + 0.05)
    assert h[4300] == pytest.approx(smooth[4300] + 0.05)
    assert h[3000] == pytest.approx(1.0)
    assert steps[3] == pytest.approx(0.05)
    assert steps[0] == pytest.approx(0.0)


def test_clocked_correction_leaves_cursors_past_a_short_clocked_run():
    grid = 1e-12 * np.arange(10001)
    smooth = np.exp(-((grid - 3e-9) / 0.4e-9) ** 2)
    clocked = smooth[:5001] + 0.01
    h, _ = blocks.clocked_correction(grid, smooth, clocked, 3e-9)
    assert h[4500] == pytest.approx(smooth[4500] + 0.01)
    assert h[7000] == pytest.approx(smooth[7000])


def test_clocked_correction_rejects_a_longer_clocked_run():
    grid = 1e-12 * np.arange(1001)
    with pytest.raises(blocks.BlockError):
        blocks.clocked_correction(grid, np.zeros(1001), np.zeros(1002), 3e-10)


# THRESHOLD SEARCH

TRUE_THRESHOLDS = np.array([-0.33, -0.21, -0.1, 0.005, 0.1, 0.21, 0.33])
PROBES = np.array([-20e-3, 12e-3, -6e-3, 3e-3, -1.5e-3])


def search_case():
    levels = np.concatenate([threshold + PROBES for threshold in TRUE_THRESHOLDS])
    decisions = (levels > np.repeat(TRUE_THRESHOLDS, PROBES.size)).astype(int)
    return levels, decisions


def test_search_gives_the_midpoint_of_the_last_bracket():
    levels, decisions = search_case()
    found, beyond, crossing = blocks.search_thresholds(levels, decisions)
    assert found == pytest.approx(TRUE_THRESHOLDS + 0.75e-3, abs=1e-9)
    assert beyond == []
    assert crossing == 0.0


def test_search_takes_the_bracket_in_either_order():
    levels, decisions = search_case()
    order = np.concatenate([np.arange(PROBES.size)[::-1] + PROBES.size * j for j in range(7)])
    found, _, _ = blocks.search_thresholds(levels[order], decisions[order])
    assert found == pytest.approx(TRUE_THRESHOLDS + 0.75e-3, abs=1e-9)


def test_search_that_never_crosses_fails():
    levels, decisions = search_case()
    decisions[:PROBES.size] = 1
    with pytest.raises(blocks.BlockError, match="comparator 0"):
        blocks.search_thresholds(levels, decisions)


def test_search_past_a_saturated_ctle_lists_the_comparator():
    levels, decisions = search_case()
    levels[:PROBES.size] = [-0.32, -0.331, -0.3335, -0.334, -0.3341]
    decisions[:PROBES.size] = 1
    levels[-PROBES.size:] = [0.32, 0.331, 0.3335, 0.334, 0.3341]
    decisions[-PROBES.size:] = 0
    found, beyond, _ = blocks.search_thresholds(levels, decisions)
    assert beyond == [0, 6]
    assert found[0] == pytest.approx(-0.3341)
    assert found[6] == pytest.approx(0.3341)


def test_search_takes_the_middle_of_a_small_crossing():
    levels, decisions = search_case()
    levels[:PROBES.size] = [-0.34, -0.36, -0.351, -0.3481, -0.35]
    decisions[:PROBES.size] = [1, 0, 1, 0, 1]
    found, _, crossing = blocks.search_thresholds(levels, decisions)
    assert found[0] == pytest.approx((-0.3481 - 0.351) / 2)
    assert crossing == pytest.approx(2.9e-3)


def test_search_with_crossed_decisions_fails():
    levels, decisions = search_case()
    decisions[PROBES.size:2 * PROBES.size] = 1 - decisions[PROBES.size:2 * PROBES.size]
    with pytest.raises(blocks.BlockError, match="comparator 1"):
        blocks.search_thresholds(levels, decisions)


def test_search_of_the_wrong_length_fails():
    levels, decisions = search_case()
    with pytest.raises(blocks.BlockError):
        blocks.search_thresholds(levels[:-1], decisions[:-1])


def test_odd_part_takes_the_sample_sign():
    assert blocks.odd_part([-0.02, 0.02, -0.021], [0.3, -0.3, 0.2]) == pytest.approx(-0.02)
    with pytest.raises(blocks.BlockError):
        blocks.odd_part([0.01], [0.0])


# SLICE RUN

def slice_case(first_valid_edge=36e-9):
    """Synthetic slice run: wake-up at +150 mV from first_valid_edge, then the threshold search."""
    stop = blocks.slice_stop()
    time = np.arange(0, stop + STEP / 2, STEP)
    edges = 2e-9 * np.arange(1, int(stop / 2e-9) + 1)
    stretch = edges[edges >= blocks.SEARCH_START - 1e-12]
    searched = stretch[blocks.search_edge_rows()]
    levels, _ = search_case()
    ctle = np.full_like(time, 0.15)
    ctle[time < first_valid_edge - 1e-9] = 0.05
    for edge, level in zip(searched, levels):
        ctle[(time > edge - 1.1e-9) & (time <= edge + 0.9e-9)] = level
    held = np.zeros_like(time)
    decisions = np.zeros((7, time.size))
    for edge in edges:
        sample = np.interp(edge, time, ctle)
        window = (time > edge) & (time <= edge + 2e-9)
        held[window] = sample + 0.4e-3 * np.sign(sample)
        held[window & (time > edge + 0.3e-9)] -= 0.02 * np.sign(sample)
        code = sample > TRUE_THRESHOLDS if edge >= 34e-9 else np.zeros(7, dtype=bool)
        decisions[:, window & (time > edge + 0.5e-9)] = VDD * code[:, None]
    data = {"time": time, "v(ctlep)": 1.2 + ctle / 2, "v(ctlen)": 1.2 - ctle / 2,
            "v(s0p)": 1.2 + held / 2, "v(s0n)": 1.2 - held / 2,
            "v(ck0)": square(time, edges), "v(ck3)": square(time, edges - 0.5e-9)}
    data.update({f"v(d0_{j})": decisions[j] for j in range(7)})
    return data


def test_slice_run_gives_wakeup_thresholds_and_held_terms():
    result = blocks.measure_slice(SimpleNamespace(vdd=VDD), slice_case())
    assert result["wakeup_s"] == pytest.approx(37.5e-9 - blocks.EN_AFE_TIME, abs=20e-12)
    assert result["thresholds"] == pytest.approx(TRUE_THRESHOLDS + 0.75e-3, abs=0.1e-3)
    assert result["beyond_swing"] == []
    assert result["pedestal"] == pytest.approx(0.4e-3, abs=0.05e-3)
    assert result["kickback"] == pytest.approx(-0.02, abs=0.5e-3)


def test_slice_wakeup_moves_with_the_first_valid_code():
    result = blocks.measure_slice(SimpleNamespace(vdd=VDD), slice_case(first_valid_edge=40e-9))
    assert result["wakeup_s"] == pytest.approx(41.5e-9 - blocks.EN_AFE_TIME, abs=20e-12)


def test_slice_run_cut_short_fails():
    data = slice_case()
    keep = data["time"] < 80e-9
    with pytest.raises(blocks.BlockError):
        blocks.measure_slice(SimpleNamespace(vdd=VDD), {name: value[keep] for name, value in data.items()})


# INTERPOLATOR PHASE

def phase_case(edges_by_code, skews=(0.0, 2e-12, -1e-12, 3e-12), unsettled=None):
    windows = blocks.phase_windows(3)
    windows[0] = (0.0, windows[0][1])
    stop = windows[-1][1]
    time = np.arange(0, stop, STEP)
    data = {"time": time, "v(cki_p)": square(time, 1.05e-9 + 2e-9 * np.arange(int(stop / 2e-9) + 1))}
    for k in range(4):
        rises = []
        for (start, end), edge in zip(windows, edges_by_code):
            first = edge + k * UI + skews[k]
            rises += [t for t in first + 2e-9 * np.arange(-1, 20) if start <= t < end]
        rises = np.array(rises)
        if unsettled is not None and k == 0:
            window = (rises >= windows[unsettled][0]) & (rises < windows[unsettled][1])
            rises[np.flatnonzero(window)[-1]] += 20e-12
        data[f"v(ck{k})"] = square(time, rises, high=1.02e-9)
    return data


def test_phase_run_gives_edges_skews_and_duty():
    edges = [1.7e-9, 0.2e-9, 0.7e-9]
    result = blocks.measure_phase(SimpleNamespace(vdd=VDD), phase_case(edges), codes=[0, 32, 64])
    assert result["ck0_edge"] == pytest.approx(edges, abs=0.5e-12)
    assert result["skew"] == pytest.approx([0.0, 2e-12, -1e-12, 3e-12], abs=0.5e-12)
    assert result["duty"] == pytest.approx(0.51, abs=1e-3)
    assert result["reference_edge"] == pytest.approx(1.05e-9, abs=1e-12)


def test_phase_run_that_has_not_settled_fails():
    with pytest.raises(blocks.BlockError, match="still move"):
        blocks.measure_phase(SimpleNamespace(vdd=VDD), phase_case([1.7e-9, 0.2e-9, 0.7e-9], unsettled=1),
                             codes=[0, 32, 64])


def test_phases_start_with_one_track_and_hold_in_track():
    levels = []
    for line in blocks.phase_lines(0.718e-9).splitlines():
        if line.startswith("vck"):
            levels.append(line.split("pulse(")[1].split()[0])
    assert levels == ["0", "{vdd}", "{vdd}", "0"]
    high = [level != "0" for level in levels]
    assert sum(high[k - 1] and not high[k] for k in range(4)) == 1


def test_run_outside_the_rails_fails():
    data = {"v(ctlep)": np.array([1.2, 6.2]), "v(ctlen)": np.array([1.2, 1.1])}
    with pytest.raises(blocks.BlockError, match="false operating point"):
        blocks.check_rails(data, ["v(ctlep)", "v(ctlen)"], VDD)
    blocks.check_rails({"v(a)": np.array([0.0, 1.8])}, ["v(a)"], VDD)


def test_wrapped_keeps_times_within_half_a_period():
    assert blocks.wrapped(1.9e-9) == pytest.approx(-0.1e-9)
    assert blocks.wrapped(-1.1e-9) == pytest.approx(0.9e-9)


# NOISE

def test_integrated_noise_of_a_white_density():
    frequency = np.linspace(1e6, 1e9 + 1e6, 1001)
    assert blocks.integrated_noise(frequency, np.full(1001, 1e-8)) == pytest.approx(1e-8 * np.sqrt(1e9))


def test_integrated_noise_rejects_a_garbled_spectrum():
    with pytest.raises(blocks.BlockError):
        blocks.integrated_noise([1e6, 1e7, 5e6], [1e-8, 1e-8, 1e-8])
    with pytest.raises(blocks.BlockError):
        blocks.integrated_noise([1e6, 1e7], [1e-8, -1e-8])


# LOGS AND FILES

def test_log_with_a_stop_and_resume_is_clean():
    text = (CASES / "stopped_run.log").read_text()
    assert blocks.log_problem(text) is None


def test_log_with_a_collapsed_time_step_fails():
    text = (CASES / "timestep_too_small.log").read_text()
    assert "Timestep too small" in blocks.log_problem(text)


def test_missing_log_fails():
    assert blocks.log_problem(None) == "no log"


def test_table_without_a_vector_fails(tmp_path):
    bench = SimpleNamespace(workdir=CASES)
    with pytest.raises(blocks.BlockError, match="lacks"):
        blocks.read_table(bench, "pulse_missing_vector.txt", ["v(ctlep)", "v(ctlen)"])
    with pytest.raises(blocks.BlockError, match="no"):
        blocks.read_table(SimpleNamespace(workdir=tmp_path), "absent.txt", ["v(ctlep)"])


def test_header_temperature():
    assert blocks.header_temperature(".param vdd=1.71\n.temp 125\n") == 125.0
    with pytest.raises(blocks.BlockError):
        blocks.header_temperature(".param vdd=1.71\n")


def test_code_lines_step_only_where_a_line_changes():
    text = blocks.code_pwl_lines([0, 1], 5e-9, 4e-9)
    line = next(entry for entry in text.splitlines() if entry.startswith("vpi_weight_i0 "))
    assert "9.00000e-09 0" in line and "9.05000e-09 {vdd}" in line
    line = next(entry for entry in text.splitlines() if entry.startswith("vpi_weight_i5 "))
    assert line.count("e-") == 0


def test_bench_clocks_start_high_on_their_steady_edges():
    rises = {}
    for line in blocks.bench_clock_lines().splitlines():
        if line.startswith("vck"):
            first, second, delay = line.split("pulse(")[1].split()[:3]
            assert (first, second) == ("{vdd}", "0")
            rises[line.split()[0][1:]] = (float(delay) + 1e-9) % blocks.PERIOD
    assert rises == pytest.approx({"cki_p": 1e-9, "cki_n": 0.0, "ckq_p": 1.5e-9, "ckq_n": 0.5e-9}, abs=1e-15)


def test_phase_deck_evaluates_every_device_and_others_bypass(tmp_path):
    bench = blocks.Bench(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "tt", VDD)
    phase = blocks.phase_deck(bench)
    assert blocks.BYPASS_OPTION not in phase
    assert blocks.PHASE_OPERATING_POINT in phase
    one, _ = blocks.pulse_patterns(blocks.CLOCKED_SPAN_UI)
    pulse = blocks.pulse_deck(bench, one, "pulse_clocked_one", 1e-9, blocks.CLOCKED_SPAN_UI)
    assert blocks.BYPASS_OPTION in pulse
    assert blocks.PHASE_OPERATING_POINT not in pulse
    assert f"tran 20p {blocks.pulse_stop(blocks.CLOCKED_SPAN_UI):.5e}" in pulse


def test_pulse_runs_stop_just_past_the_span():
    for span in (blocks.CLOCKED_SPAN_UI, blocks.PULSE_SPAN_UI):
        flip = blocks.T_LAUNCH + blocks.FLIPPED_BIT * UI
        assert flip + span * UI + blocks.PULSE_MARGIN < blocks.pulse_stop(span) < flip + (span + 0.1) * UI
