import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "slice"

spec = importlib.util.spec_from_file_location("resolve_post", ROOT / "benches" / "resolve_post.py")
resolve_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(resolve_post)

VDD = 1.8
FIRST_EDGE = 5e-9
PERIOD = 2e-9
CLOCK_DELAY = 60e-12  # source edge to the clock's crossing of vdd/2
RAMP = 20e-12


def schedule(delays):
    """Decisions in the deck's order: per comparator below, above (rise), below (fall)."""
    cycles = []
    for index in range(7):
        cycles.append((index, None, None))
        cycles.append((index, "rise", delays[(index, "rise")]))
        cycles.append((index, "fall", delays[(index, "fall")]))
    return cycles


def waveforms(delays, clock_ramp=40e-12):
    """Clock and latch outputs with every latch crossing exactly its delay after the clock's."""
    cycles = schedule(delays)
    end = FIRST_EDGE + PERIOD * len(cycles) + PERIOD
    grid = np.arange(0.0, end, 1e-12)

    clock = np.zeros_like(grid)
    for cycle in range(len(cycles) + 1):
        edge = FIRST_EDGE + cycle * PERIOD
        rise = edge + CLOCK_DELAY - clock_ramp / 2
        fall = edge + 1e-9 + CLOCK_DELAY - clock_ramp / 2
        clock += np.clip((grid - rise) / clock_ramp, 0, 1) * VDD
        clock -= np.clip((grid - fall) / clock_ramp, 0, 1) * VDD

    outputs = {index: np.zeros_like(grid) for index in range(7)}
    steps_text = []
    for cycle, (index, direction, delay) in enumerate(cycles):
        if direction is None:
            continue
        edge = FIRST_EDGE + cycle * PERIOD
        crossing = edge + CLOCK_DELAY + delay
        ramp = np.clip((grid - (crossing - RAMP / 2)) / RAMP, 0, 1) * VDD
        outputs[index] += ramp if direction == "rise" else -ramp
        steps_text.append(f"resolve step d{index} {direction} {(edge - 0.5e-9) * 1e9:.4f} {(edge + 1.5e-9) * 1e9:.4f}")

    data = {"time": grid, "v(vdd)": np.full_like(grid, VDD), "v(ckc)": clock}
    data.update({f"v(d{index})": outputs[index] for index in range(7)})
    return data, "\n".join(steps_text)


def spread_delays(worst_key=None, worst=480e-12):
    delays = {}
    for index in range(7):
        delays[(index, "rise")] = 300e-12 + 10e-12 * index
        delays[(index, "fall")] = 320e-12 + 10e-12 * index
    if worst_key:
        delays[worst_key] = worst
    return delays


