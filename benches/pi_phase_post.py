import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from figrix.clockmeas import (ClockMeasError, code_windows, crossings, curve_figures,  # noqa: E402
                              decode_codes, delays_by_code, duty_cycles, read_wrdata, transition_times)

PERIOD = 2e-9
SETTLE = 0.5e-9
LINES = ["q0", "q1"] + [f"w{k}" for k in range(31)]
BOUNDARIES = ((127, 0), (31, 32), (63, 64), (95, 96))
CODES = 128


# WINDOWS AROUND THE QUADRANT BOUNDARIES

def window_delays(reference_rises, clock_rises, windows, period, settle):
    """(code, delay) of each code window in time order, from its last clock edge at least settle after its start."""
    reference_rises = np.asarray(reference_rises, dtype=float)
    clock_rises = np.asarray(clock_rises, dtype=float)
    found = []
    for code, start, end in windows:
        edges = clock_rises[(clock_rises >= start + settle) & (clock_rises <= end)]
        if edges.size == 0:
            if end - start > settle:
                raise ClockMeasError(f"code {code}: no clock edge between {start + settle:.4g} s and {end:.4g} s")
            continue
        before = reference_rises[reference_rises <= edges[-1]]
        if before.size == 0:
            raise ClockMeasError(f"code {code}: no reference edge before the clock edge at {edges[-1]:.4g} s")
        found.append((code, (edges[-1] - before[-1]) % period))
    return found


def window_steps(delays, period):
    """Steps between codes measured one after the other and one code apart, as {(code, next code): step}.

    A step is taken modulo the period into (-period/2, period/2]. Each quadrant boundary must be
    among them, because a walk that missed one proves nothing about it.
    """
    steps = {}
    for (code, delay), (following, later) in zip(delays[:-1], delays[1:]):
        if following == (code + 1) % CODES:
            steps[(code, following)] = period / 2 - (period / 2 - (later - delay)) % period
    missing = [pair for pair in BOUNDARIES if pair not in steps]
    if missing:
        raise ClockMeasError(f"no step measured across the boundaries {missing}")
    return steps


def boundary_main(folder, vdd):
    time, clocks = read_wrdata(folder / "pi_monotonic_clocks.txt", ["ckip", "ck0", "ck180"])
    code_time, lines = read_wrdata(folder / "pi_monotonic_codes.txt", LINES)
    codes = decode_codes(np.column_stack([lines[name] for name in LINES]), vdd / 2)
    reference = crossings(time, clocks["ckip"], vdd / 2, "rise")
    ck0_rises = crossings(time, clocks["ck0"], vdd / 2, "rise")
    delays = window_delays(reference, ck0_rises, code_windows(code_time, codes), PERIOD, SETTLE)
    steps = window_steps(delays, PERIOD)
    values = np.array(list(steps.values()))
    print(f"# steps measured: {' '.join(f'{a}-{b}:{step * 1e12:.1f}' for (a, b), step in steps.items())}")
    print(f"window_steps = {len(steps)}")
    print(f"window_min_step_ps = {values.min() * 1e12:.3f}")
    print(f"window_max_step_ps = {values.max() * 1e12:.3f}")
    print(f"monotonic = {int(np.all(values > 0))}")
    return 0


# WHOLE SWEEP

def sweep_main(folder, vdd):
    time, clocks = read_wrdata(folder / "pi_phase_clocks.txt", ["ckip", "ck0", "ck180"])
    code_time, lines = read_wrdata(folder / "pi_phase_codes.txt", LINES)
    codes = decode_codes(np.column_stack([lines[name] for name in LINES]), vdd / 2)
    windows = code_windows(code_time, codes)

    # CURVE
    reference = crossings(time, clocks["ckip"], vdd / 2, "rise")
    ck0_rises = crossings(time, clocks["ck0"], vdd / 2, "rise")
    delays = delays_by_code(reference, ck0_rises, windows, PERIOD, SETTLE)
    curve = curve_figures(delays, PERIOD)
    with open(folder / "pi_phase_curve.csv", "w") as table:
        table.write("code,delay_ps\n")
        for code, delay in enumerate(curve["unwrapped"]):
            table.write(f"{code},{delay * 1e12:.3f}\n")

    # DUTY AND EDGES
    # The code steps once a cycle, so the clocks run at one steady rate after the start-up
    # window and every cycle counts.
    start = windows[1][1]
    duties, rises, falls = [], [], []
    for name in ("ck0", "ck180"):
        duties.extend(duty_cycles(time, clocks[name], vdd / 2, start=start))
        after = time >= start
        rises.extend(transition_times(time[after], clocks[name][after], 0.2 * vdd, 0.8 * vdd, "rise"))
        falls.extend(transition_times(time[after], clocks[name][after], 0.2 * vdd, 0.8 * vdd, "fall"))
    if not duties or not rises or not falls:
        raise ClockMeasError("no cycle after the start-up to measure duty cycle and edges on")

    print(f"max_step_ps = {curve['max_step'] * 1e12:.3f}")
    print(f"min_step_ps = {curve['min_step'] * 1e12:.3f}")
    print(f"dnl_max_lsb = {curve['dnl_max_lsb']:.4f}")
    print(f"inl_ps = {curve['inl'] * 1e12:.3f}")
    print(f"monotonic = {curve['monotonic']}")
    print(f"delay_code0_ps = {delays[0] * 1e12:.2f}")
    print(f"ck_duty_min_pct = {100 * min(duties):.2f}")
    print(f"ck_duty_max_pct = {100 * max(duties):.2f}")
    print(f"ck_rise_max_ps = {max(rises) * 1e12:.2f}")
    print(f"ck_fall_max_ps = {max(falls) * 1e12:.2f}")
    return 0


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    sweep = (folder / "pi_phase_clocks.txt").is_file()
    around = (folder / "pi_monotonic_clocks.txt").is_file()
    if sweep == around:
        raise ClockMeasError(f"{folder}: expected the waveforms of exactly one of the sweep and the boundary walk")
    return sweep_main(folder, vdd) if sweep else boundary_main(folder, vdd)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ClockMeasError, KeyError, ValueError) as error:
        print(f"# pi_phase post failed: {error}")
        sys.exit(1)
