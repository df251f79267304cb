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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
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


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ClockMeasError, KeyError, ValueError) as error:
        print(f"# pi_phase post failed: {error}")
        sys.exit(1)