def write_table(path, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    lines = [" " + " ".join(f"{name:<15s}" for name in names)]
    lines += [" " + " ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# KNOWN ANSWERS
def test_each_decision_is_its_own_delay():
    delays = spread_delays()
    data, log = waveforms(delays)
    times = resolve_post.measure(data, resolve_post.read_steps(log))
    assert set(times) == set(delays)
    for key, delay in delays.items():
        assert times[key] == pytest.approx(delay, abs=0.5e-12)


@pytest.mark.parametrize("worst_key", [(0, "rise"), (6, "fall"), (3, "fall")])
def test_worst_wherever_it_falls(worst_key):
    data, log = waveforms(spread_delays(worst_key, 480e-12))
    times = resolve_post.measure(data, resolve_post.read_steps(log))
    assert max(times, key=times.get) == worst_key
    assert max(times.values()) == pytest.approx(480e-12, abs=0.5e-12)


def test_clock_rise_is_the_reference_not_its_fall():
    # A slow clock edge moves the crossing of vdd/2 but not the delay after it.
    data, log = waveforms(spread_delays(), clock_ramp=120e-12)
    times = resolve_post.measure(data, resolve_post.read_steps(log))
    assert times[(2, "rise")] == pytest.approx(320e-12, abs=0.5e-12)


def test_glitch_counts_until_the_last_crossing():
    delays = spread_delays()
    data, log = waveforms(delays)
    steps = resolve_post.read_steps(log)
    index, direction, start, stop = next(step for step in steps if step[:2] == (4, "rise"))
    time = data["time"]
    edge = start + 0.5e-9 + CLOCK_DELAY
    output = data["v(d4)"].copy()
    # the output rises, falls back for 40 ps and rises again 100 ps later
    back = (time > edge + delays[(4, "rise")] + 30e-12) & (time < edge + delays[(4, "rise")] + 100e-12)
    output[back] = 0.0
    data["v(d4)"] = output
    times = resolve_post.measure(data, steps)
    assert times[(4, "rise")] == pytest.approx(delays[(4, "rise")] + 100e-12, abs=1.5e-12)


# SWAPPED EDGE OR SIGN
def test_direction_swapped_in_the_log_fails():
    data, log = waveforms(spread_delays())
    swapped = log.replace("d5 rise", "d5 tmp").replace("d5 fall", "d5 rise").replace("d5 tmp", "d5 fall")
    with pytest.raises(resolve_post.ResolveError, match="d5"):
        resolve_post.measure(data, resolve_post.read_steps(swapped))


def test_inverted_output_fails():
    data, log = waveforms(spread_delays())
    data["v(d1)"] = VDD - data["v(d1)"]
    with pytest.raises(resolve_post.ResolveError, match="d1 rise"):
        resolve_post.measure(data, resolve_post.read_steps(log))


def test_inverted_clock_fails():
    data, log = waveforms(spread_delays())
    data["v(ckc)"] = VDD - data["v(ckc)"]
    with pytest.raises(resolve_post.ResolveError):
        resolve_post.measure(data, resolve_post.read_steps(log))


def test_latch_that_never_flips_fails():
    data, log = waveforms(spread_delays())
    data["v(d3)"] = np.zeros_like(data["time"])
    with pytest.raises(resolve_post.ResolveError, match="d3 rise: the output does not rise"):
        resolve_post.measure(data, resolve_post.read_steps(log))


def test_window_with_two_clock_rises_fails():
    data, log = waveforms(spread_delays())
    steps = resolve_post.read_steps(log)
    index, direction, start, stop = steps[0]
    with pytest.raises(resolve_post.ResolveError, match="2 clock rises"):
        resolve_post.measure(data, [(index, direction, start, stop + PERIOD)])


# GARBLED OR MISSING INPUT
def test_logged_steps_of_a_run():
    steps = resolve_post.read_steps((CASES / "resolve_run.log").read_text())
    assert len(steps) == 14
    assert steps[0] == (0, "rise", pytest.approx(22.5e-9), pytest.approx(24.5e-9))
    assert steps[-1] == (6, "fall", pytest.approx(156.5e-9), pytest.approx(158.5e-9))


@pytest.mark.parametrize("case, message", [
    ("resolve_run_garbled.log", "unparsed step line"),
    ("resolve_run_short.log", "missing \\[\\(6, 'fall'\\)\\]"),
    ("resolve_run_twice.log", "logged twice"),
])
def test_bad_logs_fail(case, message):
    with pytest.raises(resolve_post.ResolveError, match=message):
        resolve_post.read_steps((CASES / case).read_text())


def test_log_without_steps_fails():
    with pytest.raises(resolve_post.ResolveError, match="missing"):
        resolve_post.read_steps("resolve_time_ps = 300\n")


def test_table_without_clock_fails():
    data, log = waveforms(spread_delays())
    del data["v(ckc)"]
    with pytest.raises(resolve_post.ResolveError, match="v\\(ckc\\)"):
        resolve_post.measure(data, resolve_post.read_steps(log))


def test_window_beyond_the_waveform_fails():
    data, log = waveforms(spread_delays())
    short = {name: values[: values.size // 2] for name, values in data.items()}
    with pytest.raises(resolve_post.ResolveError, match="outside the waveform"):
        resolve_post.measure(short, resolve_post.read_steps(log))


# THE POST SCRIPT
def run_folder(tmp_path, data, log):
    write_table(tmp_path / resolve_post.WAVES, data)
    (tmp_path / "run.log").write_text(log + "\n")
    shutil.copy(CASES / "hierarchy.spice", tmp_path / "run.sp")
    shutil.copy(CASES / "hierarchy_cells.spice", tmp_path / "hierarchy_cells.spice")
    return tmp_path


def test_post_prints_the_worst(tmp_path, monkeypatch, capsys):
    data, log = waveforms(spread_delays((5, "fall"), 512e-12))
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, data, log)))
    assert resolve_post.main() == 0
    out = capsys.readouterr().out
    assert "resolve_time_ps = 512.0" in out
    assert "resolve_ps_d0_rise = 300.0" in out
    assert "slice_devices = 8" in out


def test_post_without_waveforms_fails(tmp_path, monkeypatch, capsys):
    data, log = waveforms(spread_delays())
    folder = run_folder(tmp_path, data, log)
    (folder / resolve_post.WAVES).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert resolve_post.main() != 0
    assert "resolve_time_ps" not in capsys.readouterr().out


def test_post_with_truncated_table_fails(tmp_path, monkeypatch, capsys):
    data, log = waveforms(spread_delays())
    folder = run_folder(tmp_path, data, log)
    table = folder / resolve_post.WAVES
    table.write_text(table.read_text()[: -200])
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert resolve_post.main() != 0
    assert "resolve_time_ps" not in capsys.readouterr().out
